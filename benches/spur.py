#!/usr/bin/env python3
"""Reference spur at 5.0 GHz: detector, pump and filter held in steady lock over ten mismatch seeds, no trim."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import lock
import measure
import pump_measure
import snalp_sim
import spe

SEARCH_SETTLE = 3             # servo mode; debug mode holds for --hold cycles
STEADY_SETTLE = 3
# The ripple is read over windows of two cycles, each a cycle after the one before.
WINDOW_CYCLES = 2
CHANGE_FLOOR_DB = 0.5


def steady_plan(vctrl, mode, offset, settle=STEADY_SETTLE, extend=spe.EXTEND_CYCLES):
    """The detector held at the zero-charge offset from the first cycle: lead and settling cycles, then the
    measured ones. Settling cycles at zero offset left each run a step to settle from when the
    measurement began, and most runs at ff_cold needed their extension."""
    measured = spe.window_cycles(spe.WINDOWS, WINDOW_CYCLES) + extend
    return spe.plan(vctrl, mode, settle, measured, offsets=(offset,), held=offset)


def window_ripples(wave, cycles, vdd):
    """Ripple amplitude at the reference over each window."""
    ref, _, _ = spe.cycle_table(wave, cycles, vdd)
    result = []
    for pick in spe.windows(cycles, WINDOW_CYCLES):
        if pick != list(range(pick[0], pick[0] + len(pick))):
            raise measure.MeasureError("a window's cycles are not consecutive")
        result.append(pump_measure.ripple_amplitude(wave["time"], wave["v(vctrl)"], ref[pick[0]] - spe.PERIOD / 2,
                                                    spe.PERIOD, len(pick)))
    return result


def window_spurs(wave, cycles, vdd, kvco):
    """The sideband of each window's ripple through the ring's gain."""
    return [pump_measure.spur_dbc(ripple, kvco, 1 / spe.PERIOD) for ripple in window_ripples(wave, cycles, vdd)]


def main():
    args = spe.bench_arguments()
    started = time.time()
    mode = "debug" if args.debug else "servo"
    search_settle = args.hold if args.debug else SEARCH_SETTLE
    steady_settle = args.hold if args.debug else STEADY_SETTLE
    context = snalp_sim.bench_context("spur", args.corner)
    vdd = context["vdd"]

    # the ring's gain at 5.0 GHz at this corner, and the code the logic gives it
    folder = context["dir"] / (f"spur_debug_hold{steady_settle}" if args.debug else "spur")
    tuned = lock.tune(dict(context, dir=folder), args.jobs)
    code = lock.pump_code(tuned["kvco"], vdd)
    vctrl = round(tuned["vctrl"], 4)
    kvco = tuned["kvco"]
    print(f"* band {tuned['band']}, vctrl {vctrl:.4f} V, gain {kvco / 1e9:.2f} GHz/V, code {code}, "
          f"{mode}, {steady_settle} cycles held before the ripple is read, {spe.EXTEND_CYCLES} more if the "
          f"last two windows differ by over {CHANGE_FLOOR_DB:.1f} dB")

    def one(seed):
        local = dict(context, dir=folder / f"seed{seed}")
        search = spe.plan(vctrl, mode, search_settle, spe.WINDOW_CYCLES)
        wave, _ = spe.run_cycles(local, "search", search, seed, code)
        ref, offsets, charges = spe.cycle_table(wave, search, vdd)
        zero = spe.window_zeros(search, offsets, charges)[0]
        search_idle = spe.idle_node(wave, ref, spe.windows(search)[0])

        steady = steady_plan(vctrl, mode, zero, steady_settle)
        count = spe.base_count(steady)

        def figures_of(wave, held):
            return window_spurs(wave, steady[:held], vdd, kvco)

        def simulate(check):
            return spe.run_cycles(local, "steady", steady, seed, code, check=check, check_count=count)

        wave, held, result = spe.windowed_run(simulate, figures_of, count, CHANGE_FLOOR_DB, worse=max)
        ref, _, _ = spe.cycle_table(wave, steady[:held], vdd)
        steady_idle = spe.idle_node(wave, ref, spe.windows(steady[:held], WINDOW_CYCLES)[result.windows - 1])
        return seed, zero, result, search_idle, steady_idle

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, args.seeds))

    for seed, zero, result, search_idle, steady_idle in results:
        print(f"* seed {seed}: offset {zero * 1e12:+.2f} ps, spur {result.figure:.1f} dBc "
              f"({result.change:+.2f} dB{', extended' if result.extended else ''}), idle {search_idle[1] * 1e3:+.1f} mV "
              f"while searching, {steady_idle[1] * 1e3:+.1f} mV held")
    prefix = "debug_" if args.debug else ""
    figures = spe.Figures()
    figures(f"{prefix}spur_dbc", pump_measure.highest([r.figure for _, _, r, _, _ in results]))
    figures(f"{prefix}spur_change_db", max(abs(r.change) for _, _, r, _, _ in results))
    figures(f"{prefix}extended_runs", sum(r.extended for _, _, r, _, _ in results))
    figures(f"{prefix}idle_error_mv",
            abs(pump_measure.worst_magnitude([idle[1] for *_, search_idle, steady_idle in results
                                              for idle in (search_idle, steady_idle)])) * 1e3)
    figures("kvco_ghz_per_v", kvco / 1e9)
    figures("code", code)
    figures.run_time(started)

    runs = [{"seed": seed, "vctrl_v": vctrl, "offset_ps": zero * 1e12, "spur_dbc": r.figure, "change_db": r.change,
             "extended": r.extended, "settled": r.settled, "search_idle_v": search_idle[0],
             "search_idle_error_mv": search_idle[1] * 1e3, "idle_v": steady_idle[0],
             "idle_error_mv": steady_idle[1] * 1e3, "replica_v": steady_idle[2]}
            for seed, zero, r, search_idle, steady_idle in results]
    seeds = {str(run["seed"]): {"spur_dbc": run["spur_dbc"], "change_db": run["change_db"],
                                "idle_error_mv": pump_measure.worst_magnitude([run["search_idle_error_mv"],
                                                                               run["idle_error_mv"]])}
             for run in runs}
    named = [(f"seed {seed}", r) for seed, _, r, _, _ in results]
    unsettled = [name for name, r in named if not r.settled]
    spe.write_summary(args.summary, "spur", args, mode, steady_settle, figures, seeds, runs, unsettled)
    moving = spe.unsettled_runs(named, "dB", 1.0)
    if moving:
        print(f"# still moving after {spe.EXTEND_CYCLES} more cycles, each taken at the worse of its last two windows: "
              + ", ".join(moving))


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
