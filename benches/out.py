#!/usr/bin/env python3
"""Output /2 count with the ring at its fastest and at its slowest, and select changes either way with the ring at 6.0 GHz."""

import argparse
import sys
import threading
import time

import numpy as np

import div
import div_measure
import measure
import osc_measure
import snalp_sim

TIE_OHMS = 10e3
VCTRL_OHMS = 1e3
STEP = 2e-12

# /2 count at both ends, over a whole number of the ring's own periods. Every /2 cycle repeats the
# same states, so ten of them decide the count.
COUNT_START_NS = 1.0
COUNT_CYCLES = 24
MIN_COUNTED = 10

# band and vctrl search
TARGET_GHZ = 6.0
TOLERANCE = 0.015
WINDOW = (0.20, 0.50)
FIRST_BAND = 5
BAND_RATIO = 1.15               # typical frequency step from one band to the next
STARTUP_NS = 0.6
# three edges on a band's plateau down to 2.4 GHz; the refining plateaus sit near the target
PLATEAU_NS = 1.4
REFINE_PLATEAU_NS = 0.8
PLATEAU_SETTLE_NS = 0.15
REFINE_SPAN = 0.05              # stop once the bracket's ends are this close in frequency
REFINE_CLOSE = 0.003            # or once a measured point is this close to the target
REFINE_RUNS = 3

# select changes
GLITCH_START_NS = 0.5
# 14.25 cycles of the 6.0 GHz ring apart, so each change meets the ring a quarter cycle later
SWITCH_NS = [1.513 + k * 14.25 / TARGET_GHZ for k in range(4)]
GLITCH_STOP_NS = SWITCH_NS[-1] + 14.25 / TARGET_GHZ
# At 6 GHz the handover ends within about 0.95 ns of a change, and the near window must
# also hold the first whole pulse of the new clock, which ends near 1.1 ns.
NEAR_NS = (-0.2, 1.4)
STEADY_GAP_NS = (1.4, 0.25)     # steady windows start and end this far from a change


PRINTING = threading.Lock()


def say(line):
    with PRINTING:
        print(line, flush=True)


def pwl(points):
    return "pwl(" + " ".join(f"{instant:.4f}n {level:.5g}" for instant, level in points) + ")"


def vctrl_drive(vctrl):
    """A PWL source through VCTRL_OHMS for a list of (ns, V) points, or a tie to a rail by name."""
    if isinstance(vctrl, str):
        return f"rvctrl {vctrl} vctrl {VCTRL_OHMS:g}"
    return f"vvctrl vctrlsrc 0 {pwl(vctrl)}\nrvctrl vctrlsrc vctrl {VCTRL_OHMS:g}"


def deck(context, title, band, vctrl, switches, stop_ns, outfile, vectors, step=STEP):
    vdd = context["vdd"]
    bands = "\n".join(f"rband{k} {'hi' if (band >> k) & 1 else 'lo'} band{k} {TIE_OHMS:g}" for k in range(3))
    select = [(0, 0)]
    level = 0
    for instant in switches:
        select.append((instant, level * vdd))
        level ^= 1
        select.append((instant + 0.02, level * vdd))
    return f"""* {title}
{context['header']}
{context['cells']}
.include "{snalp_sim.ROOT / 'netlists' / 'div.sp'}"

* vctrl ramps with the supply: vctrl above a dead supply fails gmin stepping at ff_cold
{snalp_sim.ramped_supplies(vdd)}{bands}
{vctrl_drive(vctrl)}
vsel selsrc 0 {pwl(select)}
rsel selsrc sel {TIE_OHMS:g}

xbias ibias_vco ibias_amp iunit vdd 0 bias
Namp ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=2
Nunit iunit iunit 0 0 nmos_rvt l=40n nfin=2
xvco vctrl band0 band1 band2 ibias_vco osc vdd 0 vco
xdiv2 osc half vdd 0 div2
xmux osc half sel muxout vdd 0 outmux
xbuf muxout clk_out vdd 0 obuf
cload clk_out 0 20f

* the ring's divider load at N = 20
rp0 hi p0 {TIE_OHMS:g}
rp1 lo p1 {TIE_OHMS:g}
rs0 lo s0 {TIE_OHMS:g}
rs1 lo s1 {TIE_OHMS:g}
xdiv osc p0 p1 s0 s1 fb vdd 0 div
rref lo ref {TIE_OHMS:g}
xpfd ref fb up upb dn dnb vdd 0 pfd

.option method=trap
.tran {step / 2:.3e} {stop_ns:.6g}n 0 {step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} {' '.join(vectors)}
.endc
.end
"""


