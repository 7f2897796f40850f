#!/usr/bin/env python3
"""Relock bench at one corner: retargets both ways between N = 24 and 21, detector, pump, bias and filter on transistors."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

import lock  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import osc_measure  # noqa: E402
import oscfit  # noqa: E402
import snalp_sim  # noqa: E402

PERIOD = loop.REF_PERIOD
CASES = {"fast_start": (24, 21), "slow_start": (21, 24)}

# fb high time in ring cycles: q1 of the P counter through the end-of-count logic, measured on the
# transistor divider alone at tt (9 of 21 and 12 of 24 at 5.25 and 6.0 GHz, 8 of 20 at 5.0 GHz)
HIGH_CYCLES = {21: 9, 24: 12}

FIT_CENTRE = 0.35
FIT_SPAN = 0.175            # the ring follows its measured curve from 0.175 to 0.525 V, and a run that leaves it fails
FIT_DEGREE = 5
FIT_LIMIT = 0.005
RAMP_REACH = FIT_SPAN + 0.025

RUN_CYCLES = 270            # reference cycles after the write: a relock of 800 ns and its settle check
MAX_STEP = lock.BEHAVIOURAL_STEP
WRITE_LIMIT = 20e-12

HOLD = 8                    # the model's rule (tb/logic_tb.sv, relock_run)
WINDOW = 30e-12
SETTLE_STEP = 1e-12
SETTLE_FIRST = 24
SETTLE_AFTER = 16


class BenchFailure(RuntimeError):
    pass


# measurement

def phase_errors(ref_edges, fb_edges, period=PERIOD):
    """The model's phase error at each reference edge, fb minus the reference (positive when fb is late).

    As in the logic's bench, each fb edge is timed from the last reference edge before it and wrapped
    into half a period either way, and each cycle reads the last fb edge before its mid-point. A cycle
    with no fb edge of its own keeps the previous value, and a cycle with two reads the later one.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError("no edges to time")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise measure.MeasureError("edges must increase")
    last = np.searchsorted(fb_edges, ref_edges + period / 2, side="right") - 1
    if last[0] < 0:
        raise measure.MeasureError("no fb edge by the middle of the first reference cycle")
    fb = fb_edges[last]
    base = np.searchsorted(ref_edges, fb, side="right") - 1
    error = fb - ref_edges[np.maximum(base, 0)]
    return np.where(error > period / 2, error - period, error)


def count_errors(ring_cycles, n, hold=HOLD):
    """Ring cycles over the last hold reference cycles minus hold x n, at each edge (0 before the first
    full window)."""
    ring_cycles = np.asarray(ring_cycles, dtype=float)
    counts = np.zeros(ring_cycles.size, dtype=int)
    counts[hold:] = np.round(ring_cycles[hold:] - ring_cycles[:-hold]).astype(int) - hold * n
    return counts


