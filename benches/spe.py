#!/usr/bin/env python3
"""Static phase error of the detector and pump over the control window and ten mismatch seeds, no trim."""

import argparse
import json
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
import pump_start
import snalp_sim

DECK = Path(__file__).resolve().parent / "pump_cycles.sp"
PERIOD = 4e-9
SEEDS = range(1, 11)
MM_SIGMA = 0.015              # threshold spread on every transistor, drawn from the seed
POINTS = (0.20, 0.35, 0.50)       # both ends of the control window and its middle
CODE = 3                      # only where no corner code is given
START_CYCLES = 1
SETTLE = {"servo": 5, "debug": 100}
FIRST_EDGE = 4e-9
EDGE = 20e-12
HOLD_RAMP = 200e-12

# Measurement windows. The offsets alternate, and a window of three cycles has its first offset again
# last, so a trim still drifting at a steady rate moves both sides of the bracket alike. Windows start
# one cycle apart, so the change between the last two is the figure's change over one reference cycle.
OFFSET = 15e-12
WINDOW_CYCLES = 3
WINDOWS = 2
# A run whose last two windows differ by more than the floor goes on once for EXTEND_CYCLES more
# cycles, and then takes its figure from its last window.
EXTEND_CYCLES = 10
CHANGE_FLOOR = 0.5e-12

# The kit's cards fail to converge when a step much over 5 ps meets an edge, so breakpoints hold the
# steps short near every edge and let them grow to MAX_STEP between edges. The pump's switching after a
# rising edge lasts about 200 ps at ss_hot; a falling edge only turns the input buffers.
RISE_GRID = ((-30e-12, 100e-12, 5e-12), (100e-12, 300e-12, 20e-12))
FALL_GRID = ((-30e-12, 100e-12, 10e-12),)
START_GRID = (0.0, 1e-9, 10e-12)
MAX_STEP = 80e-12
FALLBACK_STEP = 5e-12         # a run whose step still collapses is repeated without the grid
COLUMNS = ["time", "v(ref)", "v(fb)", "i(vhold)", "v(vctrl)", "v(xcp.idle)", "v(xcp.rep)"]


@dataclass(frozen=True)
class Cycle:
    mode: str
    vctrl: float
    offset: float
    measured: bool


@dataclass(frozen=True)
class Settling:
    figure: float
    change: float
    windows: int              # windows measured
    extended: bool
    settled: bool


def plan(vctrl, mode, settle, measured, offsets=None, lead=START_CYCLES, held=0.0):
    """One mode at one control voltage: lead and settling cycles at the held offset, then the measured ones.

    The measured cycles alternate between -OFFSET and +OFFSET unless offsets gives their cycle."""
    cycles = [Cycle(mode, vctrl, held, False)] * (lead + settle)
    for k in range(measured):
        offset = (-OFFSET if k % 2 == 0 else OFFSET) if offsets is None else offsets[k % len(offsets)]
        cycles.append(Cycle(mode, vctrl, offset, True))
    return cycles


def window_cycles(windows, size=WINDOW_CYCLES):
    """Measured cycles that hold this many windows, each a cycle after the one before."""
    return size + windows - 1


def point_plan(vctrl, mode, settle=None, extend=EXTEND_CYCLES):
    """One control voltage in one mode: a run of its own, so that the pump's internal nodes start there.

    The plan holds the extension; the run stops after the base windows unless they moved."""
    settle = SETTLE[mode] if settle is None else settle
    return plan(vctrl, mode, settle, window_cycles(WINDOWS) + extend)


def base_count(cycles, extend=EXTEND_CYCLES):
    """Cycles up to the end of the base windows."""
    return len(cycles) - extend


def windows(cycles, size=WINDOW_CYCLES):
    """Indices of each measurement window, in order."""
    measured = [k for k, c in enumerate(cycles) if c.measured]
    return [measured[k:k + size] for k in range(len(measured) - size + 1)]


def stop_time(count):
    """The end of a run of this many cycles: after the last falling edge, before the next rising one."""
    return FIRST_EDGE + count * PERIOD - PERIOD / 4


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
    ref, fb, amp = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd if cycles[0].mode == "servo" else 0.0)]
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
    stop = stop_time(len(cycles))
    ticks = grid_times(rises, falls, stop) if grid else []
    bits = [(code >> k) & 1 for k in range(3)]
    return (f".param mm_sigma={sigma:g}\n"
            f".param code0={bits[0]} code1={bits[1]} code2={bits[2]}\n"
            f".param vstart={cycles[0].vctrl:.6g} tstop={stop:.6e} tmax={MAX_STEP if grid else FALLBACK_STEP:.3e}\n"
            f"vref ref_src 0 {pwl(ref)}\nvfb fb_src 0 {pwl(fb)}\nvamp amp_src 0 {pwl(amp)}\n"
            f"vhold vhold 0 {pwl(hold)}\n"
            f"vgrid grid 0 {pwl([(0.0, 0.0)] + [(t, 0.0) for t in ticks]) if ticks else 0}\n")


