#!/usr/bin/env python3
"""Phase noise by source at tt from the noise bench's noise.json, with the worst corner named."""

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
    if len(sys.argv) < 3:
        raise SystemExit("usage: phase_noise.py OUT_PNG TT_NOISE_JSON [OTHER_CORNER_NOISE_JSON ...]")
    noise = load_noise_model()
    runs = [json.loads(Path(path).read_text()) for path in sys.argv[2:]]
    tt = runs[0]
    if tt.get("corner") != "tt":
        raise SystemExit(f"{sys.argv[2]} is not a tt run")
    worst_corner, worst_ps = noise.worst({run["corner"]: run["rj_ps"] for run in runs})

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    freq = tt["freq_hz"]
    order = sorted(tt["jitter_ps"], key=lambda name: -tt["jitter_ps"][name])
    for name in order[:SHOWN]:
        axis.semilogx(freq, tt["l_dbc"][name], linewidth=1, label=f"{name} ({tt['jitter_ps'][name]:.2f} ps)")
    total = [sum(10 ** (tt["l_dbc"][name][k] / 10) for name in tt["l_dbc"]) for k in range(len(freq))]
    axis.semilogx(freq, [10 * noise.np.log10(value) for value in total], "k", linewidth=1.5,
                  label=f"total ({tt['rj_ps']:.2f} ps rms)")
    axis.set_xlabel("offset from 5.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    source = Path(sys.argv[2]).resolve().parent
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    axis.set_title(f"Phase noise at tt, an estimate from the ISF and .noise\nrun {source}; "
                   f"worst corner {worst_corner}, {worst_ps:.2f} ps rms (10 kHz to 100 MHz)", fontsize=7)
    axis.set_ylim(-160, -60)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(sys.argv[1])
    print(f"worst corner {worst_corner}: {worst_ps:.3f} ps rms (estimate)")


if __name__ == "__main__":
    main()
