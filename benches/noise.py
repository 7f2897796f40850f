#!/usr/bin/env python3
"""Random-jitter estimate at one corner: the ring's ISF and device noise, through the loop at 5.0 GHz."""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

import loop  # noqa: E402
import noise  # noqa: E402
import oscfit  # noqa: E402
import osc_measure  # noqa: E402
import snalp_sim  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGET_GHZ = 5.0
MID_WINDOW = 0.35


def lock_point(bands, target_ghz=TARGET_GHZ):
    """Band whose target crossing lies nearest mid-window, its vctrl and local gain (Hz/V)."""
    candidates = []
    for band, points in bands.items():
        vctrl, freq = np.array(sorted(points)).T
        step = np.diff(vctrl)
        if not np.allclose(step, step[0], rtol=1e-6):
            raise noise.NoiseError(f"band {band}: tuning grid is not uniform")
        try:
            point, gain = osc_measure.gain_at_frequency(vctrl, freq, target_ghz)
        except MeasureError:
            continue
        candidates.append((abs(point - MID_WINDOW), int(band), point, gain * 1e9))
    if not candidates:
        raise noise.NoiseError(f"no band reaches {target_ghz} GHz")
    _, band, point, gain = min(candidates)
    return band, point, gain


def loop_terms(corner, kvco, n=noise.N_LOCK):
    """Filter from lpf.sp at the corner's spreads, and the pump current for a 7.5 MHz crossover."""
    params = snalp_sim.corners()[corner].get("params", {})
    r, c1, c2 = loop.filter_values(res_scale=params.get("res_scale", 1.0), cap_scale=params.get("cap_scale", 1.0))
    icp = loop.icp_for_crossover(noise.CROSSOVER_HZ, kvco, n, r, c1, c2)
    unit = loop.unit_current(float(snalp_sim.corners()[corner]["vdd"]), params.get("res_scale", 1.0))
    return {"icp": icp, "kvco": kvco, "n": n, "r": r, "c1": c1, "c2": c2, "unit": unit}


def summary(measured, result):
    """Plain-text rows for the run folder, saying what the figures are."""
    lines = [f"# {result['note']}",
             f"# corner {measured['corner']}, band {measured['band']}, vctrl {measured['vctrl']:.4f} V, "
             f"period {measured['period'] * 1e12:.2f} ps, deck supply {measured['supply_a'] * 1e6:.2f} uA"]
    for name, value in sorted(result["jitter_ps"].items(), key=lambda item: -item[1]):
        lines.append(f"{name:24s} {value:8.4f} ps rms")
    lines.append(f"{'total':24s} {result['rj_ps']:8.4f} ps rms")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tuning", help="the osc bench's tuning.csv, or a fit file, at this corner")
    parser.add_argument("--linearity", action="store_true", help="also kick at double charge")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--pump-on-ps", type=float, default=noise.PUMP_ON_DEFAULT * 1e12)
    args = parser.parse_args()
    started = time.time()
    ctx = snalp_sim.bench_context("noise", args.corner)
    tuning = Path(args.tuning) if args.tuning else snalp_sim.ROOT / "build" / "dev" / "osc" / args.corner / "tuning.csv"
    if not tuning.exists():
        raise noise.NoiseError(f"no tuning table {tuning}: run the osc bench at {args.corner} first")
    if tuning.suffix == ".json":
        bands = json.loads(tuning.read_text())["bands"]
    else:
        bands = {str(b): [[v, f] for v, f in points] for b, points in oscfit.read_table(tuning).items()}
    band, vctrl, kvco = lock_point(bands)
    terms = loop_terms(args.corner, kvco)

    measured = noise.measure_ring(ctx, band, vctrl, linearity=args.linearity, workers=args.workers)
    temp = float(snalp_sim.corners()[args.corner]["temp"])
    result = noise.estimate(measured, pump_on=args.pump_on_ps * 1e-12, temp_c=temp, **terms)

    print(f"# estimate from the ISF and .noise at band {band}, vctrl = {vctrl:.4f} V, "
          f"kvco = {kvco / 1e9:.2f} GHz/V, icp = {terms['icp'] * 1e6:.2f} uA, pump on {args.pump_on_ps:.0f} ps")
    print(f"# ring gain from the ISF: vctrl {result['isf_gain_hz_per_v'].get('vctrl', float('nan')) / 1e9:.2f} GHz/V "
          f"(tuning {kvco / 1e9:.2f}), ibias {result['isf_gain_hz_per_v'].get('ibias', float('nan')) / 1e9:.2f} GHz/V")
    for name, value in sorted(result["jitter_ps"].items(), key=lambda item: -item[1]):
        print(f"# {name:24s} {value:.4f} ps rms (estimate)")
    if "linearity" in measured:
        ratio = measured["linearity"]
        print(f"# linearity: double charge gives {np.median(ratio):.3f} times the shift "
              f"({np.min(ratio):.3f} to {np.max(ratio):.3f} over {ratio.size} kicks)")
    snalp_sim.print_figure("rj_ps", result["rj_ps"], " (estimate from the ISF and .noise)")
    snalp_sim.print_figure("wall_s", time.time() - started)

    (ctx["dir"] / "noise_summary.txt").write_text(summary(measured, result))
    record = {
        "note": result["note"], "corner": args.corner, "band": band, "vctrl": vctrl, "kvco_hz_per_v": kvco,
        "loop": terms, "pump_on_s": args.pump_on_ps * 1e-12, "rj_ps": result["rj_ps"],
        "jitter_ps": result["jitter_ps"], "freq_hz": result["freq"].tolist(),
        "l_dbc": {name: curve.tolist() for name, curve in result["l_dbc"].items()},
        "isf_gain_hz_per_v": result["isf_gain_hz_per_v"],
        "supply_a": measured["supply_a"], "period_s": measured["period"],
        "isf": {node: {k: v.tolist() for k, v in data.items()} for node, data in measured["isf"].items()},
        "devices": {name: {"white_a2hz": dev["white"].tolist(), "flicker_a2": dev["flicker"].tolist()}
                    for name, dev in measured["devices"]["devices"].items()},
        "device_freq_hz": measured["devices"]["freq"].tolist(),
        "device_spectra": {name: dev["spectrum"].tolist() for name, dev in measured["devices"]["devices"].items()},
    }
    if "linearity" in measured:
        record["linearity"] = measured["linearity"].tolist()
    (ctx["dir"] / "noise.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, MeasureError, noise.NoiseError, oscfit.FitError, OSError, ValueError) as exc:
        print(f"noise: {exc}", file=sys.stderr)
        sys.exit(1)
