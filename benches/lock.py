#!/usr/bin/env python3
"""Lock bench at one corner: sign runs on the whole transistor loop, then the settling run, from its own presets."""

import argparse
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

import loop  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import osc_measure  # noqa: E402
import snalp_sim  # noqa: E402

DECK = Path(__file__).resolve().parent / "lock.sp"
PERIOD = loop.REF_PERIOD
N = 20
P_CODE, S_CODE = 1, 0
TARGET_GHZ = N / PERIOD / 1e9
BANDS = 8
WINDOW_CENTRE = 0.35

START_NS = 1.5              # ring start after the operating point, before the first feedback edge used
PUMP_DELAY = 1e-9           # pump enabled this long after the edge that clears the detector
EDGE = 20e-12
MAX_STEP = 3e-12            # 4 ps lost a sign cycle at ff_cold (design notes, whole-deck run time)
RETRY_STEP = 3e-12
FIRST_COUNT_TOLERANCE = 0.02  # the preset is within 0.1%, so more means a miscount after the start
BEHAVIOURAL_STEP = 5e-12
FIT_SPAN = 0.1

SIGN_MOVE_PS = 100.0
SIGN_CYCLES = 10
SIGN_MARGIN_PS = 5.0
CHECK_CYCLES = 2           # a sign run is judged after this many moved cycles, and ends there if wrong
# The checkpoint has no settled error yet and judges about the error before the move, so it takes
# the static phase error's 25 ps on top of the margin: a cycle it judges is then judged about any
# settled error that the loop may hold.
CHECK_MARGIN_PS = SIGN_MARGIN_PS + 25.0
START_MOVE_PS = 110.0       # the settling run's reference is moved this much later: fb then leads
SETTLE_CYCLES = 64          # the loop with the fitted ring at tt drifts 0.2 ps by then
HOLD_CYCLES = 8
DRIFT_LIMIT_PS = 5.0
WORKERS = 3
COLUMNS = ["time", "v(ref_clk)", "v(fb)", "v(xpll.vco)", "v(xpll.vctrl)", "v(xpll.xlpf.nz)",
           "v(xpll.up)", "v(xpll.dn)", "i(vsup)"]