def relock_time(errors, counts, period=PERIOD, hold=HOLD, window=WINDOW):
    """The model's relock figures from the phase error at each reference edge, the write's edge first.

    The loop has settled at the first cycle, from SETTLE_FIRST on, whose last two groups of hold cycles
    count the ring exactly and differ in mean by under SETTLE_STEP. The logic's lock flag stands there
    in the model, and the count stands for it here. The settled error is the mean of the hold cycles
    that end SETTLE_AFTER cycles later, and the relock is (start + 1) periods for the first run of hold
    cycles in a row within window of it. A run too short for that has no relock.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.ndim != 1 or errors.shape != counts.shape:
        raise measure.MeasureError("errors and counts must be 1-D and of equal length")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("phase error holds a non-finite value")
    result = {"cycles": errors.size, "settled": False}
    if errors.size >= hold:
        result["last_mean"] = float(np.mean(errors[-hold:]))
        result["last_count"] = int(counts[-1])
    for k in range(max(SETTLE_FIRST, 2 * hold - 1), errors.size):
        recent = np.mean(errors[k - hold + 1:k + 1])
        previous = np.mean(errors[k - 2 * hold + 1:k - hold + 1])
        if counts[k] == 0 and counts[k - hold] == 0 and abs(recent - previous) < SETTLE_STEP:
            result["settle_cycle"] = k
            break
    else:
        return result
    end = result["settle_cycle"] + SETTLE_AFTER
    if end >= errors.size:
        return result
    settled = float(np.mean(errors[end - hold + 1:end + 1]))
    within = np.abs(errors[:end + 1] - settled) < window
    run = 0
    for k, inside in enumerate(within):
        run = run + 1 if inside else 0
        if run == hold:
            start = k - hold + 1
            return {**result, "settled": True, "settled_err": settled, "start": start,
                    "relock_s": (start + 1) * period, "end_cycle": end}
    return result


def run_figures(folder, vdd, twrite, n):
    """Per-cycle phase error, count, vctrl and ring frequency of a relock run, and its relock figures."""
    wave = lock.waveforms(folder)
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref_clk)"], vdd / 2)
    fb = measure.edge_times(t, wave["v(fb)"], vdd / 2)
    ref = ref[ref > twrite - PERIOD / 4]
    if ref.size < 2 * HOLD:
        raise measure.MeasureError(f"the run holds {ref.size} reference edges after the write, fewer than {2 * HOLD}")
    if abs(ref[0] - twrite) > PERIOD / 4:
        raise measure.MeasureError(f"the first reference edge is at {ref[0] * 1e9:.3f} ns, not at the write")
    # the last edge may have no fb edge by its mid-point yet
    ref = ref[ref + PERIOD / 2 <= t[-1]]
    errors = phase_errors(ref, fb)
    ring = measure.sample(t, wave["v(xpll.vco)"], ref)
    counts = count_errors(ring, n)
    vctrl = measure.sample(t, wave["v(xpll.vctrl)"], ref)
    result = relock_time(errors, counts)
    after = fb[(fb > ref[0] - PERIOD / 2) & (fb <= ref[-1] + PERIOD / 2)]
    result.update({
        "times": ref - ref[0],
        "errors": errors,
        "counts": counts,
        "vctrl": vctrl,
        "ring_ghz": np.append(np.diff(ring) / PERIOD / 1e9, np.nan),
        "write_err": float(errors[0]),
        "fb_gained": int(after.size - ref.size),
        "vctrl_low": float(np.min(wave["v(xpll.vctrl)"][t >= twrite])),
        "vctrl_high": float(np.max(wave["v(xpll.vctrl)"][t >= twrite])),
    })
    return result


# runs

def ring_curve(context, band):
    """The band's measured tuning (V, GHz) across the fitted span, from one slow ramp."""
    grid, freq = lock.band_ramp(context, band, FIT_CENTRE, RAMP_REACH)
    keep = np.isfinite(freq)
    return grid[keep], freq[keep]


def retarget_table(corner, vdd):
    """Band and code for each N, as calibration stores them from the corner's committed fit."""
    fit = oscfit.load(corner)
    table = {n: loop.calibrate(fit, n, vdd) for n in HIGH_CYCLES}
    bands = {entry["band"] for entry in table.values()}
    codes = {entry["code"] for entry in table.values()}
    if len(bands) != 1 or len(codes) != 1:
        raise BenchFailure(f"N = 21 and 24 do not share a band and code at {corner}: "
                           + ", ".join(f"N = {n} band {e['band']} code {e['code']}" for n, e in table.items()))
    return bands.pop(), codes.pop()


