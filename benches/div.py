#!/usr/bin/env python3
"""Divider count over N = 16 to 24, driven by the ring at its fastest and, on request, at its slowest."""

import argparse
import math
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass

import numpy as np

import div_measure
import measure
import snalp_sim

N_VALUES = list(range(16, 25))
# A frame straddling the code change, then one counted frame. Every frame of one N repeats the same
# states at the same ring phase, so a second frame decides nothing new.
FRAMES_PER_N = 2.4
COUNTED_FRAMES = 1
# the power-up frame can run on past the start-up, so the first N gets one frame more
FIRST_EXTRA_FRAMES = 1.0
START_NS = 1.0                 # ring start-up before the first count; the ring settles within 0.3 ns
CODE_EDGE_PS = 20
TIE_OHMS = 10e3
VCTRL_OHMS = 1e3
STEPS_PER_CYCLE = 50
MAX_STEP = 2e-12
RING_EDGES = 6


@dataclass(frozen=True)
class End:
    name: str
    band: int
    rail: str                  # vctrl is tied to it through VCTRL_OHMS
    ring_ns: float             # length of the period run after start-up


# The slow end's period run is longer, so that it still holds RING_EDGES edges at 1.5 GHz.
FAST = End("fast", band=7, rail="0", ring_ns=0.8)
SLOW = End("slow", band=0, rail="hi", ring_ns=3.5)
ENDS = (FAST, SLOW)


def split(n):
    """(P code, S) for N = 4P + S with P = 4 + code."""
    return n // 4 - 4, n % 4


def code_sources(vdd, changes):
    """PWL sources for p0, p1, s0, s1 that step through N_VALUES at the given instants."""
    lines = []
    for bit, name in ((0, "p0"), (1, "p1"), (0, "s0"), (1, "s1")):
        levels = [(split(n)[0 if name[0] == "p" else 1] >> bit) & 1 for n in N_VALUES]
        points = [f"0 {levels[0] * vdd}"]
        for instant, before, after in zip(changes[1:], levels[:-1], levels[1:]):
            points.append(f"{instant:.6e} {before * vdd}")
            points.append(f"{instant + CODE_EDGE_PS * 1e-12:.6e} {after * vdd}")
        lines.append(f"v{name} {name}src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}src {name} {TIE_OHMS:g}")
    return "\n".join(lines)


def deck(context, end, changes, stop, outfile, step=MAX_STEP):
    vdd = context["vdd"]
    bands = "\n".join(f"rband{k} {'hi' if (end.band >> k) & 1 else 'lo'} band{k} {TIE_OHMS:g}" for k in range(3))
    return f"""* divider count over N = 16 to 24 at the ring's {end.name}est
{context['header']}
{context['cells']}
.include "{snalp_sim.ROOT / 'netlists' / 'div.sp'}"

{snalp_sim.ramped_supplies(vdd)}{bands}
rvctrl vctrl {end.rail} {VCTRL_OHMS:g}
{code_sources(vdd, changes)}

xbias ibias_vco ibias_amp iunit vdd 0 bias
xvco vctrl band0 band1 band2 ibias_vco osc vdd 0 vco
xdiv osc p0 p1 s0 s1 fb vdd 0 div

* the ring's other loads, and the detector on the feedback clock
xdiv2 osc half vdd 0 div2
rsel lo sel {TIE_OHMS:g}
xmux osc half sel muxout vdd 0 outmux
xbuf muxout clk_out vdd 0 obuf
cload clk_out 0 20f
rref lo ref {TIE_OHMS:g}
xpfd ref fb up upb dn dnb vdd 0 pfd

.option method=trap
.tran {step / 2:.3e} {stop:.6e} 0 {step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} v(osc) v(fb)
.endc
.end
"""


# measurements

def ring_period(edges, after, minimum=RING_EDGES):
    """Median spacing of the rising edges after an instant."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("edge list must be 1-D and finite")
    edges = edges[edges > after]
    if edges.size < minimum:
        raise measure.MeasureError(f"the ring gave {edges.size} edges after {after * 1e9:.2f} ns, "
                                   f"fewer than {minimum}")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise measure.MeasureError("edge times must increase")
    return float(np.median(spacing))


def frame_plan(period):
    """Code change instants, one per N, and the stop time."""
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError(f"ring period {period!r} is not positive")
    changes = [0.0]
    instant = START_NS * 1e-9 + FIRST_EXTRA_FRAMES * N_VALUES[0] * period
    for n in N_VALUES[:-1]:
        instant += FRAMES_PER_N * n * period
        changes.append(instant)
    return changes, instant + FRAMES_PER_N * N_VALUES[-1] * period


def frame_counts(osc, fb, changes, stop):
    """Ring edges in each whole fb frame between code changes, by N.

    The frame that straddles a code change ends at the interval's first fb edge, so it is not counted."""
    if len(changes) != len(N_VALUES):
        raise measure.MeasureError(f"{len(changes)} code changes for {len(N_VALUES)} values of N")
    fb = np.asarray(fb, dtype=float)
    bounds = [START_NS * 1e-9 / 2] + list(changes[1:]) + [stop]
    counts = {}
    for n, start, end in zip(N_VALUES, bounds[:-1], bounds[1:]):
        edges = fb[(fb > start) & (fb <= end)]
        if n == N_VALUES[0]:
            edges = edges[edges > START_NS * 1e-9]
        if edges.size < COUNTED_FRAMES + 1:
            raise measure.MeasureError(f"N = {n}: {max(edges.size - 1, 0)} whole frames counted")
        counts[n] = div_measure.counts_between(osc, edges)
    return counts


