#!/usr/bin/env python3
"""Whole loop at tt and N = 20 in the two-run form: ten transistor cycles in lock, and the settling run."""

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

import lock  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import snalp_sim  # noqa: E402

N = lock.N
HOLD_RUN_CYCLES = 10        # reference cycles of the transistor run, started in lock
SETTLE_CYCLES = 64
DRIFT_LIMIT_PS = lock.DRIFT_LIMIT_PS


def hold_figures(folder, vdd, tref):
    """Count and supply power over the last eight cycles of the run in lock, and its largest phase error.

    Writes the phase error per cycle as hold.csv.
    """
    wave = lock.waveforms(folder)
    t = wave["time"]
    times, error = lock.cycle_errors(wave, vdd, tref)
    if times.size < lock.HOLD_CYCLES + 1:
        raise measure.MeasureError(f"the run in lock holds {times.size} cycles, fewer than {lock.HOLD_CYCLES + 1}")
    osc_edges = measure.edge_times(t, wave["v(xpll.vco)"], vdd / 2)
    count = measure.count_error(osc_edges, times, N, lock.HOLD_CYCLES)
    start, stop = times[-lock.HOLD_CYCLES - 1], times[-1]
    power = measure.average_power(t, np.full(t.size, vdd), -wave["i(vsup)"], start, stop)
    lock.write_errors(folder / "hold.csv", times, error, ("vctrl", np.interp(times, t, wave["v(xpll.vctrl)"])))
    return {"count_err": count, "power_mw": power * 1e3, "lock_err_max_ps": float(np.max(np.abs(error))) * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", choices=["behavioural", "transistor"], default="behavioural",
                        help="the settling run's ring and dividers; on transistors it takes over 30 minutes")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES, dest="settle_cycles")
    parser.add_argument("--jobs", type=int, default=lock.WORKERS, help="ngspice runs at once")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("lock_tt")
    vdd = context["vdd"]

    # presets from the ring at this corner
    tuned, preset, ic = lock.presets(context, vdd)
    lock.print_presets(tuned, preset)
    print(f"* unit current {loop.unit_current(vdd) * 1e6:.2f} uA")
    fb_edges = lock.first_pass(context, preset, ic)
    snalp_sim.print_figure("preset_freq_err_pct",
                           (N / (fb_edges[1] - fb_edges[0]) / (lock.TARGET_GHZ * 1e9) - 1) * 100)

    # the run in lock and the settling run side by side
    cancel = threading.Event()

    def guarded(job, *values):
        try:
            return job(*values)
        except snalp_sim.Cancelled:
            return None
        except Exception:
            cancel.set()
            raise

    def hold_run():
        folder, _, _, tref = lock.moved_run(context, preset, ic, "hold", fb_edges, 0.0, HOLD_RUN_CYCLES, cancel=cancel)
        return hold_figures(folder, vdd, tref)

    with ThreadPoolExecutor(max_workers=max(1, min(2, args.jobs))) as pool:
        hold_job = pool.submit(guarded, hold_run)
        settle_job = pool.submit(guarded, lock.settle, context, preset, tuned, ic, fb_edges, vdd, args, cancel)
        held = hold_job.result()
        settled = settle_job.result()
    if held is None or settled is None:
        raise lock.BenchFailure("a run was cancelled")

    folder, log, result, form = settled
    print(form.replace("the ten-cycle transistor sign runs", "the ten-cycle transistor run in lock (hold)"))
    lock.write_errors(folder / "lock_tt.csv", result["times"], result["error"], ("vctrl", result["vctrl"]))
    for instant, value in list(zip(result["times"], result["error"]))[::4]:
        print(f"* settle: t = {instant * 1e9:7.1f} ns  phase error = {value * 1e12:8.2f} ps")
    print(f"* hold: largest phase error in lock {held['lock_err_max_ps']:.2f} ps")
    for name in ("start_err_ps", "settled_err_ps", "phase_hold_ps", "drift_ps", "cycles"):
        snalp_sim.print_figure(name, result[name])
    for name in ("count_err", "power_mw"):
        snalp_sim.print_figure(name, held[name])
    snalp_sim.print_run_time(started)
    if result["drift_ps"] >= DRIFT_LIMIT_PS:
        raise lock.BenchFailure(f"not settled: the mean phase error moved {result['drift_ps']:.2f} ps between the "
                                f"last two groups of {lock.HOLD_CYCLES} cycles (limit {DRIFT_LIMIT_PS} ps)")


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure, OSError, ValueError) as exc:
        print(f"lock_tt: {exc}", file=sys.stderr)
        sys.exit(1)