class BenchFailure(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def corner_spreads(corner):
    params = snalp_sim.corners()[corner].get("params", {})
    return float(params.get("res_scale", 1.0)), float(params.get("cap_scale", 1.0))


# presets

def pick_band(curves, target_ghz=TARGET_GHZ, centre=WINDOW_CENTRE):
    """The swept band whose target point lies nearest centre, and the bands still worth sweeping.

    Frequency rises with the band and falls with vctrl, so a band's target point moves up in vctrl with
    the band. A best point below centre leaves the next band up to try, one above it the next band down,
    and bands that miss the target point the way to go.
    """
    best = None
    wanted = set()
    for band, (grid, freq) in sorted(curves.items()):
        try:
            point, gain = osc_measure.gain_at_frequency(grid, freq, target_ghz)
        except measure.MeasureError:
            wanted.add(band + 1 if np.max(freq) < target_ghz else band - 1)
            continue
        if best is None or abs(point - centre) < abs(best[1] - centre):
            best = (band, point, gain * 1e9)
    if best is not None:
        wanted = {best[0] + 1 if best[1] < centre else best[0] - 1}
    return best, {band for band in wanted if 0 <= band < BANDS and band not in curves}


def tune(context, workers=WORKERS, first=(3, 4, 5)):
    """Sweep bands over the window at the corner until the 5.0 GHz point nearest mid-window is found.

    Returns the band, its vctrl and local gain there, and the band's curve (V, GHz).
    """
    def sweep(band):
        local = dict(context, dir=context["dir"] / "tune" / f"band{band}")
        return band, osc.sweep_band(local, band)

    curves = {}
    pending = set(first)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while pending:
            curves.update(pool.map(sweep, sorted(pending)))
            best, pending = pick_band(curves)
    with open(context["dir"] / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for band, (grid, freq) in sorted(curves.items()):
            handle.writelines(f"{band},{v:.4f},{f:.6f}\n" for v, f in zip(grid, freq))
    if best is None:
        raise BenchFailure(f"no band reaches {TARGET_GHZ:.2f} GHz inside the control window")
    band, vctrl, kvco = best
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "curve": curves[band]}


SEARCH_LEVELS = (0.30, 0.40)    # vctrl of the band scan, V
SEARCH_STEP = 1.0e-9            # each level held this long
SEARCH_SETTLE = 0.3e-9          # and read after this
SEARCH_START = 1.5e-9           # supply ramp and bias start-up of the ring deck
SEARCH_REACH = FIT_SPAN + 0.025  # the chosen band's ramp, either side of its predicted point

SEARCH_DECK = """* band search: ring, bias and the ring's loads, with the band and vctrl stepped
{header}{cells}
vdd vdd 0 pwl(0 0 100p {vdd})
vc vctrl 0 pwl({vctrl})
vb0 band0 0 pwl({band0})
vb1 band1 0 pwl({band1})
vb2 band2 0 pwl({band2})
xbias ibias_vco ibias_amp iunit vdd 0 bias
xvco vctrl band0 band1 band2 ibias_vco out vdd 0 vco
{loads}
* the pump's diodes on the bias outputs
Namp ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=2
Nunit iunit iunit 0 0 nmos_rvt l=40n nfin=2
Cw_band0 band0 0 {{cwire}}
Cw_band1 band1 0 {{cwire}}
Cw_band2 band2 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_ibias ibias_vco 0 {{cwire}}
.option method=trap
.tran 1p {stop:.6e} 0 {max_step:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata search.txt v(out) v(vctrl)
.endc
.end
"""


def staircase(levels, step=SEARCH_STEP, start=SEARCH_START, edge=EDGE):
    """PWL points holding each level for step from start on; the first level is held from 0."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], 1):
        at = start + k * step
        points += [(at - edge, levels[k - 1]), (at, level)]
    return " ".join(f"{instant:.6e} {value:.6g}" for instant, value in points)


def search_run(context, name, steps, max_step=RETRY_STEP):
    """One ring transient through (band, vctrl) steps; returns each step's frequency in GHz.

    A step with fewer than three ring edges in its window reads nan, which no band choice takes.
    """
    folder = context["dir"] / "search" / name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = context["vdd"]
    bands = [band for band, _ in steps]
    stop = SEARCH_START + len(steps) * SEARCH_STEP
    deck = SEARCH_DECK.format(
        header=context["header"], cells=context["cells"], vdd=vdd, loads=osc.loads(), stop=stop,
        max_step=max_step, vctrl=staircase([level for _, level in steps]),
        **{f"band{k}": staircase([vdd * ((band >> k) & 1) for band in bands]) for k in range(3)})
    snalp_sim.run_deck(deck, folder, "search")
    wave = snalp_sim.read_wrdata(folder / "search.txt", ["time", "v(out)", "v(vctrl)"])
    freq = []
    for k in range(len(steps)):
        begin = SEARCH_START + k * SEARCH_STEP
        try:
            freq.append(osc_measure.mean_frequency(wave["time"], wave["v(out)"], vdd / 2,
                                                   begin + SEARCH_SETTLE, begin + SEARCH_STEP) / 1e9)
        except measure.MeasureError:
            freq.append(np.nan)
    return np.array(freq)


def predicted_points(scan, target_ghz=TARGET_GHZ, levels=SEARCH_LEVELS):
    """Each band's target point from the chord between the scan's two levels, or None where it has none."""
    points = {}
    for band, (low, high) in scan.items():
        slope = (high - low) / (levels[1] - levels[0])
        if not (np.isfinite(low) and np.isfinite(high)) or slope >= 0:
            points[band] = None
            continue
        points[band] = levels[0] + (target_ghz - low) / slope
    return points


def choose_band(points, centre=WINDOW_CENTRE, window=(0.20, 0.50)):
    """The band whose predicted point lies inside the window and nearest its centre."""
    inside = [(abs(point - centre), band) for band, point in points.items()
              if point is not None and window[0] <= point <= window[1]]
    if not inside:
        raise BenchFailure(f"no band is predicted to reach {TARGET_GHZ:.2f} GHz inside the control window")
    return min(inside)[1]


def band_ramp(context, band, guess, reach=SEARCH_REACH):
    """The band's curve (V, GHz) on the window's grid within reach of guess, from one slow vctrl ramp.

    A ramp, as in the oscillator bench, rather than steps: after a step the bank's floating capacitors
    take many cycles to settle, which left 0.1% of noise on each level.
    """
    low, high = guess - reach, guess + reach
    stop = osc.SETTLE + (high - low) / osc.RAMP_RATE
    source = f"vc vctrl 0 pwl(0 0 1n {low:.6f} {osc.SETTLE:.4e} {low:.6f} {stop:.4e} {high:.6f})"
    folder = context["dir"] / "search" / "band"
    osc.run_with_retry(lambda step: osc.deck(context["header"], context["cells"], context["vdd"], band, source,
                                             stop, step), folder, f"osc_band{band}")
    wave = snalp_sim.read_wrdata(folder / f"band{band}.txt", ["time", "v(out)", "v(vctrl)"])
    keep = wave["time"] >= osc.SETTLE
    mid, freq = osc_measure.period_frequencies(wave["time"][keep], wave["v(out)"][keep], context["vdd"] / 2)
    vctrl = np.interp(mid, wave["time"], wave["v(vctrl)"])
    first = np.ceil((low + osc.GRID_STEP - osc.WINDOW[0]) / osc.GRID_STEP)
    last = np.floor((high - osc.GRID_STEP - osc.WINDOW[0]) / osc.GRID_STEP)
    grid = np.round(osc.WINDOW[0] + np.arange(first, last + 1) * osc.GRID_STEP, 6)
    return grid, osc_measure.resample(vctrl, freq, grid, 1.5 * osc.GRID_STEP) / 1e9


def search(context):
    """Band, vctrl and local gain for the target with the pump parked, and the band's curve (V, GHz).

    A scan of every band at two levels predicts each band's point, and the band nearest mid-window is
    then swept across FIT_SPAN either side of its prediction, which places the point and fits the ring.
    """
    steps = [(band, level) for band in range(BANDS) for level in SEARCH_LEVELS]
    freq = search_run(context, "scan", steps)
    scan = {band: (freq[2 * band], freq[2 * band + 1]) for band in range(BANDS)}
    points = predicted_points(scan)
    band = choose_band(points)
    guess = points[band]

    grid, freq = band_ramp(context, band, guess)
    try:
        vctrl, kvco = osc_measure.gain_at_frequency(grid, freq, TARGET_GHZ)
    except measure.MeasureError as exc:
        raise BenchFailure(f"band {band} around {guess:.3f} V: {exc}") from exc
    kvco *= 1e9
    with open(context["dir"] / "search.csv", "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for scanned, (low, high) in scan.items():
            handle.write(f"{scanned},{SEARCH_LEVELS[0]:.4f},{low:.6f}\n{scanned},{SEARCH_LEVELS[1]:.4f},{high:.6f}\n")
        handle.writelines(f"{band},{v:.4f},{f:.6f}\n" for v, f in zip(grid, freq))
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "curve": (grid, freq), "guess": guess}


def pump_code(kvco, vdd):
    return int(loop.code_for_gain(kvco, N, vdd))


def ring_fit(curve, centre, span=FIT_SPAN, degree=3):
    """Polynomial in (vctrl - centre), in Hz, through the band's points within span of centre."""
    grid, freq = (np.asarray(values, dtype=float) for values in curve)
    near = np.abs(grid - centre) <= span + 1e-9
    if np.count_nonzero(near) < degree + 2:
        raise BenchFailure(f"only {np.count_nonzero(near)} tuning points within {span} V of {centre:.3f} V")
    coefficients = np.polyfit(grid[near] - centre, freq[near] * 1e9, degree)
    worst = np.max(np.abs(np.polyval(coefficients, grid[near] - centre) / (freq[near] * 1e9) - 1))
    return coefficients, float(worst)


def horner(coefficients, variable):
    """A polynomial (highest power first) as nested products. ngspice's pow() takes |x| for x < 0,
    which would fold the curve about its centre."""
    text = f"({coefficients[0]:.9g})"
    for c in coefficients[1:]:
        text = f"({c:.9g}+{variable}*{text})"
    return text


def divider_expression(n, high_cycles=None):
    """fb's source: a rising edge as the phase passes each multiple of n, high for half of n ring cycles
    or for high_cycles of them."""
    if high_cycles is None:
        return f"v(vdd)/2*(1+tanh(60*sin(2*pi*v(vco)/{n})))"
    if not 0 < high_cycles < n:
        raise BenchFailure(f"fb high for {high_cycles} of {n} ring cycles")
    half = np.pi * high_cycles / n
    # the gain keeps the edges as steep as the 50% form's
    return (f"v(vdd)/2*(1+tanh({60 / np.sin(half):.9g}*(cos(2*pi*v(vco)/{n}-{half:.9g})"
            f"-{np.cos(half):.9g})))")


def behavioural_top(coefficients, centre, span=FIT_SPAN, n=N, high_cycles=None):
    """The top with the ring and dividers behavioural and every other block on transistors.

    The ring is a phase integrator in cycles, driven by the fitted frequency, and the divider gives a
    rising fb edge as the phase passes each multiple of n. A fixed divider delay would only shift fb,
    which the runs place the reference against, so none is added.
    """
    frequency = horner(coefficients, f"(min(max(v(vctrl),{centre - span:.6f}),{centre + span:.6f})-{centre:.6f})")
    return f"""* SNALP top with a behavioural ring and dividers, for the settling run of the two-run form
.subckt snalp_analog ref_clk fb above band0 band1 band2 icp0 icp1 icp2 p0 p1 s0 s1
+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd vss
xbias ibias_vco ibias_amp iunit vdd vss bias
xpfd ref_clk fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd vss cp
xlpf vctrl vss lpf
xvcal vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd vss vcal
xvcmp vctrl vtap ref_clk above vdd vss vcmp

* ring: vco holds its phase in cycles
Cph vco vss 1
Bph vss vco i={frequency}

* divider, through an output resistance
Bdiv fbsrc vss v={divider_expression(n, high_cycles)}
Rdiv fbsrc fb 1k
Cw_fb fb vss {{cwire}}

* output path idle
Rout clk_out vss 10k
.ends
"""


# decks

def run_params(preset, vdd, tpre, tref, tpump, tstop, max_step=MAX_STEP):
    band = bits(preset["band"], 3)
    code = bits(preset["code"], 3)
    p_bits, s_bits = bits(P_CODE, 2), bits(S_CODE, 2)
    values = {
        "supply": vdd, "edge": EDGE, "period": PERIOD,
        "band0": band[0], "band1": band[1], "band2": band[2],
        "icp0": code[0], "icp1": code[1], "icp2": code[2],
        "p0": p_bits[0], "p1": p_bits[1], "s0": s_bits[0], "s1": s_bits[1],
        "vctrl0": preset["vctrl"], "tpre": tpre, "tref": tref, "tpump": tpump,
        "tstop": tstop, "tmax": max_step,
    }
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


# start

PARKED_BLOCKS = ("xbias", "xcp", "xlpf", "xvcal", "xvcmp", "xvco")
RING_NODE = "xpll.xvco.n1"  # held at VDD through the operating point, then released to start the ring

OP_DECK = """* SNALP analog blocks with the pump parked: operating point
.include corner.sp
.include cells.sp
.include run.sp
vsup vdd 0 {supply}
* comparator clock held high: with it low the latch has two stable states and gmin stepping fails
vclk ref_clk 0 {supply}
vband0 band0 0 {band0*supply}
vband1 band1 0 {band1*supply}
vband2 band2 0 {band2*supply}
vicp0 icp0 0 {icp0*supply}
vicp1 icp1 0 {icp1*supply}
vicp2 icp2 0 {icp2*supply}
vamp amp_en 0 {supply}
vpump pump_en 0 0
vcal_en cal_en 0 0
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
Cw_above above 0 {cwire}
xpll ref_clk fb above band0 band1 band2 icp0 icp1 icp2 p0 p1 s0 s1
+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd 0 snalp_parked
* The runs' own shunts. Without them every stepping method failed at ff_cold with the swapped-pump
* fault, whose parked pump is the same circuit in DC, so the solve hung on the matrix's order.
.option rshunt=1e10
.control
op
print all
.endc
.end
"""


def parked_top(source=None):
    """snalp_analog with its TSPC blocks left out, the detector's outputs idle and vctrl held."""
    text = Path(source or snalp_sim.ROOT / "netlists" / "snalp_analog.sp").read_text()
    lines = text.replace("\n+", " ").splitlines()
    header = next((line for line in lines if line.lower().startswith(".subckt snalp_analog")), None)
    if header is None:
        raise BenchFailure("snalp_analog.sp holds no .subckt snalp_analog line")
    body = [line for line in lines if line.split() and line.split()[0].lower() in PARKED_BLOCKS]
    missing = set(PARKED_BLOCKS) - {line.split()[0].lower() for line in body}
    if missing:
        raise BenchFailure(f"snalp_analog.sp has no instance {', '.join(sorted(missing))}")
    return "\n".join([
        "* SNALP analog blocks with the pump parked, for the whole deck's start",
        header.replace("snalp_analog", "snalp_parked", 1),
        *body,
        "vup up vss 0", "vupb upb vdd 0", "vdn dn vss 0", "vdnb dnb vdd 0",
        "vhold vctrl vss {vctrl0}",
        ".ends",
        "",
    ])


def parse_print_all(text, prefix="xpll."):
    """Node voltages under prefix from an ngspice 'print all'; device-internal nodes are left out."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).lower().startswith(prefix):
            values[match.group(1).lower()] = float(match.group(2))
    return values


def start_conditions(nodes, solved, vctrl0, vdd, behavioural=False):
    """.ic lines that pin every node of the top through the whole deck's operating point.

    The analog blocks take their solved values and the filter its preset. The TSPC stages have no
    DC operating point that ngspice finds, so their nodes start at 0 V and settle within the first
    ring cycles. The transistor ring would otherwise sit at its metastable point, so one of its
    stages starts at VDD; the behavioural ring's phase starts from 0.
    """
    for name in ("xpll.iunit", "xpll.ibias_amp", "xpll.vctrl"):
        if name not in solved:
            raise BenchFailure(f"the operating point has no {name}")
    values = {name: solved.get(name, 0.0) for name in nodes}
    values["xpll.vctrl"] = values["xpll.xlpf.nz"] = vctrl0
    kick = "xpll.vco" if behavioural else RING_NODE
    if kick not in values:
        raise BenchFailure(f"the whole deck has no node {kick}")
    values[kick] = 0.0 if behavioural else vdd
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in sorted(values.items()))


def deck_nodes(context, preset, name, top=None):
    """Every node under the top instance, listed by a 1 ps run of the whole deck."""
    deck = DECK.read_text()
    lines = [line for line in deck.splitlines() if line.startswith((".tran", ".save"))]
    control = deck[deck.index(".control"):deck.index(".endc")]
    deck = deck.replace(control, ".control\nrun\ndisplay\n")
    for line in lines:
        deck = deck.replace(line, ".tran 1p 1p 0 1p uic" if line.startswith(".tran") else "")
    params = run_params(preset, context["vdd"], 1.0, 1.0, 1.0, 1e-12)
    _, log = run_lock(context, name, params, top, ic="", deck=deck)
    nodes = sorted({match.lower() for match in re.findall(r"^\s*(xpll\.[\w.]+)\s*:\s*voltage", log, re.M | re.I)})
    if not nodes:
        raise BenchFailure(f"{name}: the listing run printed no node of the top")
    return nodes


def start_for(context, preset, top=None, name="start"):
    """The .ic lines for runs of the whole deck (or the behavioural top) at this preset."""
    folder = context["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(context["header"])
    (folder / "top.sp").write_text(parked_top())
    (folder / "cells.sp").write_text(context["cells"] + '.include "top.sp"\n')
    (folder / "run.sp").write_text(run_params(preset, context["vdd"], 1.0, 1.0, 1.0, 1e-9))
    solved = parse_print_all(snalp_sim.run_deck(OP_DECK, folder, "op", timeout=600, stepped_op=True))
    nodes = deck_nodes(context, preset, f"{name}_nodes", top)
    ic = start_conditions(nodes, solved, preset["vctrl"], context["vdd"], top is not None)
    (folder / "ic.sp").write_text(ic)
    return ic


def run_lock(context, name, params, top=None, check_at=None, checkpoint=None, cancel=None, ic=None, deck=None):
    """One run of lock.sp in its own folder; returns the folder and the log.

    top replaces the transistor top (snalp_analog.sp) by the given netlist text. With check_at, the run
    stops there, writes its waveforms so far and asks checkpoint whether to go on.
    """
    folder = context["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(context["header"])
    cells = context["cells"] + f'.include "{snalp_sim.ROOT / "netlists" / "div.sp"}"\n'
    if top is None:
        cells += f'.include "{snalp_sim.ROOT / "netlists" / "snalp_analog.sp"}"\n'
    else:
        (folder / "top.sp").write_text(top)
        cells += '.include "top.sp"\n'
    (folder / "cells.sp").write_text(cells)
    (folder / "run.sp").write_text(params)
    if ic is None:
        raise BenchFailure(f"{name}: no start conditions")
    (folder / "ic.sp").write_text(ic)
    deck = deck or DECK.read_text()
    if check_at is not None:
        deck = checkpoint_deck(deck, check_at)
    log = snalp_sim.run_deck(deck, folder, "lock", checkpoint=checkpoint, cancel=cancel, stepped_op=True)
    # ngspice only warns of an .ic on a missing node, and the ring would then start from its metastable point
    if "non-existent node" in log.lower():
        raise snalp_sim.SimulationError(f"{name}: an initial condition names a node that the deck lacks")
    return folder, log


def checkpoint_deck(text, at):
    """lock.sp with a breakpoint at time at, where the waveforms so far are written before going on."""
    write = next((line for line in text.splitlines() if line.startswith("wrdata lock.txt")), None)
    if write is None or "\nrun\n" not in text:
        raise snalp_sim.SimulationError("lock.sp has no run and wrdata lock.txt lines to place a checkpoint around")
    # delete clears the breakpoint, which would stop every later step
    stop = f"stop when time > {at:.6e}\nrun\nset wr_singlescale\nset wr_vecnames\n{write}\nshell touch checkpoint.done\ndelete all\nresume\n"
    return text.replace("\nrun\n", "\n" + stop, 1)


def waveforms(folder):
    return snalp_sim.read_wrdata(folder / "lock.txt", COLUMNS)


def beyond(tstop):
    return tstop + 10 * PERIOD


def first_pass(context, preset, ic, max_step=MAX_STEP, options="", name="phase", top=None, cancel=None):
    """Pump parked and no reference: the first two feedback edges after the start-up."""
    stop = START_NS * 1e-9 + 2.25 * PERIOD
    params = run_params(preset, context["vdd"], beyond(stop), beyond(stop), beyond(stop), stop, max_step)
    folder, _ = run_lock(context, name, params + options, top, cancel=cancel, ic=ic)
    wave = waveforms(folder)
    return first_edges(measure.edge_times(wave["time"], wave["v(fb)"], context["vdd"] / 2))


def first_edges(fb, start=START_NS * 1e-9):
    """The first two feedback edges after start, which must be about a reference period apart."""
    fb = np.asarray(fb, dtype=float)
    fb = fb[fb > start]
    if fb.size < 2:
        raise BenchFailure(f"the divider gave {fb.size} feedback edges after {start * 1e9:.1f} ns, where two "
                           "were expected")
    if abs(fb[1] - fb[0] - PERIOD) > FIRST_COUNT_TOLERANCE * PERIOD:
        raise BenchFailure(f"the first count after the start took {(fb[1] - fb[0]) * 1e9:.3f} ns, not about "
                           f"{PERIOD * 1e9:.1f} ns")
    return float(fb[0]), float(fb[1])


def moved_run(context, preset, ic, name, fb_edges, move, cycles, max_step=MAX_STEP, options="", top=None,
              checkpoint=None, cancel=None):
    """Reference on the first feedback edge, pump enabled, then from the next edge on moved by move.

    The pump stays parked through the first reference edge, which clears the detector's stale state,
    so the first moved edge meets an idle detector. Until then the run is the first pass's. With
    checkpoint, the run is judged after CHECK_CYCLES moved cycles.
    """
    tpre = fb_edges[0]
    tref = fb_edges[1] + move
    tstop = tref + (cycles - 0.5) * PERIOD + 50e-12
    check_at = None if checkpoint is None else tref + (CHECK_CYCLES + 0.5) * PERIOD + 100e-12
    params = run_params(preset, context["vdd"], tpre, tref, tpre + PUMP_DELAY, tstop, max_step)
    folder, log = run_lock(context, name, params + options, top, check_at, checkpoint, cancel, ic)
    return folder, log, tpre, tref


def cycle_errors(wave, vdd, tfirst):
    """Reference edges from tfirst on and their phase errors (fb minus ref)."""
    ref = measure.edge_times(wave["time"], wave["v(ref_clk)"], vdd / 2)
    fb = measure.edge_times(wave["time"], wave["v(fb)"], vdd / 2)
    ref = ref[ref > tfirst - PERIOD / 4]
    if ref.size == 0:
        raise measure.MeasureError(f"no reference edge after {tfirst * 1e9:.3f} ns")
    times, error = measure.pair_edges(ref, fb, PERIOD)
    if times.size != ref.size:
        raise measure.MeasureError(f"{ref.size - times.size} reference edges have no feedback edge within half a period")
    return times, error


# figures

def sign_figures(folder, vdd, tpre, c1, c2, count=True, margin_ps=SIGN_MARGIN_PS):
    """Phase error and net pump charge per reference cycle after the move, and the error before it.

    The cycles are judged about the error before the move, as the checkpoint judges them; the bench
    judges them again about the settled error once it has one. count is False for a run cut short at
    its checkpoint, which holds too few cycles to count.
    """
    wave = waveforms(folder)
    t = wave["time"]
    times, error = cycle_errors(wave, vdd, tpre)
    if times.size < 2:
        raise measure.MeasureError("no reference edge after the move")
    before = error[0]
    times, error = times[1:], error[1:]
    instants = np.concatenate((times - PERIOD / 2, [times[-1] + PERIOD / 2]))
    for pulse in ("v(xpll.up)", "v(xpll.dn)"):
        level = measure.sample(t, wave[pulse], instants)
        if np.any(level > vdd / 2):
            raise measure.MeasureError(f"{pulse} is active at a charge instant")
    charge = measure.net_charge(t, wave["v(xpll.xlpf.nz)"], wave["v(xpll.vctrl)"], c1, c2, instants)
    result = {"times": times, "error": error, "before": before, "charge": charge}
    result = judged_about(result, before, margin_ps)
    if count:
        osc_edges = measure.edge_times(t, wave["v(xpll.vco)"], vdd / 2)
        result["count_err"] = measure.count_error(osc_edges, times, N, HOLD_CYCLES)
    return result


def judged_about(result, reference, margin_ps=SIGN_MARGIN_PS):
    """A sign run's figures with its cycles judged about reference (s), margin_ps apart at least."""
    wrong, judged = measure.sign_check(result["error"], result["charge"], reference, margin_ps * 1e-12)
    return {**result, "wrong": wrong, "judged": judged, "reference": reference, "margin_ps": margin_ps}


def settle_figures(folder, vdd, tref, count=True):
    """Settling figures; count is False where vco holds a behavioural ring's phase, not its output."""
    wave = waveforms(folder)
    t = wave["time"]
    times, error = cycle_errors(wave, vdd, tref)
    if times.size < 2 * HOLD_CYCLES:
        raise measure.MeasureError(f"the settling run holds {times.size} cycles, fewer than {2 * HOLD_CYCLES}")
    settled, hold = measure.settle_hold(error, HOLD_CYCLES)
    result = {
        "times": times,
        "error": error,
        "vctrl": np.interp(times, t, wave["v(xpll.vctrl)"]),
        "start_err_ps": abs(error[0]) * 1e12,
        "settled_err_ps": settled * 1e12,
        "phase_hold_ps": hold * 1e12,
        "drift_ps": measure.settle_drift(error, HOLD_CYCLES) * 1e12,
        "cycles": times.size,
    }
    if count:
        osc_edges = measure.edge_times(t, wave["v(xpll.vco)"], vdd / 2)
        result["count_err"] = measure.count_error(osc_edges, times, N, HOLD_CYCLES)
    return result


def write_errors(path, times, error, extra=None):
    with open(path, "w") as handle:
        handle.write("t_ns,phase_error_ps" + (f",{extra[0]}" if extra else "") + "\n")
        for k, (instant, value) in enumerate(zip(times, error)):
            tail = f",{extra[1][k]:.6g}" if extra else ""
            handle.write(f"{instant * 1e9:.4f},{value * 1e12:.3f}{tail}\n")


def settle(context, preset, tuned, ic, fb_edges, vdd, args, cancel=None):
    """The settling run from START_MOVE_PS; returns its folder, log, figures and a line naming its form."""
    move = START_MOVE_PS * 1e-12
    if args.settle == "transistor":
        folder, log, _, tref = moved_run(context, preset, ic, "settle", fb_edges, move, args.settle_cycles,
                                         cancel=cancel)
        return folder, log, settle_figures(folder, vdd, tref), "* settling run, count included: transistors (settle)"
    coefficients, fit_err = ring_fit(tuned["curve"], preset["vctrl"])
    top = behavioural_top(coefficients, preset["vctrl"])
    snalp_sim.print_figure("ring_fit_err_pct", fit_err * 100)
    rnm_ic = start_for(context, preset, top, "start_rnm")

    # The longer step can collapse on the reference node as the first behavioural fb edge arrives
    # (seen at ff_cold), so a collapsed run is repeated at 3 ps.
    for step in (BEHAVIOURAL_STEP, RETRY_STEP):
        stage = "phase_rnm"
        try:
            rnm_edges = first_pass(context, preset, rnm_ic, step, name=stage, top=top, cancel=cancel)
            stage = "settle_rnm"
            folder, log, _, tref = moved_run(context, preset, rnm_ic, stage, rnm_edges, move, args.settle_cycles,
                                             step, top=top, cancel=cancel)
            break
        except snalp_sim.Cancelled:
            raise
        except snalp_sim.SimulationError:
            failed_log = (context["dir"] / stage / "lock.log").read_text().lower()
            if step == RETRY_STEP or "timestep too small" not in failed_log:
                raise
            print(f"* {stage}: step collapsed at {step * 1e12:.0f} ps, repeated at {RETRY_STEP * 1e12:.0f} ps")
    snalp_sim.print_figure("settle_max_step_ps", step * 1e12)
    return (folder, log, settle_figures(folder, vdd, tref, count=False),
            "* settling run: ring and dividers behavioural, fitted to this corner's parked search, other "
            "blocks transistors (settle_rnm); count: the ten-cycle transistor sign runs")


def presets(context, vdd):
    """Band, vctrl and pump code from the parked search, the search's result, and the start there."""
    tuned = search(context)
    preset = {"band": tuned["band"], "vctrl": tuned["vctrl"], "code": pump_code(tuned["kvco"], vdd)}
    return tuned, preset, start_for(context, preset)


def print_presets(tuned, preset, label=""):
    print(f"* {label}band {preset['band']}, vctrl {preset['vctrl']:.4f} V (scan predicted {tuned['guess']:.4f} V), "
          f"gain {tuned['kvco'] / 1e9:.2f} GHz/V, code {preset['code']}")
    snalp_sim.print_figure("preset_vctrl_v", preset["vctrl"])
    snalp_sim.print_figure("preset_kvco_ghz_per_v", tuned["kvco"] / 1e9)
    snalp_sim.print_figure("preset_code", preset["code"])


def sign_totals(signs):
    """wrong_sign_cycles, judged_cycles and count_err over the sign runs.

    A run is None when another run's wrong sign stopped it, and holds no count_err when its own
    checkpoint cut it. With no wrong sign, both runs must have run their ten cycles and been counted.
    """
    wrong = sum(result["wrong"] for result in signs.values() if result is not None)
    judged = sum(result["judged"] for result in signs.values() if result is not None)
    if wrong:
        return wrong, judged, None
    missing = [name for name, result in signs.items() if result is None or "count_err" not in result]
    if missing or not signs:
        raise BenchFailure(f"no count from {', '.join(missing) or 'any sign run'} with no wrong sign to end it")
    return wrong, judged, max(result["count_err"] for result in signs.values())


def fewest_judged(signs):
    """The smaller of the sign runs' judged counts.

    A run that another run's wrong sign stopped counts as 0, although it may have passed its own
    checkpoint first, because its figures are not kept.
    """
    if not signs:
        raise BenchFailure("no sign run to count judged cycles from")
    return min(0 if result is None else result["judged"] for result in signs.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle", choices=["behavioural", "transistor"], default="behavioural",
                        help="the settling run's ring and dividers; on transistors it takes over 30 minutes")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES, dest="settle_cycles")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("lock", args.corner)
    corner, vdd = context["corner"], context["vdd"]
    res_scale, cap_scale = corner_spreads(corner)
    _, c1, c2 = loop.filter_values(res_scale=res_scale, cap_scale=cap_scale)

    # presets and start from the corner's own ring
    tuned, preset, ic = presets(context, vdd)
    print_presets(tuned, preset, f"{corner}: ")
    snalp_sim.print_figure("preset_cpu_s", snalp_sim.cpu_seconds())

    fb_edges = first_pass(context, preset, ic)
    print(f"* feedback edges at {fb_edges[0] * 1e9:.4f} and {fb_edges[1] * 1e9:.4f} ns")
    snalp_sim.print_figure("preset_freq_err_pct", (N / (fb_edges[1] - fb_edges[0]) / (TARGET_GHZ * 1e9) - 1) * 100)

    # The settling run waits until both sign runs have passed their checkpoint, and a wrong sign there
    # ends every run: the bench then stops with the figures it has.
    cancel = threading.Event()
    passed = {name: threading.Event() for name in ("sign_later", "sign_earlier")}
    early = {}

    def sign_run(name, move):
        def judge(folder):
            partial = sign_figures(folder, vdd, fb_edges[0], c1, c2, count=False, margin_ps=CHECK_MARGIN_PS)
            if partial["wrong"]:
                early[name] = partial
                cancel.set()
                return False
            passed[name].set()
            return True
        folder, _, tpre, _ = moved_run(context, preset, ic, name, fb_edges, move, SIGN_CYCLES,
                                       checkpoint=judge, cancel=cancel)
        if name in early:
            return early[name]
        result = sign_figures(folder, vdd, tpre, c1, c2)
        write_errors(folder / "sign.csv", result["times"], result["error"], ("charge_fc", result["charge"] * 1e15))
        return result

    def settle_run():
        while not all(event.is_set() for event in passed.values()):
            if cancel.wait(snalp_sim.POLL_S):
                raise snalp_sim.Cancelled("settling run: a sign run ended first")
        return settle(context, preset, tuned, ic, fb_edges, vdd, args, cancel)

    def guarded(job, *values):
        # a failed run ends the others too, so that the bench fails without waiting for them
        try:
            return job(*values)
        except snalp_sim.Cancelled:
            return None
        except Exception:
            cancel.set()
            raise

    moves = {"sign_later": SIGN_MOVE_PS * 1e-12, "sign_earlier": -SIGN_MOVE_PS * 1e-12}
    runs_start = time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(3, args.jobs))) as pool:
        sign_jobs = {name: pool.submit(guarded, sign_run, name, move) for name, move in moves.items()}
        settle_job = pool.submit(guarded, settle_run)
        signs = {name: job.result() for name, job in sign_jobs.items()}
        settled = settle_job.result()

    # The sign runs are judged about the settling run's settled error, which holds the pump's static
    # error. When a checkpoint ended the runs there is none, and every run keeps the checkpoint's rule.
    if early:
        signs = {name: None if result is None else judged_about(result, result["before"], CHECK_MARGIN_PS)
                 for name, result in signs.items()}
        print(f"* sign runs ended at a checkpoint: judged about the error before the move, at least "
              f"{CHECK_MARGIN_PS:.0f} ps from it")
    else:
        if settled is None:
            raise BenchFailure("the settling run was cancelled with no wrong sign to end it")
        reference = settled[2]["settled_err_ps"] * 1e-12
        signs = {name: None if result is None else judged_about(result, reference) for name, result in signs.items()}
        print(f"* sign runs judged about the settled error of the settling run, {reference * 1e12:.2f} ps, at "
              f"least {SIGN_MARGIN_PS:.0f} ps from it")
    for name, result in signs.items():
        if result is None:
            print(f"* {name}: stopped before its checkpoint by a wrong sign in another run")
            continue
        count_text = result.get("count_err", "not counted, run ended at its checkpoint")
        print(f"* {name}: error before the move {result['before'] * 1e12:.2f} ps, {result['judged']} of "
              f"{result['error'].size} cycles judged, count error over the last {HOLD_CYCLES} cycles {count_text}")
        for instant, value, charge in zip(result["times"], result["error"], result["charge"]):
            print(f"* {name}: t = {instant * 1e9:7.2f} ns  error {value * 1e12:8.2f} ps  charge {charge * 1e15:8.3f} fC")
    wrong, judged, sign_count = sign_totals(signs)
    print("* sign runs: transistors, sign_later and sign_earlier")
    snalp_sim.print_figure("wrong_sign_cycles", wrong)
    snalp_sim.print_figure("judged_cycles", judged)
    # each run must carry its own share: a large settled error can leave one run almost unjudged
    snalp_sim.print_figure("judged_min_run_cycles", fewest_judged(signs))
    # Stop here, but exit 0: signoff judges lock_sign on the figures of a command that exits 0, while a
    # non-zero exit leaves every row unmeasured, which a fault run takes for a crash.
    if wrong:
        ended = "; the runs were ended at a checkpoint" if early else ""
        print(f"lock: {wrong} of {judged} judged cycles drive the pump the wrong way{ended}", file=sys.stderr)
        snalp_sim.print_run_time(started)
        return

    folder, log, result, form = settled
    if "count_err" not in result:
        result["count_err"] = sign_count
    print(form)
    write_errors(folder / "settle.csv", result["times"], result["error"], ("vctrl", result["vctrl"]))
    for instant, value in list(zip(result["times"], result["error"]))[::4]:
        print(f"* settle: t = {instant * 1e9:7.1f} ns  phase error = {value * 1e12:8.2f} ps")
    for line in log.splitlines():
        if "timepoints" in line.lower() or "iterations" in line.lower():
            print(f"* {line.strip()}")
    for name in ("start_err_ps", "settled_err_ps", "phase_hold_ps", "count_err", "drift_ps", "cycles"):
        snalp_sim.print_figure(name, result[name])
    snalp_sim.print_figure("runs_wall_s", time.time() - runs_start)
    snalp_sim.print_run_time(started)
    if result["drift_ps"] >= DRIFT_LIMIT_PS:
        raise BenchFailure(f"not settled: the mean phase error moved {result['drift_ps']:.2f} ps between the last "
                           f"two groups of {HOLD_CYCLES} cycles (limit {DRIFT_LIMIT_PS} ps)")


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, BenchFailure, OSError, ValueError) as exc:
        print(f"lock: {exc}", file=sys.stderr)
        sys.exit(1)
