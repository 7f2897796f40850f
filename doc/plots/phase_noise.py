#!/usr/bin/env python3
"""Phase noise by source from noise.json files: at tt with the worst corner named, or at the worst corner."""

import importlib.util
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
SHOWN = 6


def load_noise_model():
    sys.path.insert(0, str(ROOT / "model"))
    spec = importlib.util.spec_from_file_location("noise_model", ROOT / "model" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    arguments = sys.argv[1:]
    at_worst = arguments[:1] == ["--worst"]
    arguments = arguments[at_worst:]
    if len(arguments) < 2:
        raise SystemExit("usage: phase_noise.py [--worst] OUT_PNG TT_NOISE_JSON [OTHER_CORNER_NOISE_JSON ...]")
    noise = load_noise_model()
    paths = arguments[1:]
    missing = [path for path in paths if not Path(path).exists()]
    if missing:
        raise SystemExit(f"no noise estimate in {', '.join(missing)}")
    runs = [json.loads(Path(path).read_text()) for path in paths]
    if runs[0].get("corner") != "tt":
        raise SystemExit(f"{paths[0]} is not a tt run")
    worst_corner, worst_ps = noise.worst({run["corner"]: run["rj_ps"] for run in runs})
    shown = next(index for index, run in enumerate(runs) if run["corner"] == worst_corner) if at_worst else 0
    plotted = runs[shown]

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    freq = plotted["freq_hz"]
    order = sorted(plotted["jitter_ps"], key=lambda name: -plotted["jitter_ps"][name])
    for name in order[:SHOWN]:
        axis.semilogx(freq, plotted["l_dbc"][name], linewidth=1, label=f"{name} ({plotted['jitter_ps'][name]:.2f} ps)")
    total = [sum(10 ** (plotted["l_dbc"][name][k] / 10) for name in plotted["l_dbc"]) for k in range(len(freq))]
    axis.semilogx(freq, [10 * noise.np.log10(value) for value in total], "k", linewidth=1.5,
                  label=f"total ({plotted['rj_ps']:.2f} ps rms)")
    axis.set_xlabel("offset from 5.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    source = Path(paths[shown]).resolve().parent
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    axis.set_title(f"Phase noise at {plotted['corner']}, an estimate from the ISF and .noise\nrun {source}; "
                   f"worst corner {worst_corner}, {worst_ps:.2f} ps rms (10 kHz to 100 MHz)", fontsize=7)
    axis.set_ylim(-160, -60)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments[0])
    print(f"worst corner {worst_corner}: {worst_ps:.3f} ps rms (estimate)")


if __name__ == "__main__":
    main()