def worst(errors, names=None):
    """The larger miscount of the ends counted, from {end name: miscount}; names are the ends expected
    (every end unless given)."""
    names = {end.name for end in ENDS} if names is None else set(names)
    if set(errors) != names:
        raise measure.MeasureError(f"miscounts for {sorted(errors)}, expected {sorted(names)}")
    for name, value in errors.items():
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise measure.MeasureError(f"{name} miscount {value!r} is not a whole number of cycles")
    return int(max(errors.values()))


def side_by_side(task, ends):
    """task(end, cancel) for every end at once, in end order.

    The first failure cancels the other ends' ngspice runs and is raised, so a broken end
    does not leave its partner simulating for the rest of the hour."""
    cancel = threading.Event()
    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        futures = [pool.submit(task, end, cancel) for end in ends]
        wait(futures, return_when=FIRST_EXCEPTION)
        if any(future.done() and future.exception() is not None for future in futures):
            cancel.set()
    errors = [future.exception() for future in futures if future.exception() is not None]
    for error in errors:
        if not isinstance(error, snalp_sim.Cancelled):
            raise error
    if errors:
        raise errors[0]
    return [future.result() for future in futures]


# runs

def count_end(context, end, cancel=None, max_step=MAX_STEP):
    """The ring's period at this end, then the count over every N; returns figures and log lines."""
    folder = context["dir"] / "div" / end.name
    vdd = context["vdd"]
    started = time.time()

    stop = (START_NS + end.ring_ns) * 1e-9
    snalp_sim.run_deck(deck(context, end, [0.0], stop, "ring.txt"), folder, "ring", cancel=cancel)
    wave = snalp_sim.read_wrdata(folder / "ring.txt", ["time", "v(osc)"])
    period = ring_period(measure.edge_times(wave["time"], wave["v(osc)"], vdd / 2), START_NS * 1e-9 / 2)

    # No wall-clock limit here: the slow end's count takes about an hour at ss_hot, and its
    # length is already bounded by the frame plan and the step.
    changes, stop = frame_plan(period)
    step = min(max_step, period / STEPS_PER_CYCLE)
    snalp_sim.run_deck(deck(context, end, changes, stop, "count.txt", step), folder, "count",
                       timeout=math.inf, cancel=cancel)
    wave = snalp_sim.read_wrdata(folder / "count.txt", ["time", "v(osc)", "v(fb)"])
    osc = measure.edge_times(wave["time"], wave["v(osc)"], vdd / 2)
    fb = measure.edge_times(wave["time"], wave["v(fb)"], vdd / 2)
    counts = frame_counts(osc, fb, changes, stop)

    lines = [f"* {end.name}: ring {1e-9 / period:.3f} GHz in band {end.band}, vctrl to {end.rail}, "
             f"step {step * 1e12:.2f} ps, {time.time() - started:.0f} s"]
    lines += [f"* {end.name}: N = {n}: counts {' '.join(str(int(c)) for c in values)}"
              for n, values in counts.items()]
    error = max(div_measure.count_error(values, n) for n, values in counts.items())
    return {"ring_ghz": 1e-9 / period, "count_err": error}, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ends", nargs="+", choices=[end.name for end in ENDS], default=["fast"],
                        help="the ring's ends to count at; the slow end's count takes about 10 minutes at tt")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="the count's largest step in seconds, for the convergence check")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("div")
    chosen = tuple(end for end in ENDS if end.name in args.ends)
    results = side_by_side(lambda end, cancel: count_end(context, end, cancel, args.max_step), chosen)
    ends = {end.name: figures for end, (figures, _) in zip(chosen, results)}
    for _, lines in results:
        print("\n".join(lines))

    if "fast" in ends:
        snalp_sim.print_figure("ring_ghz", ends["fast"]["ring_ghz"])
        snalp_sim.print_figure("count_err_fast", ends["fast"]["count_err"])
    if "slow" in ends:
        snalp_sim.print_figure("ring_slow_ghz", ends["slow"]["ring_ghz"])
        snalp_sim.print_figure("count_err_slow", ends["slow"]["count_err"])
    snalp_sim.print_figure("count_err", worst({name: figures["count_err"] for name, figures in ends.items()},
                                              args.ends))
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
