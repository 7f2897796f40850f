#!/usr/bin/env python3
"""Static phase error of the detector and pump over the control window and ten mismatch seeds, no trim."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import lock
import measure
import pump_measure
import snalp_sim

DECK = Path(__file__).resolve().parent / "pump_cycles.sp"
PERIOD = 4e-9
SEEDS = range(1, 11)
MM_SIGMA = 0.015              # threshold spread on every transistor, drawn from the seed
POINTS = (0.20, 0.35, 0.50)       # both ends of the control window and its middle
# feedback minus reference, one cycle each; with the servo on, the first offset comes again last, so a
# servo still drifting at a steady rate moves both sides of the bracket alike
OFFSETS = {"servo": (-15e-12, 15e-12, -15e-12), "debug": (-15e-12, 15e-12)}
CODE = 3                      # only where no corner code is given
START_CYCLES = 1
SETTLE = {"servo": 5, "debug": 1}
# Debug mode has no servo and its idle node drifts by about 2 mV/ns, so its runs hold each point for at
# least 100 reference cycles before they measure.
DEBUG_SETTLE = 100
SWITCH_CYCLES = 1             # the trim returns to its centre within a cycle of amp_en falling
FIRST_EDGE = 4e-9
EDGE = 20e-12
HOLD_RAMP = 200e-12

# The kit's cards fail to converge when a step much over 5 ps meets an edge, so breakpoints hold the
# steps short near every edge and let them grow to MAX_STEP between edges. The pump's switching after a
# rising edge lasts about 200 ps at ss_hot; a falling edge only turns the input buffers.
RISE_GRID = ((-30e-12, 100e-12, 5e-12), (100e-12, 300e-12, 20e-12))
FALL_GRID = ((-30e-12, 100e-12, 10e-12),)
START_GRID = (0.0, 1e-9, 10e-12)
MAX_STEP = 80e-12
FALLBACK_STEP = 5e-12         # a run whose step still collapses is repeated without the grid


@dataclass(frozen=True)
class Cycle:
    mode: str
    vctrl: float
    offset: float
    measured: bool


def plan(points, offsets, settle=SETTLE, start=START_CYCLES, switch=SWITCH_CYCLES, modes=("servo", "debug")):
    """Reference cycles in order: for each mode and control voltage, settling cycles, then one per offset
    of that mode."""
    cycles = []
    for index, mode in enumerate(modes):
        lead = start if index == 0 else switch
        for point_index, vctrl in enumerate(points):
            count = settle[mode] + (lead if point_index == 0 else 0)
            cycles += [Cycle(mode, vctrl, 0.0, False)] * count
            cycles += [Cycle(mode, vctrl, offset, True) for offset in offsets[mode]]
    return cycles


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def grid_times(rises, falls, stop):
    ticks = set()
    for edges, grid in ((rises, RISE_GRID), (falls, FALL_GRID), ([0.0], (START_GRID,))):
        for edge in edges:
            for low, high, spacing in grid:
                ticks.update(round(float(t) * 1e13) for t in np.arange(edge + low, edge + high, spacing))
    return [k * 1e-13 for k in sorted(ticks) if 0 < k * 1e-13 < stop]


def seeded_header(header, seed):
    """The corner header, read through signoff's include, with its seed replaced: ngspice keeps the
    first seed option it meets, so a later one would be ignored."""
    match = re.fullmatch(r'\s*\.include\s+"([^"]+)"\s*', header)
    text = Path(match.group(1)).read_text() if match else header
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.options?\s+seed\s*=", line, re.I)]
    return f".option seed={seed}\n" + "\n".join(lines) + "\n"


def case_text(cycles, vdd, code=CODE, sigma=MM_SIGMA, grid=True):
    """Sources, parameters and mismatch for one run of pump_cycles.sp."""
    ref, fb, amp = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0), (100e-12, vdd if cycles[0].mode == "servo" else 0.0)]
    hold = [(0.0, cycles[0].vctrl)]
    rises, falls = [], []
    for k, cycle in enumerate(cycles):
        t = FIRST_EDGE + k * PERIOD
        if k and cycle.vctrl != cycles[k - 1].vctrl:
            middle = t - PERIOD / 2
            hold += [(middle - HOLD_RAMP / 2, cycles[k - 1].vctrl), (middle + HOLD_RAMP / 2, cycle.vctrl)]
        if k and cycle.mode != cycles[k - 1].mode:
            middle = t - PERIOD / 2
            level = vdd if cycle.mode == "servo" else 0.0
            amp += [(middle - EDGE / 2, vdd - level), (middle + EDGE / 2, level)]
        for wave, at in ((ref, t), (fb, t + cycle.offset)):
            wave += [(at - EDGE / 2, 0.0), (at + EDGE / 2, vdd), (at + PERIOD / 2 - EDGE / 2, vdd),
                     (at + PERIOD / 2 + EDGE / 2, 0.0)]
            rises.append(at)
            falls.append(at + PERIOD / 2)
    stop = FIRST_EDGE + len(cycles) * PERIOD - PERIOD / 4
    ticks = grid_times(rises, falls, stop) if grid else []
    bits = [(code >> k) & 1 for k in range(3)]
    return (f".param mm_sigma={sigma:g}\n"
            f".param code0={bits[0]} code1={bits[1]} code2={bits[2]}\n"
            f".param vstart={cycles[0].vctrl:.6g} tstop={stop:.6e} tmax={MAX_STEP if grid else FALLBACK_STEP:.3e}\n"
            f"vref ref_src 0 {pwl(ref)}\nvfb fb_src 0 {pwl(fb)}\nvamp amp_src 0 {pwl(amp)}\n"
            f"vhold vhold 0 {pwl(hold)}\n"
            f"vgrid grid 0 {pwl([(0.0, 0.0)] + [(t, 0.0) for t in ticks]) if ticks else 0}\n")


def run_cycles(context, name, cycles, seed, code=CODE, cancel=None):
    folder = context["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(seeded_header(context["header"], seed))
    (folder / "cells.sp").write_text(context["cells"])
    for grid in (True, False):
        (folder / "case.sp").write_text(case_text(cycles, context["vdd"], code, grid=grid))
        try:
            snalp_sim.run_deck(DECK.read_text(), folder, "cycles", cancel=cancel)
            break
        except snalp_sim.Cancelled:
            raise
        except snalp_sim.SimulationError:
            if not grid or "timestep too small" not in (folder / "cycles.log").read_text().lower():
                raise
            print(f"* {name}: step collapsed on the grid, repeated at {FALLBACK_STEP * 1e12:.0f} ps")
    return snalp_sim.read_wrdata(folder / "cycles.txt", ["time", "v(ref)", "v(fb)", "i(vhold)", "v(vctrl)", "v(xcp.idle)"])


def cycle_table(wave, cycles, vdd):
    """Measured offset and net charge of every cycle, paired with the plan."""
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
    fb = measure.edge_times(t, wave["v(fb)"], vdd / 2)
    if ref.size != len(cycles) or fb.size != len(cycles):
        raise measure.MeasureError(f"{ref.size} reference and {fb.size} feedback edges for {len(cycles)} cycles")
    charges = pump_measure.cycle_charges(t, wave["i(vhold)"], ref, PERIOD)
    return ref, fb - ref, charges


def zero_offsets(cycles, offsets, charges):
    """Static phase error for each mode and control voltage, from its measured cycles.

    The cycles planned at the same offset are averaged, offset and charge alike."""
    result = {}
    for key in dict.fromkeys((c.mode, c.vctrl) for c in cycles if c.measured):
        groups = {}
        for k, c in enumerate(cycles):
            if c.measured and (c.mode, c.vctrl) == key:
                groups.setdefault(c.offset, []).append(k)
        measured = [np.mean(offsets[pick]) for pick in groups.values()]
        charge = [np.mean(charges[pick]) for pick in groups.values()]
        result[key] = pump_measure.zero_offset(measured, charge)
    return result


def bench_arguments():
    """The options of the detector-and-pump benches."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    parser.add_argument("--debug", action="store_true", help="amp_en low, each point held for 100 cycles")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="mismatch seeds")
    return parser.parse_args()