def run(context, name, band, vctrl, switches, stop_ns, vectors, title, folder=None, step=None):
    folder = folder or context["dir"] / "out"
    started = time.time()
    step = step or context.get("step", STEP)
    snalp_sim.run_deck(deck(context, title, band, vctrl, switches, stop_ns, f"{name}.txt", vectors, step),
                       folder, name, cancel=context.get("cancel"))
    say(f"* {name}: {time.time() - started:.0f} s")
    return snalp_sim.read_wrdata(folder / f"{name}.txt", ["time"] + vectors)


def plateau_frequencies(context, band, levels, name, length=PLATEAU_NS):
    """Ring frequency in GHz at each vctrl level, from one transient that steps through them."""
    points = [(0, 0), (0.1, levels[0])]
    for k, level in enumerate(levels):
        begin = STARTUP_NS + k * length
        points += [(begin, level), (begin + length - 0.01, level)]
    stop = STARTUP_NS + len(levels) * length
    wave = run(context, name, band, points, [], stop, ["v(osc)"], f"ring at band {band}, vctrl steps")
    freqs = []
    for k in range(len(levels)):
        begin = STARTUP_NS + k * length
        freqs.append(osc_measure.mean_frequency(wave["time"], wave["v(osc)"], context["vdd"] / 2,
                                                (begin + PLATEAU_SETTLE_NS) * 1e-9,
                                                (begin + length - 0.01) * 1e-9) / 1e9)
    say(f"* band {band}: " + " ".join(f"{v:.4f} V {f:.4f} GHz" for v, f in zip(levels, freqs)))
    return freqs


def find_setting(context):
    """Band that holds the target inside the window, then vctrl by narrowing the bracket around it."""
    levels = [WINDOW[0], sum(WINDOW) / 2, WINDOW[1]]
    slowest, fastest = 0, 7
    band = FIRST_BAND
    runs = 0
    while True:
        freqs = plateau_frequencies(context, band, levels, f"search{runs}")
        runs += 1
        if freqs[-1] > TARGET_GHZ:
            fastest = band - 1
        elif freqs[0] < TARGET_GHZ:
            slowest = band + 1
        else:
            break
        if slowest > fastest:
            raise measure.MeasureError(f"no band holds {TARGET_GHZ} GHz inside vctrl {WINDOW[0]} to {WINDOW[1]} V")
        # jump by the bands that should bring the target to mid-window
        jump = round(np.log(TARGET_GHZ / freqs[1]) / np.log(BAND_RATIO))
        band = int(np.clip(band + jump, slowest, fastest))

    curve = dict(zip(levels, freqs))
    for _ in range(REFINE_RUNS):
        vctrl = np.array(sorted(curve))
        freq = np.array([curve[v] for v in vctrl])
        if np.any(np.diff(freq) >= 0):
            raise measure.MeasureError(f"band {band}: frequency does not fall as vctrl rises")
        point = osc_measure.crossing(vctrl, freq, TARGET_GHZ)
        upper = np.searchsorted(vctrl, point)
        low, high = vctrl[max(upper - 1, 0)], vctrl[min(upper, vctrl.size - 1)]
        closest = min(abs(f / TARGET_GHZ - 1) for f in curve.values())
        if abs(curve[low] - curve[high]) <= REFINE_SPAN * TARGET_GHZ or closest <= REFINE_CLOSE:
            return band, point
        # a small step either side of the estimate, so the next bracket holds it
        half = max(min((high - low) / 12, point - low, high - point), 0.003)
        levels = [point - half, point + half]
        freqs = plateau_frequencies(context, band, levels, f"search{runs}", REFINE_PLATEAU_NS)
        runs += 1
        curve.update(zip(levels, freqs))
    raise measure.MeasureError(f"band {band}: vctrl for {TARGET_GHZ} GHz not found in {REFINE_RUNS} steps")


def count_stop_ns(period):
    """End of the count run: COUNT_CYCLES of the ring's periods after start-up."""
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasureError(f"ring period {period!r} is not positive")
    return COUNT_START_NS + COUNT_CYCLES * period * 1e9