def relock_run(context, name, preset, coefficients, n, cycles=RUN_CYCLES):
    """One retarget: the ring starts at preset's vctrl with the new n, and the reference is placed on its
    first fb edge, which is the write."""
    top = lock.behavioural_top(coefficients, FIT_CENTRE, FIT_SPAN, n=n, high_cycles=HIGH_CYCLES[n])
    ic = lock.start_for(context, preset, top, f"{name}/start")
    start_hz = np.polyval(coefficients, preset["vctrl"] - FIT_CENTRE)
    twrite = n / start_hz
    tstop = twrite + (cycles + 0.5) * PERIOD
    for step in (MAX_STEP, lock.RETRY_STEP):
        params = lock.run_params(preset, context["vdd"], twrite, twrite + PERIOD, twrite + lock.PUMP_DELAY,
                                 tstop, step)
        try:
            folder, log = lock.run_lock(context, f"{name}/run", params, top, ic=ic)
            break
        except snalp_sim.SimulationError:
            failed = (context["dir"] / name / "run" / "lock.log").read_text().lower()
            if step == lock.RETRY_STEP or "timestep too small" not in failed:
                raise
            print(f"* {name}: step collapsed at {step * 1e12:.0f} ps, repeated at {lock.RETRY_STEP * 1e12:.0f} ps")
    result = run_figures(folder, context["vdd"], twrite, n)
    if abs(result["write_err"]) > WRITE_LIMIT:
        raise BenchFailure(f"{name}: fb meets the write's reference edge {result['write_err'] * 1e12:.1f} ps off")
    result.update({"twrite": twrite, "tstop": tstop, "step": step, "start_ghz": start_hz / 1e9,
                   "log": log, "folder": folder})
    return result


def write_trace(path, result):
    with open(path, "w") as handle:
        handle.write("t_ns,phase_error_ps,count_err,vctrl,ring_ghz\n")
        for k in range(result["times"].size):
            handle.write(f"{result['times'][k] * 1e9:.3f},{result['errors'][k] * 1e12:.3f},{result['counts'][k]},"
                         f"{result['vctrl'][k]:.5f},{result['ring_ghz'][k]:.5f}\n")


