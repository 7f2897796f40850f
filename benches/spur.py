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

SEARCH_SETTLE = {"servo": 3, "debug": spe.DEBUG_SETTLE}
STEADY_SETTLE = {"servo": 3, "debug": spe.DEBUG_SETTLE}
MEASURE_CYCLES = 2


def steady_plan(vctrl, offsets, settle=STEADY_SETTLE):
    """Each mode held at its own zero-charge offset: settling cycles, then the measured ones."""
    cycles = []
    for index, mode in enumerate(offsets):
        lead = spe.START_CYCLES if index == 0 else spe.SWITCH_CYCLES
        cycles += [spe.Cycle(mode, vctrl, offsets[mode], False)] * (lead + settle[mode])
        cycles += [spe.Cycle(mode, vctrl, offsets[mode], True)] * MEASURE_CYCLES
    return cycles


def ripples(wave, cycles, vdd):
    """Ripple amplitude at the reference over each mode's measured cycles."""
    t = wave["time"]
    ref, _, _ = spe.cycle_table(wave, cycles, vdd)
    result = {}
    for mode in dict.fromkeys(c.mode for c in cycles):
        pick = [k for k, c in enumerate(cycles) if c.measured and c.mode == mode]
        if pick != list(range(pick[0], pick[0] + len(pick))):
            raise measure.MeasureError(f"{mode}: measured cycles are not consecutive")
        result[mode] = pump_measure.ripple_amplitude(t, wave["v(vctrl)"], ref[pick[0]] - spe.PERIOD / 2,
                                                     spe.PERIOD, len(pick))
    return result


def main():
    args = spe.bench_arguments()
    started = time.time()
    context = snalp_sim.bench_context("spur", args.corner)
    vdd = context["vdd"]

    # the ring's gain at 5.0 GHz at this corner, and the code the logic gives it
    tuned = lock.tune(context, args.jobs)
    code = lock.pump_code(tuned["kvco"], vdd)
    vctrl = round(tuned["vctrl"], 4)
    print(f"* band {tuned['band']}, vctrl {vctrl:.4f} V, gain {tuned['kvco'] / 1e9:.2f} GHz/V, code {code}")
    folder = context["dir"] / "spur"

    mode = "debug" if args.debug else "servo"
    prefix = "debug_" if args.debug else ""
    if args.debug:
        folder = context["dir"] / "spur_debug"

    def one(seed):
        local = dict(context, dir=folder / f"seed{seed}")
        search = spe.plan([vctrl], {mode: spe.OFFSETS[mode]}, SEARCH_SETTLE, modes=(mode,))
        wave = spe.run_cycles(local, "search", search, seed, code)
        ref, offsets, charges = spe.cycle_table(wave, search, vdd)
        zeros = {mode: spe.zero_offsets(search, offsets, charges)[(mode, vctrl)]}
        idle = spe.idle_error(wave, search, ref)
        steady = steady_plan(vctrl, zeros)
        wave = spe.run_cycles(local, "steady", steady, seed, code)
        amplitude = ripples(wave, steady, vdd)
        spurs = {mode: pump_measure.spur_dbc(amplitude[mode], tuned["kvco"], 1 / spe.PERIOD)}
        return seed, zeros, amplitude, spurs, idle

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, args.seeds))

    for seed, zeros, amplitude, spurs, idle in results:
        print(f"* seed {seed}: {mode} offset {zeros[mode] * 1e12:+.2f} ps ripple {amplitude[mode] * 1e6:.3f} uV "
              f"spur {spurs[mode]:.1f} dBc, idle {idle * 1e3:+.1f} mV")
    snalp_sim.print_figure(f"{prefix}spur_dbc", pump_measure.highest([r[3][mode] for r in results]))
    snalp_sim.print_figure(f"{prefix}idle_error_mv",
                           abs(pump_measure.worst_magnitude([r[4] for r in results])) * 1e3)
    snalp_sim.print_figure("kvco_ghz_per_v", tuned["kvco"] / 1e9)
    snalp_sim.print_figure("code", code)
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
