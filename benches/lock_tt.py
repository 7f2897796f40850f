#!/usr/bin/env python3
"""Whole loop on transistors at N = 20, from preset band, code and control voltage with a phase error."""

import argparse
import csv
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

import loop  # noqa: E402
import measure  # noqa: E402
import oscfit  # noqa: E402
import snalp_sim  # noqa: E402

PERIOD = loop.REF_PERIOD
N = 20
P_CODE, S_CODE = 1, 0          # P = 4 + 1 = 5, S = 0
TARGET_HZ = N / PERIOD
CROSSOVER_HZ = 7.5e6
START_LAG_PS = 150.0           # reference placed this far after a feedback edge
SETTLE_NS = 16.0               # bias start-up, with the pump parked
PUMP_LEAD_PS = 200.0           # pump enabled this long before the first reference edge
RAMP_PS = 100
MAX_STEP_PS = 3                # 67 steps a 5 GHz cycle
CYCLES = 60                    # reference cycles after the first edge: from 110 ps the lock bench drifted 2.1 ps after 56
# The settled value must have stopped moving: the mean of the last eight cycles may differ from the eight
# before by less than this, or the run fails however small its hold.
DRIFT_LIMIT_PS = 5.0
EDGE_PS = 20
SOURCE_OHMS = 1000


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def deck(context, preset, ref_first, stop_ns, outfile, ref_on=True):
    vdd = context["vdd"]
    band = bits(preset["band"], 3)
    code = bits(preset["code"], 3)
    p_bits, s_bits = bits(P_CODE, 2), bits(S_CODE, 2)
    static = {
        "band0": band[0], "band1": band[1], "band2": band[2],
        "icp0": code[0], "icp1": code[1], "icp2": code[2],
        "p0": p_bits[0], "p1": p_bits[1], "s0": s_bits[0], "s1": s_bits[1],
        "amp_en": 1, "cal_en": 0,
        "tap0": 0, "tap1": 0, "tap2": 0, "tap3": 0, "out_sel": 0,
    }
    ties = "\n".join(f"rtie_{name} {'hi' if level else 'lo'} {name} 10k" for name, level in static.items())
    edge = EDGE_PS * 1e-12
    if ref_on:
        width = PERIOD / 2 - edge
        reference = f"vref refsrc 0 pulse(0 {vdd} {ref_first - edge / 2:.6e} {edge:.1e} {edge:.1e} {width:.6e} {PERIOD:.6e})"
        pump_on = ref_first - PUMP_LEAD_PS * 1e-12
        pump = f"vpump pumpsrc 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + edge:.6e} {vdd})"
    else:
        reference = "vref refsrc 0 0"
        pump = "vpump pumpsrc 0 0"
    v0 = preset["vctrl"]
    return f"""* SNALP whole loop at N = {N}
{context['header']}
{context['cells']}
.include "{snalp_sim.ROOT / 'netlists' / 'div.sp'}"
.include "{snalp_sim.ROOT / 'netlists' / 'snalp_analog.sp'}"

{snalp_sim.ramped_supplies(vdd, RAMP_PS)}{reference}
rref refsrc ref_clk {SOURCE_OHMS}
{pump}
rpump pumpsrc pump_en 10k
{ties}
cload clk_out 0 20f

xpll ref_clk fb above band0 band1 band2 icp0 icp1 icp2 p0 p1 s0 s1
+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd 0 snalp_analog
Cw_above above 0 {{cwire}}

.ic v(xpll.vctrl)={v0} v(xpll.xlpf.nz)={v0}
.option method=trap
.tran 1p {stop_ns}n 0 {MAX_STEP_PS}p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} v(ref_clk) v(fb) v(xpll.vco) v(xpll.vctrl) i(vsup)
rusage totiter
.endc
.end
"""


def preset_for(context):
    fit = oscfit.load("tt")
    band, vctrl = fit.lock_point(TARGET_HZ)
    kvco = fit.gain(band, vctrl)
    code = loop.code_for_gain(kvco, N, context["vdd"])
    icp = loop.unit_current(context["vdd"]) * (code + 1)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "code": code, "icp_target": icp}