def report(name, old, new, result, fit_range):
    """Comment lines and figures of one run; the relock figure only when the run settled."""
    print(f"* {name}: N = {old} to {new}, vctrl from {result['vctrl'][0]:.4f} V, ring {result['start_ghz']:.3f} GHz "
          f"against {new / PERIOD / 1e9:.3f} GHz, write at {result['twrite'] * 1e9:.3f} ns, run "
          f"{(result['tstop'] - result['twrite']) * 1e9:.1f} ns after it at {result['step'] * 1e12:.0f} ps steps")
    for k in range(0, result["times"].size, 8):
        print(f"* {name}: t = {result['times'][k] * 1e9:7.1f} ns  error {result['errors'][k] * 1e12:8.1f} ps  "
              f"vctrl {result['vctrl'][k]:.4f} V  ring {result['ring_ghz'][k]:.3f} GHz  "
              f"count {result['counts'][k]:+d}")
    for line in result["log"].splitlines():
        if "timepoints" in line.lower() or "iterations" in line.lower():
            print(f"* {name}: {line.strip()}")
    print(f"* {name}: vctrl {result['vctrl_low']:.4f} to {result['vctrl_high']:.4f} V after the write, fitted "
          f"{fit_range[0]:.3f} to {fit_range[1]:.3f} V; fb gained {result['fb_gained']:+d} cycles on the reference")
    snalp_sim.print_figure(f"{name}_vctrl_min_v", result["vctrl_low"])
    snalp_sim.print_figure(f"{name}_vctrl_max_v", result["vctrl_high"])
    snalp_sim.print_figure(f"{name}_fb_gained_cycles", result["fb_gained"])
    snalp_sim.print_figure(f"{name}_run_ns", (result["tstop"] - result["twrite"]) * 1e9)
    if result["vctrl_low"] < fit_range[0] or result["vctrl_high"] > fit_range[1]:
        print(f"* {name}: no relock figure, vctrl left the range where the ring follows its measured curve")
        return
    if result["settled"]:
        print(f"* {name}: settled at cycle {result['settle_cycle']}, error {result['settled_err'] * 1e12:.2f} ps, "
              f"within {WINDOW * 1e12:.0f} ps from cycle {result['start']} on")
        snalp_sim.print_figure(f"{name}_settled_err_ps", result["settled_err"] * 1e12)
        snalp_sim.print_figure(f"relock_{name}_ns", result["relock_s"] * 1e9)
        return
    where = (f"settled at cycle {result['settle_cycle']}, too late to check" if "settle_cycle" in result
             else "never settled")
    print(f"* {name}: no relock in {result['cycles']} cycles ({where}); over the last {HOLD} cycles the ring "
          f"counted {result.get('last_count', 0):+d} cycles off {HOLD} x {new} and the phase error averaged "
          f"{result.get('last_mean', np.nan) * 1e12:.1f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles after the write")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("relock", args.corner)
    if "SIGNOFF_DIR" not in os.environ:
        context["dir"] = snalp_sim.ROOT / "build" / "relock" / args.corner
        context["dir"].mkdir(parents=True, exist_ok=True)
    vdd = context["vdd"]

    # the band's tuning, fitted across the span
    band, code = retarget_table(context["corner"], vdd)
    grid, freq = ring_curve(context, band)
    coefficients, fit_err = lock.ring_fit((grid, freq), FIT_CENTRE, FIT_SPAN, FIT_DEGREE)
    fit_range = (FIT_CENTRE - FIT_SPAN, FIT_CENTRE + FIT_SPAN)
    snalp_sim.print_figure("ring_fit_err_pct", fit_err * 100)
    if fit_err > FIT_LIMIT:
        raise BenchFailure(f"the ring's fit misses its measured curve by {fit_err * 100:.2f}%")
    points = {}
    for n in HIGH_CYCLES:
        try:
            points[n], gain = osc_measure.gain_at_frequency(grid, freq, n / PERIOD / 1e9)
        except measure.MeasureError as exc:
            raise BenchFailure(f"band {band} at N = {n}: {exc}") from exc
        if not fit_range[0] <= points[n] <= fit_range[1]:
            raise BenchFailure(f"the lock point for N = {n} ({points[n]:.3f} V) lies outside the fitted range")
        print(f"* N = {n}: band {band} code {code}, lock point {points[n]:.4f} V, gain {gain:.2f} GHz/V, "
              f"fb high {HIGH_CYCLES[n]} of {n} ring cycles")
        snalp_sim.print_figure(f"lock_point_n{n}_v", points[n])
    snalp_sim.print_figure("preset_cpu_s", snalp_sim.cpu_seconds())

    def case(name):
        old, new = CASES[name]
        preset = {"band": band, "code": code, "vctrl": points[old]}
        return relock_run(context, name, preset, coefficients, new, args.cycles)

    with ThreadPoolExecutor(max_workers=max(1, min(len(CASES), args.jobs))) as pool:
        results = dict(zip(CASES, pool.map(case, CASES)))

    print("* detector, pump, bias, filter, ladder and comparator on transistors; ring and divider behavioural, "
          f"the ring fitted to band {band}'s ramp at this corner")
    for name, result in results.items():
        write_trace(result["folder"] / "relock.csv", result)
        report(name, *CASES[name], result, fit_range)
    outside = [name for name, result in results.items()
               if result["vctrl_low"] < fit_range[0] or result["vctrl_high"] > fit_range[1]]
    if not outside and all(result["settled"] for result in results.values()):
        snalp_sim.print_figure("relock_ns", max(result["relock_s"] for result in results.values()) * 1e9)
    snalp_sim.print_run_time(started)
    if outside:
        raise BenchFailure(f"vctrl left the ring's fitted range in {', '.join(outside)}")


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure, BenchFailure, OSError,
            ValueError) as exc:
        print(f"relock: {exc}", file=sys.stderr)
        sys.exit(1)