def point_plan(vctrl, mode):
    """One control voltage in one mode: a run of its own, so that the pump's internal nodes start there."""
    settle = {mode: DEBUG_SETTLE if mode == "debug" else SETTLE[mode]}
    return plan([vctrl], {mode: OFFSETS[mode]}, settle, modes=(mode,))


def idle_error(wave, cycles, ref):
    """The idle node less vctrl, averaged over the measured cycles."""
    picked = [k for k, c in enumerate(cycles) if c.measured]
    start, stop = ref[picked[0]] - PERIOD / 2, ref[picked[-1]] + PERIOD / 2
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples of the idle node in the measured cycles")
    return float(np.mean(wave["v(xcp.idle)"][inside] - wave["v(vctrl)"][inside]))


def main():
    args = bench_arguments()
    started = time.time()
    mode = "debug" if args.debug else "servo"
    context = snalp_sim.bench_context("spe", args.corner)
    vdd = context["vdd"]

    # the code that the logic gives N = 20 at this corner, from the ring's gain at 5.0 GHz
    tuned = lock.tune(dict(context, dir=context["dir"] / "spe"), args.jobs)
    code = lock.pump_code(tuned["kvco"], vdd)
    folder = context["dir"] / ("spe_debug" if args.debug else "spe")
    print(f"* {mode}, code {code} (band {tuned['band']}, gain {tuned['kvco'] / 1e9:.2f} GHz/V at 5.0 GHz), "
          f"seeds {args.seeds[0]} to {args.seeds[-1]} at {MM_SIGMA * 1e3:.0f} mV, "
          f"{len(point_plan(POINTS[0], mode))} reference cycles a point")

    def one(case):
        seed, vctrl = case
        cycles = point_plan(vctrl, mode)
        wave = run_cycles(dict(context, dir=folder), f"seed{seed}_{vctrl * 1e3:.0f}mv", cycles, seed, code)
        ref, offsets, charges = cycle_table(wave, cycles, vdd)
        error = zero_offsets(cycles, offsets, charges)[(mode, vctrl)]
        return seed, vctrl, error, idle_error(wave, cycles, ref)

    cases = [(seed, vctrl) for seed in args.seeds for vctrl in POINTS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, cases))

    errors = []
    for seed in args.seeds:
        line = " ".join(f"{v:.2f} V {e * 1e12:+6.2f} ps (idle {idle * 1e3:+.1f} mV)"
                        for s, v, e, idle in results if s == seed)
        print(f"* seed {seed}: {line}")
    errors = [e for _, _, e, _ in results]
    prefix = "debug_" if args.debug else ""
    snalp_sim.print_figure(f"{prefix}spe_ps", abs(pump_measure.worst_magnitude(errors)) * 1e12)
    snalp_sim.print_figure(f"{prefix}spe_signed_ps", pump_measure.worst_magnitude(errors) * 1e12)
    idles = [idle for _, _, _, idle in results]
    snalp_sim.print_figure(f"{prefix}idle_error_mv", abs(pump_measure.worst_magnitude(idles)) * 1e3)
    snalp_sim.print_figure("code", code)
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