def figures(folder, vdd):
    """Lock figures from the run's waveforms; also writes the phase error per cycle as lock_tt.csv."""
    wave = snalp_sim.read_wrdata(folder / "lock.txt",
                                 ["time", "v(ref_clk)", "v(fb)", "v(xpll.vco)", "v(xpll.vctrl)", "i(vsup)"])
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref_clk)"], vdd / 2)
    fb = measure.edge_times(t, wave["v(fb)"], vdd / 2)
    osc = measure.edge_times(t, wave["v(xpll.vco)"], vdd / 2)
    ref_times, error = measure.pair_edges(ref, fb, PERIOD)
    settled, hold = measure.settle_hold(error)
    drift = measure.settle_drift(error)
    count = measure.count_error(osc, ref_times, N)
    power = measure.average_power(t, np.full(t.size, vdd), -wave["i(vsup)"], ref_times[-9], ref_times[-1])

    # the ring's frequency over the first reference period, against the fit's preset
    first = osc[(osc > ref_times[0]) & (osc < ref_times[0] + PERIOD)]
    if first.size < 2:
        raise measure.MeasureError("no oscillator cycle in the first reference period")
    preset_freq = (first.size - 1) / (first[-1] - first[0])

    with open(folder / "lock_tt.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ns", "phase_error_ps", "vctrl"])
        for instant, value in zip(ref_times, error):
            vctrl = float(np.interp(instant, t, wave["v(xpll.vctrl)"]))
            writer.writerow([f"{instant * 1e9:.4f}", f"{value * 1e12:.3f}", f"{vctrl:.5f}"])

    return {
        "error": error,
        "ref_times": ref_times,
        "start_err_ps": abs(error[0]) * 1e12,
        "settled_err_ps": settled * 1e12,
        "phase_hold_ps": hold * 1e12,
        "drift_ps": drift * 1e12,
        "count_err": count,
        "power_mw": power * 1e3,
        "preset_freq_err_pct": (preset_freq / TARGET_HZ - 1) * 100,
        "cycles": len(error),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--slice-ns", type=float, default=0.0, dest="slice_ns",
                        help="only time a slice of this length and report its wall time")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("lock_tt")
    folder = context["dir"]
    vdd = context["vdd"]
    preset = preset_for(context)
    print(f"* preset band {preset['band']}, code {preset['code']}, vctrl {preset['vctrl']:.4f} V, "
          f"gain {preset['kvco'] / 1e9:.2f} GHz/V, pump target {preset['icp_target'] * 1e6:.1f} uA")

    if args.slice_ns:
        slice_start = time.time()
        snalp_sim.run_deck(deck(context, preset, 1e-9, args.slice_ns, "slice.txt"), folder, "slice")
        snalp_sim.print_figure("slice_ns", args.slice_ns)
        snalp_sim.print_figure("slice_wall_s", time.time() - slice_start)
        return

    # with the pump parked and no reference the run is the same up to the first reference edge,
    # so a first pass finds the feedback edge that the reference is placed against
    phase_stop = SETTLE_NS + 2 * PERIOD * 1e9
    snalp_sim.run_deck(deck(context, preset, 0, phase_stop, "phase.txt", ref_on=False), folder, "phase")
    wave = snalp_sim.read_wrdata(folder / "phase.txt", ["time", "v(fb)"])
    fb_edges = measure.edge_times(wave["time"], wave["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > SETTLE_NS * 1e-9]
    if fb_edges.size == 0:
        raise snalp_sim.SimulationError(f"the divider gave no feedback edge between {SETTLE_NS} and {phase_stop} ns")
    ref_first = fb_edges[0] + START_LAG_PS * 1e-12

    run_start = time.time()
    stop_ns = (ref_first + (args.cycles + 0.5) * PERIOD) * 1e9
    log = snalp_sim.run_deck(deck(context, preset, ref_first, stop_ns, "lock.txt"), folder, "lock")
    sim_wall = time.time() - run_start
    result = figures(folder, vdd)
    error, ref_times = result.pop("error"), result.pop("ref_times")

    for instant, value in list(zip(ref_times, error))[::4]:
        print(f"* t = {instant * 1e9:7.1f} ns  phase error = {value * 1e12:8.2f} ps")
    points = [line for line in log.splitlines() if "timepoints" in line.lower() or "iterations" in line.lower()]
    for line in points:
        print(f"* {line.strip()}")
    for name, value in result.items():
        snalp_sim.print_figure(name, value)
    snalp_sim.print_figure("sim_wall_s", sim_wall)
    snalp_sim.print_figure("wall_s", time.time() - started)
    if result["drift_ps"] >= DRIFT_LIMIT_PS:
        print(f"lock_tt: not settled: the mean phase error moved {result['drift_ps']:.2f} ps between the last two "
              f"groups of eight cycles (limit {DRIFT_LIMIT_PS} ps)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