def checkpoint_deck(text, at):
    """pump_cycles.sp with a breakpoint at time at, where the waveforms so far go to base.txt."""
    write = next((line for line in text.splitlines() if line.startswith("wrdata cycles.txt")), None)
    if write is None or "\nrun\n" not in text:
        raise snalp_sim.SimulationError("pump_cycles.sp has no run and wrdata cycles.txt lines to place a checkpoint around")
    # delete clears the breakpoint, which would stop every later step
    stop = (f"stop when time > {at:.6e}\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"{write.replace('cycles.txt', 'base.txt')}\nshell touch checkpoint.done\ndelete all\nresume\n")
    return text.replace("\nrun\n", "\n" + stop, 1)


def cut(wave, count):
    """The waveform up to the end of the first count cycles."""
    keep = wave["time"] <= stop_time(count)
    return {name: values[keep] for name, values in wave.items()}


def run_cycles(context, name, cycles, seed, code=CODE, cancel=None, check=None, check_count=None):
    """One run of pump_cycles.sp from the operating point of its bias block and parked pump; returns the
    waveform and the number of planned cycles it holds.

    With check, the run pauses after check_count cycles and goes on only if check(wave) says so."""
    folder = context["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(seeded_header(context["header"], seed))
    (folder / "cells.sp").write_text(context["cells"])
    start = pump_start.start_lines(folder, context["vdd"], code, cycles[0].vctrl, cycles[0].mode, MM_SIGMA,
                                   f"{folder.parent.name}/{name}")
    (folder / "start.sp").write_text(start)
    deck = DECK.read_text()
    if check is not None:
        deck = checkpoint_deck(deck, stop_time(check_count))
    decision = {}

    def checkpoint(path):
        decision["go_on"] = bool(check(cut(snalp_sim.read_wrdata(path / "base.txt", COLUMNS), check_count)))
        return decision["go_on"]

    for grid in (True, False):
        (folder / "case.sp").write_text(case_text(cycles, context["vdd"], code, grid=grid))
        for stale in ("base.txt", "cycles.txt"):
            (folder / stale).unlink(missing_ok=True)
        decision.clear()
        try:
            log = snalp_sim.run_deck(deck, folder, "cycles", cancel=cancel,
                                     checkpoint=checkpoint if check is not None else None)
            break
        except snalp_sim.Cancelled:
            raise
        except snalp_sim.SimulationError:
            log_file = folder / "cycles.log"
            if not grid or not log_file.exists() or "timestep too small" not in log_file.read_text().lower():
                raise
            print(f"* {name}: step collapsed on the grid, repeated at {FALLBACK_STEP * 1e12:.0f} ps")
    if decision.get("go_on") is False:
        # run_deck does not read the log of a run that a checkpoint ended
        snalp_sim.check_log(log, name, breakpoints=True)
        return cut(snalp_sim.read_wrdata(folder / "base.txt", COLUMNS), check_count), check_count
    if check is not None and "go_on" not in decision:
        raise snalp_sim.SimulationError(f"{name}: the run never reached its checkpoint")
    return snalp_sim.read_wrdata(folder / "cycles.txt", COLUMNS), len(cycles)


def cycle_table(wave, cycles, vdd):
    """Measured offset and net charge of every cycle, paired with the plan."""
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
    fb = measure.edge_times(t, wave["v(fb)"], vdd / 2)
    if ref.size != len(cycles) or fb.size != len(cycles):
        raise measure.MeasureError(f"{ref.size} reference and {fb.size} feedback edges for {len(cycles)} cycles")
    charges = pump_measure.cycle_charges(t, wave["i(vhold)"], ref, PERIOD)
    return ref, fb - ref, charges


def window_zeros(cycles, offsets, charges):
    """Static phase error of each window; the cycles planned at the same offset are averaged, offset
    and charge alike."""
    result = []
    for pick in windows(cycles):
        groups = {}
        for k in pick:
            groups.setdefault(cycles[k].offset, []).append(k)
        measured = [np.mean(offsets[group]) for group in groups.values()]
        charge = [np.mean(charges[group]) for group in groups.values()]
        result.append(pump_measure.zero_offset(measured, charge))
    return result


def moved(figures, floor):
    """Whether the last two windows differ by more than floor."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size < 2 or not np.all(np.isfinite(figures)):
        raise measure.MeasureError("need at least two finite window figures")
    return bool(abs(figures[-1] - figures[-2]) > floor)


def larger_magnitude(first, second):
    return first if abs(first) >= abs(second) else second


def settling(figures, floor, base=WINDOWS, extend=EXTEND_CYCLES, worse=larger_magnitude):
    """The run's figure from its windows: the last base window when it moved by floor or less from
    the one before, else the last window of the extension, which is settled if it moved by floor or
    less in turn. A run still moving takes the worse of its last two windows."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size not in (base, base + extend) or not np.all(np.isfinite(figures)):
        raise measure.MeasureError(f"{figures.size} window figures where {base} or {base + extend} "
                                   "finite ones were planned")
    change = float(figures[base - 1] - figures[base - 2])
    if abs(change) <= floor:
        return Settling(float(figures[base - 1]), change, base, False, True)
    if figures.size == base:
        raise measure.MeasureError(f"the last two windows differ by {change:.4g} and the run was not extended")
    change = float(figures[-1] - figures[-2])
    if abs(change) <= floor:
        return Settling(float(figures[-1]), change, int(figures.size), True, True)
    return Settling(float(worse(figures[-1], figures[-2])), change, int(figures.size), True, False)


def windowed_run(simulate, figures_of, count, floor, worse=larger_magnitude):
    """A run that is judged at its checkpoint after count cycles and goes on only when its last two
    windows there differ by more than floor.

    simulate(check) runs it and returns the waveform and the number of cycles that it holds, and
    figures_of(wave, held) gives the figures of the windows in those cycles."""
    wave, held = simulate(lambda part: moved(figures_of(part, count), floor))
    return wave, held, settling(figures_of(wave, held), floor, worse=worse)


def window_mean(wave, name, ref, pick):
    """A node's mean over the cycles of one window."""
    start, stop = ref[pick[0]] - PERIOD / 2, ref[pick[-1]] + PERIOD / 2
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples of {name} in the window")
    return float(np.mean(wave[name][inside]))


def idle_node(wave, ref, pick):
    """The idle node's level and its error from vctrl over one window, and the replica's level."""
    level = window_mean(wave, "v(xcp.idle)", ref, pick)
    return level, level - window_mean(wave, "v(vctrl)", ref, pick), window_mean(wave, "v(xcp.rep)", ref, pick)


def unsettled_runs(runs, unit, scale):
    """Runs still moving after their extension, named with their last change. The bench prints them,
    and its change figure then misses the floor that the sign-off row holds it to."""
    return [f"{name} ({run.change * scale:+.3g} {unit})" for name, run in runs if not run.settled]


def bench_arguments():
    """The options of the detector-and-pump benches."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    parser.add_argument("--debug", action="store_true", help="amp_en low, each point held before it is measured")
    parser.add_argument("--hold", type=int, default=SETTLE["debug"],
                        help="reference cycles that debug mode holds each point for (default %(default)s)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="mismatch seeds")
    parser.add_argument("--summary", type=Path, help="write the run's figures as JSON to this file")
    args = parser.parse_args()
    if args.hold != SETTLE["debug"] and not args.debug:
        parser.error("--hold sets debug mode's hold and needs --debug")
    if args.hold < 1:
        parser.error("--hold must be at least one cycle")
    if args.summary is not None:
        args.summary.unlink(missing_ok=True)
    return args


class Figures:
    """Printed figures, kept for the summary."""

    def __init__(self):
        self.values = {}

    def __call__(self, name, value):
        snalp_sim.print_figure(name, value)
        self.values[name] = float(value)

    def run_time(self, started):
        self("cpu_s", snalp_sim.cpu_seconds())
        self("wall_s", time.time() - started)


def write_summary(path, bench, args, mode, hold, figures, seeds, runs, unsettled):
    """The run as JSON for the datasheet."""
    if path is None:
        return
    summary = {"bench": bench, "corner": args.corner, "mode": mode, "hold_cycles": hold,
               "seeds": list(args.seeds), "figures": figures.values, "per_seed_worst": seeds,
               "runs": runs, "settled": not unsettled, "unsettled": unsettled,
               "cpu_s": figures.values["cpu_s"], "wall_s": figures.values["wall_s"]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=2) + "\n")


def main():
    args = bench_arguments()
    started = time.time()
    mode = "debug" if args.debug else "servo"
    hold = args.hold if args.debug else SETTLE["servo"]
    context = snalp_sim.bench_context("spe", args.corner)
    vdd = context["vdd"]

    # the code that the logic gives N = 20 at this corner, from the ring's gain at 5.0 GHz
    folder = context["dir"] / (f"spe_debug_hold{hold}" if args.debug else "spe")
    tuned = lock.tune(dict(context, dir=folder), args.jobs)
    code = lock.pump_code(tuned["kvco"], vdd)
    cycles = point_plan(POINTS[0], mode, hold)
    count = base_count(cycles)
    print(f"* {mode}, code {code} (band {tuned['band']}, gain {tuned['kvco'] / 1e9:.2f} GHz/V at 5.0 GHz), "
          f"seeds {args.seeds[0]} to {args.seeds[-1]} at {MM_SIGMA * 1e3:.0f} mV, "
          f"{count} reference cycles a point ({hold} held), {EXTEND_CYCLES} more if the last two windows "
          f"differ by over {CHANGE_FLOOR * 1e12:.1f} ps")

    def one(case):
        seed, vctrl = case
        cycles = point_plan(vctrl, mode, hold)

        def figures_of(wave, held):
            part = cycles[:held]
            _, offsets, charges = cycle_table(wave, part, vdd)
            return window_zeros(part, offsets, charges)

        def simulate(check):
            return run_cycles(dict(context, dir=folder), f"seed{seed}_{vctrl * 1e3:.0f}mv", cycles, seed, code,
                              check=check, check_count=count)

        wave, held, result = windowed_run(simulate, figures_of, count, CHANGE_FLOOR)
        ref, _, _ = cycle_table(wave, cycles[:held], vdd)
        level, error, replica = idle_node(wave, ref, windows(cycles[:held])[result.windows - 1])
        return seed, vctrl, result, level, error, replica

    cases = [(seed, vctrl) for seed in args.seeds for vctrl in POINTS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, cases))

    for seed in args.seeds:
        line = " ".join(f"{v:.2f} V {r.figure * 1e12:+6.2f} ps ({r.change * 1e12:+.2f}{', extended' if r.extended else ''};"
                        f" idle {error * 1e3:+.1f} mV)" for s, v, r, _, error, _ in results if s == seed)
        print(f"* seed {seed}: {line}")
    prefix = "debug_" if args.debug else ""
    figures = Figures()
    errors = [r.figure for _, _, r, _, _, _ in results]
    figures(f"{prefix}spe_ps", abs(pump_measure.worst_magnitude(errors)) * 1e12)
    figures(f"{prefix}spe_signed_ps", pump_measure.worst_magnitude(errors) * 1e12)
    figures(f"{prefix}spe_change_ps", max(abs(r.change) for _, _, r, _, _, _ in results) * 1e12)
    figures(f"{prefix}extended_runs", sum(r.extended for _, _, r, _, _, _ in results))
    figures(f"{prefix}idle_error_mv", abs(pump_measure.worst_magnitude([e for *_, e, _ in results])) * 1e3)
    figures("code", code)
    figures.run_time(started)

    runs = [{"seed": seed, "vctrl_v": vctrl, "spe_ps": r.figure * 1e12, "change_ps": r.change * 1e12,
             "extended": r.extended, "settled": r.settled, "idle_v": level, "idle_error_mv": error * 1e3,
             "replica_v": replica}
            for seed, vctrl, r, level, error, replica in results]
    seeds = {}
    for seed in args.seeds:
        mine = [run for run in runs if run["seed"] == seed]
        seeds[str(seed)] = {
            "spe_ps": pump_measure.worst_magnitude([run["spe_ps"] for run in mine]),
            "change_ps": pump_measure.worst_magnitude([run["change_ps"] for run in mine]),
            "idle_error_mv": pump_measure.worst_magnitude([run["idle_error_mv"] for run in mine]),
        }
    named = [(f"seed {seed} at {vctrl:.2f} V", r) for seed, vctrl, r, _, _, _ in results]
    unsettled = [name for name, r in named if not r.settled]
    write_summary(args.summary, "spe", args, mode, hold, figures, seeds, runs, unsettled)
    moving = unsettled_runs(named, "ps", 1e12)
    if moving:
        print(f"# still moving after {EXTEND_CYCLES} more cycles, each taken at the worse of its last two windows: "
              + ", ".join(moving))


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
