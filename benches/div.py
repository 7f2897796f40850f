#!/usr/bin/env python3
"""Divider count over N = 16 to 24, driven by the ring in its fastest band with vctrl at 0 V."""

import sys
import time

import numpy as np

import div_measure
import measure
import snalp_sim

N_VALUES = list(range(16, 25))
BAND = 7
FRAMES_PER_N = 3.4             # a frame straddling the code change, then two counted frames
START_NS = 2.0                 # ring start-up before the first count
CODE_EDGE_PS = 20
TIE_OHMS = 10e3
STEPS_PER_CYCLE = 50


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


def deck(context, changes, stop, outfile, step=1e-12):
    vdd = context["vdd"]
    bands = "\n".join(f"rband{k} {'hi' if (BAND >> k) & 1 else 'lo'} band{k} {TIE_OHMS:g}" for k in range(3))
    return f"""* divider count over N = 16 to 24 at the ring's fastest
{context['header']}
{context['cells']}
.include "{snalp_sim.ROOT / 'netlists' / 'div.sp'}"

{snalp_sim.ramped_supplies(vdd)}{bands}
rvctrl vctrl 0 1k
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


def ring_period(context, folder):
    """The ring's period at its fastest, from a short run."""
    changes = [0.0]
    stop = (START_NS + 1.0) * 1e-9
    snalp_sim.run_deck(deck(context, changes, stop, "ring.txt"), folder, "ring")
    wave = snalp_sim.read_wrdata(folder / "ring.txt", ["time", "v(osc)"])
    edges = measure.edge_times(wave["time"], wave["v(osc)"], context["vdd"] / 2)
    edges = edges[edges > START_NS * 1e-9 / 2]
    if edges.size < 10:
        raise snalp_sim.SimulationError(f"the ring gave {edges.size} edges")
    return float(np.median(np.diff(edges)))


def main():
    started = time.time()
    context = snalp_sim.bench_context("div")
    folder = context["dir"] / "div"
    vdd = context["vdd"]

    period = ring_period(context, folder)
    print(f"* ring at its fastest: {1e-9 / period:.3f} GHz")

    changes = [0.0]
    instant = START_NS * 1e-9
    for n in N_VALUES[:-1]:
        instant += FRAMES_PER_N * n * period
        changes.append(instant)
    stop = instant + FRAMES_PER_N * N_VALUES[-1] * period
    step = min(1e-12, period / STEPS_PER_CYCLE)
    snalp_sim.run_deck(deck(context, changes, stop, "count.txt", step), folder, "count")
    wave = snalp_sim.read_wrdata(folder / "count.txt", ["time", "v(osc)", "v(fb)"])
    t = wave["time"]
    osc = measure.edge_times(t, wave["v(osc)"], vdd / 2)
    fb = measure.edge_times(t, wave["v(fb)"], vdd / 2)

    worst = 0
    bounds = [START_NS * 1e-9 / 2] + changes[1:] + [stop]
    for n, start, end in zip(N_VALUES, bounds[:-1], bounds[1:]):
        edges = fb[(fb > start) & (fb <= end)]
        if n == N_VALUES[0]:
            edges = edges[edges > START_NS * 1e-9]
        # the frame that straddles the code change ends at the first edge, and is not counted
        counts = div_measure.counts_between(osc, edges)
        if counts.size < 2:
            raise snalp_sim.SimulationError(f"N = {n}: {counts.size} whole frames counted")
        error = div_measure.count_error(counts, n)
        print(f"* N = {n}: counts {' '.join(str(int(c)) for c in counts)}")
        worst = max(worst, error)

    snalp_sim.print_figure("ring_ghz", 1e-9 / period)
    snalp_sim.print_figure("count_err", worst)
    snalp_sim.print_figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
