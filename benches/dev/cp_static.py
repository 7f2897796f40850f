#!/usr/bin/env python3
"""Pump currents against vctrl, 0 V to VDD: sink with up held, source with dn held."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import snalp_sim as sim  # noqa: E402

ROOT = sim.ROOT
WINDOW = (0.20, 0.50)
STEP = 0.01

# Pins are driven through 2 kohm, as from a gate
DECK = """* pump static sweep
{header}
.include "{root}/netlists/cp.sp"
Vdd vdd 0 {vdd}
Iunit vdd iunit {iunit}
Ibias vdd ibias 2u
{pins}
Vctrl vctrl 0 0
X1 up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias vdd 0 cp
{force}
* Parked mirrors carry only leakage at -40 C: 10 Gohm a node (under 0.1 nA) steadies the solver
.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
dc Vctrl 0 {vdd} {step}
wrdata {out} v(x1.vtrim) v(x1.idle) i(Vctrl) i(Vdd)
.endc
.end
"""


def run_deck(deck, folder, name):
    """snalp_sim.run_deck, but a singular-matrix note that gmin stepping then resolves is kept."""
    try:
        return sim.run_deck(deck, folder, name)
    except sim.SimulationError as error:
        log = (Path(folder) / f"{name}.log").read_text()
        if "singular matrix" not in str(error) or "gmin stepping completed" not in log.lower():
            raise
        rest = "\n".join(line for line in log.splitlines() if "singular matrix" not in line.lower())
        sim.check_log(rest, name)
        return log


def pin_lines(levels, vdd):
    lines = []
    for name, high in levels.items():
        lines.append(f"V{name} {name}_src 0 {vdd if high else 0}")
        lines.append(f"R{name} {name}_src {name} 2k")
    return "\n".join(lines)


def levels(code, up, dn, amp_en):
    return {
        "up": up, "upb": not up, "dn": dn, "dnb": not dn,
        "icp0": bool(code & 1), "icp1": bool(code & 2), "icp2": bool(code & 4),
        "amp_en": amp_en, "pump_en": True,
    }


def run_sweep(corner, code, up, dn, amp_en, folder, tag, force=None, seed=1, sigma=0.0):
    header = sim.corner_header(corner, seed=seed) + f".param mm_sigma={sigma}\n"
    table = sim.corners()[corner]
    vdd = float(table["vdd"])
    res_scale = float(table["params"]["res_scale"])
    # the bias block forces a fixed fraction of VDD across a resistor of the filter's kind
    iunit = 3.5e-6 * (vdd / 0.70) / res_scale
    force_line = ""
    if force is not None:
        points = ", ".join(f"{v:.4f},{t:.6f}" for v, t in force)
        force_line = f"Bforce x1.vtrim 0 V=pwl(v(vctrl), {points})"
    # With one current steered out, the idle branch is held at vctrl as the servo holds it
    # between pulses; left alone it would run to a rail and its off switch would leak.
    if up != dn:
        force_line += "\nEidle x1.idle 0 vctrl 0 1"
    out = f"{tag}.txt"
    deck = DECK.format(
        header=header, root=ROOT, vdd=vdd, iunit=f"{iunit:.6e}",
        pins=pin_lines(levels(code, up, dn, amp_en), vdd), step=STEP, out=out, force=force_line,
    )
    run_deck(deck, folder, tag)
    data = sim.read_wrdata(Path(folder) / out, ["v-sweep", "v(x1.vtrim)", "v(x1.idle)", "i(vctrl)", "i(vdd)"])
    order = np.argsort(data["v-sweep"])
    return vdd, {key: value[order] for key, value in data.items()}


def measure(corner, code, amp_en, folder, seed=1, sigma=0.0):
    """Sink and source current into vctrl (positive = out of vctrl for the sink)."""
    tag = f"{corner}_c{code}_a{int(amp_en)}_s{seed}"
    force = None
    if amp_en:
        # servo state with both currents parked, then held while one current is steered out
        vdd, parked = run_sweep(corner, code, False, False, True, folder, tag + "_park", seed=seed, sigma=sigma)
        force = list(zip(parked["v-sweep"], parked["v(x1.vtrim)"]))
        idle_err = parked["v(x1.idle)"] - parked["v-sweep"]
    vdd, sink = run_sweep(corner, code, True, False, amp_en, folder, tag + "_sink", force, seed, sigma)
    vdd, source = run_sweep(corner, code, False, True, amp_en, folder, tag + "_source", force, seed, sigma)
    vctrl = sink["v-sweep"]
    # the sink draws current out of vctrl, through Vctrl from ground: i(Vctrl) < 0
    i_sink = -sink["i(vctrl)"]
    i_source = source["i(vctrl)"]
    inside = (vctrl >= WINDOW[0] - 1e-9) & (vctrl <= WINDOW[1] + 1e-9)
    mean = 0.5 * (i_sink + i_source)
    mismatch = (i_source - i_sink) / mean
    row = {
        "corner": corner, "code": code, "amp_en": int(amp_en), "seed": seed,
        "sink_uA_at_0.20": np.interp(0.20, vctrl, i_sink) * 1e6,
        "sink_uA_at_0.35": np.interp(0.35, vctrl, i_sink) * 1e6,
        "sink_uA_at_0.50": np.interp(0.50, vctrl, i_sink) * 1e6,
        "source_uA_at_0.20": np.interp(0.20, vctrl, i_source) * 1e6,
        "source_uA_at_0.35": np.interp(0.35, vctrl, i_source) * 1e6,
        "source_uA_at_0.50": np.interp(0.50, vctrl, i_source) * 1e6,
        "mismatch_max_pct": float(np.max(np.abs(mismatch[inside])) * 100),
        "mismatch_at_0.20_pct": float(np.interp(0.20, vctrl, mismatch) * 100),
        "mismatch_at_0.35_pct": float(np.interp(0.35, vctrl, mismatch) * 100),
        "mismatch_at_0.50_pct": float(np.interp(0.50, vctrl, mismatch) * 100),
        # DR10: the current that pulls vctrl back from each rail
        "source_min_below_window_uA": float(np.min(i_source[vctrl < WINDOW[0]]) * 1e6),
        "sink_min_above_window_uA": float(np.min(i_sink[vctrl > WINDOW[1]]) * 1e6),
        "sink_at_0.10_uA": float(np.interp(0.10, vctrl, i_sink) * 1e6),
        "source_at_vdd-0.10_uA": float(np.interp(vdd - 0.10, vctrl, i_source) * 1e6),
        "supply_uW": float(-np.interp(0.35, vctrl, source["i(vdd)"]) * vdd * 1e6),
    }
    if amp_en:
        row["idle_err_mV_max_window"] = float(np.max(np.abs(idle_err[inside])) * 1e3)
    curves = np.column_stack([vctrl, i_sink, i_source])
    np.savetxt(Path(folder) / f"{tag}_curves.txt", curves, header="vctrl i_sink i_source")
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--codes", nargs="+", type=int, default=[0, 5, 7])
    parser.add_argument("--seeds", nargs="+", type=int, default=[])
    args = parser.parse_args()

    folder = ROOT / "build" / "dev" / ("cp_static_seeds" if args.seeds else "cp_static")
    rows = []
    seeds = args.seeds or [1]
    sigma = 0.015 if args.seeds else 0.0
    for corner in args.corners:
        for code in args.codes:
            for amp_en in (True, False):
                for seed in seeds:
                    row = measure(corner, code, amp_en, folder, seed, sigma)
                    rows.append(row)
                    print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()))
                    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