def count_figures(context, end):
    """The ring's period at this end, then the /2 count over COUNT_CYCLES of it."""
    folder = context["dir"] / "out" / end.name
    vdd = context["vdd"]
    title = f"output /2 with the ring at its {end.name}est"
    wave = run(context, f"ring_{end.name}", end.band, end.rail, [], COUNT_START_NS + end.ring_ns, ["v(osc)"],
               title, folder)
    period = div.ring_period(measure.edge_times(wave["time"], wave["v(osc)"], vdd / 2), COUNT_START_NS * 1e-9 / 2)

    stop_ns = count_stop_ns(period)
    step = min(context.get("step", STEP), period / div.STEPS_PER_CYCLE)
    wave = run(context, f"count_{end.name}", end.band, end.rail, [], stop_ns, ["v(osc)", "v(half)"], title, folder,
               step)
    t = wave["time"]
    counts = div_measure.divided_counts(t, wave["v(osc)"], wave["v(half)"], vdd / 2, settle=COUNT_START_NS * 1e-9)
    if counts.size < MIN_COUNTED:
        raise measure.MeasureError(f"{end.name}: only {counts.size} /2 cycles counted")
    ring = osc_measure.mean_frequency(t, wave["v(osc)"], vdd / 2, COUNT_START_NS * 1e-9, stop_ns * 1e-9)
    return {"ring_ghz": ring / 1e9, "div2_err": div_measure.count_error(counts, 2)}


def glitch_figures(context, band, vctrl):
    vdd = context["vdd"]
    wave = run(context, "glitch", band, [(0, 0), (0.1, vctrl), (GLITCH_STOP_NS, vctrl)], SWITCH_NS, GLITCH_STOP_NS,
               ["v(osc)", "v(clk_out)"], f"select changes, ring at band {band}, vctrl {vctrl:.4f} V")
    t = wave["time"]
    ring = osc_measure.mean_frequency(t, wave["v(osc)"], vdd / 2, GLITCH_START_NS * 1e-9,
                                      GLITCH_STOP_NS * 1e-9) / 1e9
    if abs(ring / TARGET_GHZ - 1) > TOLERANCE:
        raise measure.MeasureError(f"ring ran at {ring:.4f} GHz in the select run, not {TARGET_GHZ} GHz")

    near = [div_measure.shortest_pulse(t, wave["v(clk_out)"], vdd / 2, (s + NEAR_NS[0]) * 1e-9,
                                       (s + NEAR_NS[1]) * 1e-9) for s in SWITCH_NS]
    bounds = [GLITCH_START_NS - STEADY_GAP_NS[0]] + SWITCH_NS + [GLITCH_STOP_NS]
    steady = [div_measure.shortest_pulse(t, wave["v(clk_out)"], vdd / 2, (a + STEADY_GAP_NS[0]) * 1e-9,
                                         (b - STEADY_GAP_NS[1]) * 1e-9) for a, b in zip(bounds[:-1], bounds[1:])]
    say(f"* pulses near changes (ps): {' '.join(f'{x * 1e12:.1f}' for x in near)}")
    say(f"* steady pulses (ps): {' '.join(f'{x * 1e12:.1f}' for x in steady)}")

    # A mux that never switches would pass at 100%, so the /2 must show in every other window.
    if min(steady[1::2]) < 1.5 * max(steady[0::2]):
        raise measure.MeasureError("the select changes did not reach the output")
    return {"glitch_ring_ghz": ring, "glitch_ratio_pct": div_measure.glitch_ratio_pct(near, steady)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step", type=float, default=STEP,
                        help="every run's largest step in seconds, for the convergence check")
    args = parser.parse_args()
    started = time.time()
    context = {**snalp_sim.bench_context("out"), "step": args.max_step}

    # The fast end's thread goes on to the select runs once its count is done, so the bench
    # never has more than two ngspice runs at once.
    def task(end, cancel):
        own = {**context, "cancel": cancel}
        figures = count_figures(own, end)
        if end is div.FAST:
            band, vctrl = find_setting(own)
            say(f"* {TARGET_GHZ} GHz at band {band}, vctrl {vctrl:.4f} V")
            figures.update(glitch_figures(own, band, vctrl))
            figures.update({"glitch_band": band, "glitch_vctrl_v": vctrl})
        return figures

    fast, slow = div.side_by_side(task, div.ENDS)
    figures = {
        "ring_ghz": fast["ring_ghz"],
        "ring_slow_ghz": slow["ring_ghz"],
        "div2_err_fast": fast["div2_err"],
        "div2_err_slow": slow["div2_err"],
        "div2_err": div.worst({"fast": fast["div2_err"], "slow": slow["div2_err"]}),
    }
    figures.update({name: fast[name] for name in ("glitch_ring_ghz", "glitch_ratio_pct", "glitch_band",
                                                   "glitch_vctrl_v")})
    for name, value in figures.items():
        snalp_sim.print_figure(name, value)
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError) as error:
        print(f"out: {error}", file=sys.stderr)
        sys.exit(1)
