"""Block measurements at one corner for the model's fit file, from the fit_*.sp decks."""

import os
import re
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import plateau
import snalp_sim
from measure import MeasureError, edge_times

ROOT = snalp_sim.ROOT
DECKS = ROOT / "benches"

BANDS = 8
CODES = 8
TAPS = 13
WINDOW = (0.20, 0.50)
GRID_STEP = 0.0125
OUTSIDE_LOW = (0.0, 0.05, 0.10, 0.15)
OUTSIDE_HIGH = (0.55, 0.60, 0.65)
PLATEAU_STEP = 0.05
# outside the window only the slews pass, so fewer plateaus serve there
PLATEAUS_LOW = (0.0, 0.10)
PLATEAUS_HIGH = (0.60,)

TUNING_START = 0.5e-9
# band 7 at its slowest corner; lower bands are sized from the band above
FIRST_BAND_GHZ = 4.0
# the far supply and temperature move a band's frequency by up to about 35%
NEAR_RATIO = 1.6
TUNING_STEP = "3p"
TUNING_RETRY_STEP = "1.5p"
PUMP_POINTS = 71
PFD_CODE = 3
PFD_VCTRL = 0.35
PFD_PERIOD = 2e-9
# Blind time: after a pair of edges that clears the start-up state, each trial sets one input's
# flip-flop, resets both with the other input's edge, and gives the first input again at the swept
# delay. Both inputs together then close the trial, which clears whichever side is left set, so every
# trial starts from the same state.
BLIND_EDGE = 15e-12
BLIND_FIRST = 1e-9
BLIND_LEAD = 200e-12
BLIND_LEAD_HIGH = 100e-12
BLIND_RESET_HIGH = 500e-12
BLIND_PROBE_HIGH = 200e-12
BLIND_CLOSE = 1e-9
BLIND_TRIAL = 2e-9
BLIND_STEP = 4e-12
BLIND_RESOLUTION = 5e-12
# Swept delays in reset widths. The transistors lose edges up to about 2.1 reset widths after the
# resetting edge at tt, ss_hot and ff_cold.
BLIND_SPAN = (1.5, 3.5)
# the probed output is read this long before the closing edges
BLIND_READ = 50e-12
DIVIDER_PERIOD = 200e-12
DIVIDER_N = 20
SETTLE_CODE = 6
SETTLE_TOLERANCE = 1e-3
COMPARATOR_SEED = 1
COMPARATOR_SIGMA = 0.015
COMPARATOR_PERIOD = 4e-9
COMPARATOR_FIRST_FALL = 10e-9


@dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: str
    cells: str
    levels: str
    folder: Path


def header_values(text):
    """Temperature and passive spreads from a deck header."""
    values = {}
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if match:
        values["temp"] = float(match.group(1))
    for key in ("res_scale", "cap_scale", "vdd"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text, re.I)
        if match:
            values[key] = float(match.group(1))
    return values


def setup(corner=None, folder=None):
    """Header and cells from signoff's environment when it runs us, else our own for the corner.

    Under signoff the temperature and spreads come from SIGNOFF_TEMP and SIGNOFF_<PARAMETER>, or
    failing those from the header's own lines."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    div_level = f'.include "{ROOT / "netlists" / "div.sp"}"\n'
    if header and netlist and workdir:
        values = header_values(Path(header).read_text())
        for key in ("temp", "res_scale", "cap_scale"):
            for name in (f"SIGNOFF_{key.upper()}", f"SIGNOFF_{key}"):
                if name in os.environ:
                    values[key] = float(os.environ[name])
        missing = {"temp", "res_scale", "cap_scale"} - set(values)
        if missing:
            raise snalp_sim.SimulationError(f"{header}: no {', '.join(sorted(missing))}")
        has_div = re.search(r"^\s*\.subckt\s+div\s", Path(netlist).read_text(), re.M | re.I)
        return Setup(
            corner=os.environ.get("SIGNOFF_CORNER", corner or "unknown"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=values["temp"],
            res_scale=values["res_scale"],
            cap_scale=values["cap_scale"],
            header=f'.include "{header}"\n',
            cells=f'.include "{netlist}"\n',
            levels="" if has_div else div_level,
            folder=Path(folder) if folder else Path(workdir) / "fit",
        )
    corner = corner or "tt"
    table = snalp_sim.corners()[corner]
    cells = "".join(
        f'.include "{path}"\n' for path in sorted((ROOT / "netlists").glob("*.sp"))
        if not path.name.startswith(("wires_", "mismatch", "div.sp", "snalp_analog"))
    )
    return Setup(
        corner=corner,
        vdd=float(table["vdd"]),
        temp=float(table["temp"]),
        res_scale=float(table["params"]["res_scale"]),
        cap_scale=float(table["params"]["cap_scale"]),
        header=snalp_sim.corner_header(corner, seed=1),
        cells=cells,
        levels=div_level,
        folder=Path(folder) if folder else ROOT / "build" / "fit" / corner,
    )


def run_case(context, deck, tag, params="", levels=False):
    """Run one deck in its own folder with header.sp, cells.sp and case.sp beside it."""
    folder = context.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(context.header)
    (folder / "cells.sp").write_text(context.cells + (context.levels if levels else ""))
    (folder / "case.sp").write_text(params)
    return folder, snalp_sim.run_deck((DECKS / deck).read_text(), folder, Path(deck).stem)


def run_dc_case(context, deck, tag, params):
    """run_case, but a singular-matrix note that gmin stepping then resolves is kept."""
    try:
        return run_case(context, deck, tag, params)
    except snalp_sim.SimulationError as error:
        folder = context.folder / tag
        log = (folder / f"{Path(deck).stem}.log").read_text()
        if "singular matrix" not in str(error) or "gmin stepping completed" not in log.lower():
            raise
        rest = "\n".join(line for line in log.splitlines() if "singular matrix" not in line.lower())
        snalp_sim.check_log(rest, tag)
        return folder, log


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# reductions

def tuning_grid(vdd):
    inside = np.round(np.arange(WINDOW[0], WINDOW[1] + GRID_STEP / 2, GRID_STEP), 6)
    high = [v for v in OUTSIDE_HIGH if v < vdd - 0.01] + [vdd]
    return np.array(OUTSIDE_LOW), inside, np.array(high)


def plateau_levels(vdd):
    """vctrl of every plateau: the window every PLATEAU_STEP, and a few points outside it."""
    inside = np.round(np.arange(WINDOW[0], WINDOW[1] + PLATEAU_STEP / 2, PLATEAU_STEP), 6)
    return np.concatenate([PLATEAUS_LOW, inside, PLATEAUS_HIGH, [vdd]])


def tuning_curve(levels, freqs, vdd):
    """[vctrl, f_ghz] pairs on the fit's grid from 0 V to VDD, from a spline through the plateaus."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    expected = plateau_levels(vdd)
    if levels.shape != expected.shape or freqs.shape != expected.shape or \
            not np.allclose(levels, expected, rtol=0, atol=1e-9):
        raise MeasureError("plateaus do not match the fit's levels")
    grid = np.concatenate(tuning_grid(vdd))
    ghz = plateau.curve(levels, freqs, grid) / 1e9
    if not np.all(np.isfinite(ghz)) or np.any(ghz <= 0):
        raise MeasureError("tuning curve holds a non-positive frequency")
    return [[round(float(v), 5), round(float(f), 6)] for v, f in zip(grid, ghz)]


def pump_curves(sweep, sink_meter, source_meter):
    """vctrl and the sink and source currents in uA, both positive when the pump works.

    Both meters read current from vctrl into the pump's pin, so the source, which pushes current
    out of the pin, reads negative."""
    sweep = np.asarray(sweep, dtype=float)
    order = np.argsort(sweep)
    sweep = sweep[order]
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("pump sweep repeats a control voltage")
    sink = np.asarray(sink_meter, dtype=float)[order] * 1e6
    source = -np.asarray(source_meter, dtype=float)[order] * 1e6
    if not (np.all(np.isfinite(sink)) and np.all(np.isfinite(source))):
        raise MeasureError("pump current holds a non-finite value")
    return sweep, sink, source


def pulse_width(time, wave, threshold, start, stop):
    """Width of the one high pulse inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = (time >= start) & (time <= stop)
    rising = edge_times(time[keep], wave[keep], threshold, rising=True)
    falling = edge_times(time[keep], wave[keep], threshold, rising=False)
    if rising.size != 1 or falling.size != 1:
        raise MeasureError(f"expected one pulse, got {rising.size} rising and {falling.size} falling edges")
    if falling[0] <= rising[0]:
        raise MeasureError("the pulse falls before it rises")
    return float(falling[0] - rising[0])


def reset_pulse(time, up, dn, vdd, first_edge, period):
    """up and dn pulse widths in the second reference cycle, with ref and fb edges together."""
    start = first_edge + period - period / 4
    stop = start + period
    return pulse_width(time, up, vdd / 2, start, stop), pulse_width(time, dn, vdd / 2, start, stop)


@dataclass(frozen=True)
class Trial:
    late: str          # the input given again after the reset, "ref" or "fb"
    delay: float       # from the resetting edge of the other input
    start: float       # the resetting edge


@dataclass(frozen=True)
class BlindTime:
    lost: float        # largest delay at which the late edge was lost
    caught: float      # smallest delay at which it set its output

    @property
    def value(self):
        return 0.5 * (self.lost + self.caught)


def blind_trials(reset, step=BLIND_STEP, span=BLIND_SPAN):
    """Trials for both directions over the span of delays, an fb edge after a resetting reference
    edge first."""
    if not reset > 0:
        raise MeasureError(f"reset width {reset!r} is not positive")
    delays = np.arange(span[0] * reset, span[1] * reset + step / 2, step)
    trials = []
    for late in ("fb", "ref"):
        for delay in delays:
            start = BLIND_FIRST + BLIND_TRIAL - BLIND_CLOSE + len(trials) * BLIND_TRIAL
            trials.append(Trial(late, float(delay), start))
    return trials


def blind_stop(trials):
    return trials[-1].start + BLIND_TRIAL - BLIND_LEAD


def blind_pulses(trials):
    """Rise times and high times of each input: a pair that clears the start-up state, then each
    trial's lead edge, resetting edge, late edge and closing pair."""
    pulses = {name: [(BLIND_FIRST, BLIND_PROBE_HIGH)] for name in ("ref", "fb")}
    for trial in trials:
        early = "fb" if trial.late == "ref" else "ref"
        pulses[trial.late] += [(trial.start - BLIND_LEAD, BLIND_LEAD_HIGH),
                               (trial.start + trial.delay, BLIND_PROBE_HIGH)]
        pulses[early].append((trial.start, BLIND_RESET_HIGH))
        for name in pulses:
            pulses[name].append((trial.start + BLIND_CLOSE, BLIND_PROBE_HIGH))
    return pulses


def blind_sources(trials, vdd):
    """case.sp's vref and vfb: each pulse rises at its time over BLIND_EDGE, as fit_pfd.sp's pulses do."""
    lines = []
    for name, pulses in blind_pulses(trials).items():
        points = ["0 0"]
        for rise, high in pulses:
            fall = rise + BLIND_EDGE + high
            points.append(f"{rise:.6e} 0 {rise + BLIND_EDGE:.6e} {vdd:g} {fall:.6e} {vdd:g} "
                          f"{fall + BLIND_EDGE:.6e} 0")
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def nearest_rise(rises, at, window):
    near = rises[np.abs(rises - at) <= window]
    if near.size != 1:
        raise MeasureError(f"expected one input edge near {at * 1e9:.4f} ns, got {near.size}")
    return float(near[0])


def blind_outcomes(time, ref, fb, up, dn, vdd, trials):
    """(late input, measured delay, caught) of each trial. The late edge is caught when its output is
    still set just before the closing edges."""
    time = np.asarray(time, dtype=float)
    threshold = vdd / 2
    inputs = {"ref": edge_times(time, ref, threshold), "fb": edge_times(time, fb, threshold)}
    outputs = {"ref": np.asarray(up, dtype=float), "fb": np.asarray(dn, dtype=float)}
    window = BLIND_LEAD_HIGH / 2
    outcomes = []
    for trial in trials:
        early = "fb" if trial.late == "ref" else "ref"
        if time[-1] < trial.start + BLIND_CLOSE:
            raise MeasureError(f"the record ends before the trial at {trial.start * 1e9:.3f} ns closes")
        before = trial.start - BLIND_LEAD - BLIND_READ
        if any(np.interp(before, time, outputs[name]) > threshold for name in outputs):
            raise MeasureError(f"an output is still set before the trial at {trial.start * 1e9:.3f} ns")
        reset_edge = nearest_rise(inputs[early], trial.start + BLIND_EDGE / 2, window)
        late_edge = nearest_rise(inputs[trial.late], trial.start + trial.delay + BLIND_EDGE / 2, window)
        read = trial.start + BLIND_CLOSE - BLIND_READ
        if np.interp(read, time, outputs[early]) > threshold:
            raise MeasureError(f"the resetting side is still set at {read * 1e9:.3f} ns")
        caught = bool(np.interp(read, time, outputs[trial.late]) > threshold)
        outcomes.append((trial.late, late_edge - reset_edge, caught))
    return outcomes


def blind_time(delays, caught, resolution=BLIND_RESOLUTION):
    """The threshold between the lost delays and the caught ones, which must not interleave."""
    delays = np.asarray(delays, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if delays.shape != caught.shape or delays.size == 0:
        raise MeasureError("need one outcome for each delay")
    if np.all(caught) or not np.any(caught):
        what = "caught" if np.all(caught) else "lost"
        raise MeasureError(f"every edge from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps was {what}")
    lost = float(delays[~caught].max())
    first = float(delays[caught].min())
    if first < lost:
        raise MeasureError(f"an edge at {first * 1e12:.1f} ps was caught but one at {lost * 1e12:.1f} ps was lost")
    if first - lost > resolution:
        raise MeasureError(f"{lost * 1e12:.1f} and {first * 1e12:.1f} ps are more than "
                           f"{resolution * 1e12:.1f} ps apart")
    return BlindTime(lost, first)


def blind_times(outcomes):
    """BlindTime of each late input from blind_outcomes."""
    result = {}
    for late in ("fb", "ref"):
        rows = [(delay, caught) for name, delay, caught in outcomes if name == late]
        if not rows:
            raise MeasureError(f"no trial gives {late} after the reset")
        delays, caught = zip(*rows)
        try:
            result[late] = blind_time(delays, caught)
        except MeasureError as error:
            raise MeasureError(f"{late} after the reset: {error}") from error
    return result


def divider_delay(time, clock, fb, threshold, settle, period):
    """Mean time from the clock's rising edge that ends a count to the fb rising edge."""
    clock_edges = edge_times(time, clock, threshold, rising=True)
    fb_edges = edge_times(time, fb, threshold, rising=True)
    fb_edges = fb_edges[fb_edges >= settle]
    if fb_edges.size < 2:
        raise MeasureError(f"need two fb edges after {settle * 1e9:.2f} ns, got {fb_edges.size}")
    index = np.searchsorted(clock_edges, fb_edges) - 1
    if np.any(index < 0):
        raise MeasureError("an fb edge comes before any clock edge")
    delays = fb_edges - clock_edges[index]
    if np.ptp(delays) > 2e-12:
        raise MeasureError(f"divider delay varies by {np.ptp(delays) * 1e12:.1f} ps between frames")
    delay = float(np.mean(delays))
    # a delay near a whole period could belong to the edge before
    if delay > 0.6 * period:
        raise MeasureError(f"divider delay {delay * 1e12:.1f} ps is too near the clock period to place")
    return delay


def tap_source(current, volts):
    """vctrl with no current drawn, and the source resistance from its slope against the current
    pushed into it. The sweep must hold the zero-current point."""
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if current.size < 3 or current.shape != volts.shape:
        raise MeasureError("need at least three current points of equal length")
    order = np.argsort(current)
    current, volts = current[order], volts[order]
    if not np.any(np.isclose(current, 0.0, rtol=0, atol=1e-15)):
        raise MeasureError("the current sweep does not hold zero")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the current sweep repeats a point")
    slope = np.polyfit(current, volts, 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError(f"source resistance {slope:.4g} ohm is not positive")
    return float(np.interp(0.0, current, volts)), float(slope)


def settle_time(time, volts, final, tolerance=SETTLE_TOLERANCE):
    """First instant after which the voltage stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(volts, dtype=float) - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"not within {tolerance * 1e3:.1f} mV of {final:.4f} V by {time[-1] * 1e9:.0f} ns")
    # interpolate the crossing of the tolerance band
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - tolerance) / (e0 - e1) if e0 != e1 else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def comparator_offset(time, clk, vctrl, vtap, above, vdd, first_fall, period):
    """vctrl - vtap at the threshold, midway between the last decision below and the first above.

    A decision is made at a falling clk edge and read just before the next one."""
    time = np.asarray(time, dtype=float)
    falls = edge_times(time, clk, vdd / 2, rising=False)
    falls = falls[falls >= first_fall - period / 4]
    if falls.size < 3:
        raise MeasureError(f"need three falling clock edges, got {falls.size}")
    made = falls[:-1]
    read = np.interp(falls[1:] - period / 40, time, above) > vdd / 2
    difference = np.interp(made, time, vctrl) - np.interp(made, time, vtap)
    if np.any(np.diff(difference) <= 0):
        raise MeasureError("the input difference does not rise from decision to decision")
    if read[0] or not read[-1]:
        raise MeasureError("the ramp does not cross the comparator's threshold")
    change = np.nonzero(read[1:] != read[:-1])[0]
    if change.size != 1:
        raise MeasureError(f"the decisions change {change.size} times on a rising ramp")
    k = change[0]
    return float(0.5 * (difference[k] + difference[k + 1]))


# measurements

def band_plateaus(context, band, periods):
    """The ring's frequency (Hz) on each plateau; a plateau too short is run once more at twice the length."""
    b = bits(band, 3)
    levels = plateau_levels(context.vdd)
    for attempt in range(2):
        plateaus = plateau.plan(levels, np.asarray(periods) * 2 ** attempt, TUNING_START)

        def run(step):
            params = (f".param band0={b[0]} band1={b[1]} band2={b[2]}\n"
                      f".param max_step={step} t_stop={plateau.stop_time(plateaus):.6e}\n"
                      f"{plateau.pwl(plateaus)}\n")
            return run_case(context, "fit_tuning.sp", f"tuning_b{band}", params)

        try:
            folder, _ = run(TUNING_STEP)
        except snalp_sim.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            folder, _ = run(TUNING_RETRY_STEP)
        wave = snalp_sim.read_wrdata(folder / "tuning.txt", ["time", "v(out)"])
        try:
            return levels, plateau.frequencies(wave["time"], wave["v(out)"], context.vdd / 2, plateaus)
        except plateau.ShortPlateau:
            if attempt:
                raise


def measure_band(context, band, near=None):
    """One band's tuning curve. near is a curve of [vctrl, f_ghz] pairs that the band runs within
    NEAR_RATIO of; without it the plateaus are sized for band 7 at its slowest and the band steps."""
    levels = plateau_levels(context.vdd)
    if near is None:
        freqs = np.full(levels.size, FIRST_BAND_GHZ * 1e9 / plateau.BAND_STEP_BOUND ** (7 - band))
    else:
        near = np.asarray(near, dtype=float)
        freqs = np.interp(levels, near[:, 0], near[:, 1]) * 1e9 / NEAR_RATIO
    levels, freqs = band_plateaus(context, band, plateau.periods_below(freqs, 1.0))
    return tuning_curve(levels, freqs, context.vdd)


def measure_bands(context):
    """Every band from the fastest down, each band's plateaus sized from the band above."""
    levels = plateau_levels(context.vdd)
    periods = np.full(levels.size, 1e-9 / FIRST_BAND_GHZ)
    curves = {}
    for band in range(BANDS - 1, -1, -1):
        levels, freqs = band_plateaus(context, band, periods)
        curves[band] = tuning_curve(levels, freqs, context.vdd)
        periods = plateau.periods_below(freqs)
    return curves


def measure_pump(context, code):
    b = bits(code, 3)
    params = (f".param code0={b[0]} code1={b[1]} code2={b[2]}\n"
              f".param vstep={context.vdd / (PUMP_POINTS - 1):.8g}\n")
    folder, _ = run_dc_case(context, "fit_pump.sp", f"pump_c{code}", params)
    data = snalp_sim.read_wrdata(folder / "pump.txt", ["v-sweep", "i(vm_sink)", "i(vm_source)"])
    vctrl, sink, source = pump_curves(data["v-sweep"], data["i(vm_sink)"], data["i(vm_source)"])
    if vctrl.size != PUMP_POINTS or abs(vctrl[0]) > 1e-9 or abs(vctrl[-1] - context.vdd) > 1e-6:
        raise MeasureError(f"pump code {code}: sweep does not run from 0 V to VDD in {PUMP_POINTS} points")
    return vctrl, sink, source


def measure_pfd(context):
    """up and dn reset widths (s), then the blind time of each late input, swept from the reset width."""
    b = bits(PFD_CODE, 3)
    params = f".param code0={b[0]} code1={b[1]} code2={b[2]} vctrl_dc={PFD_VCTRL}\n"
    folder, _ = run_case(context, "fit_pfd.sp", "pfd", params)
    wave = snalp_sim.read_wrdata(folder / "pfd.txt", ["time", "v(up)", "v(dn)"])
    up_s, dn_s = reset_pulse(wave["time"], wave["v(up)"], wave["v(dn)"], context.vdd, 1e-9, PFD_PERIOD)

    trials = blind_trials(0.5 * (up_s + dn_s))
    folder, _ = run_case(context, "fit_blind.sp", "blind",
                         params + f".param tstop={blind_stop(trials):.6e}\n" + blind_sources(trials, context.vdd))
    wave = snalp_sim.read_wrdata(folder / "blind.txt", ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)"])
    outcomes = blind_outcomes(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(up)"], wave["v(dn)"],
                              context.vdd, trials)
    return up_s, dn_s, blind_times(outcomes)


def measure_divider(context):
    params = f".param period={DIVIDER_PERIOD:.6g}\n"
    folder, _ = run_case(context, "fit_divider.sp", "divider", params, levels=True)
    wave = snalp_sim.read_wrdata(folder / "divider.txt", ["time", "v(in)", "v(fb)"])
    # the first frame after power-up is short
    settle = (DIVIDER_N / 2) * DIVIDER_PERIOD
    return divider_delay(wave["time"], wave["v(in)"], wave["v(fb)"], context.vdd / 2, settle, DIVIDER_PERIOD)


def measure_ladder(context):
    folder, _ = run_case(context, "fit_ladder.sp", "ladder")
    taps, resistances = [], []
    for code in range(TAPS):
        data = snalp_sim.read_wrdata(folder / f"tap_{code}.txt", ["i-sweep", "v(vctrl)"])
        volts, ohms = tap_source(data["i-sweep"], data["v(vctrl)"])
        taps.append(volts)
        resistances.append(ohms)
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("ladder taps do not rise with the code")
    wave = snalp_sim.read_wrdata(folder / "settle.txt", ["time", "v(vctrl)"])
    settle = settle_time(wave["time"], wave["v(vctrl)"], taps[SETTLE_CODE])
    return taps, resistances, settle


def measure_comparator(context):
    params = f".param mm_sigma={COMPARATOR_SIGMA}\n.option seed={COMPARATOR_SEED}\n"
    folder, _ = run_case(context, "fit_comparator.sp", "comparator", params)
    wave = snalp_sim.read_wrdata(folder / "comparator.txt", ["time", "v(clk)", "v(vctrl)", "v(vtap)", "v(above)"])
    return comparator_offset(wave["time"], wave["v(clk)"], wave["v(vctrl)"], wave["v(vtap)"], wave["v(above)"],
                             context.vdd, COMPARATOR_FIRST_FALL, COMPARATOR_PERIOD)


def measure_corner(context, jobs=1, log=print):
    """Every block measurement at the corner; returns the results and each run's wall time."""
    tasks = {"tuning": (measure_bands,)}
    tasks["comparator"] = (measure_comparator,)
    tasks["divider"] = (measure_divider,)
    tasks["pfd"] = (measure_pfd,)
    tasks.update({f"pump_c{code}": (measure_pump, code) for code in range(CODES)})
    tasks["ladder"] = (measure_ladder,)

    def timed(name):
        function, *args = tasks[name]
        started = time.time()
        result = function(context, *args)
        wall = time.time() - started
        log(f"# {context.corner} {name}: {wall:.1f} s")
        return name, result, wall

    pool = ThreadPoolExecutor(max(1, jobs))
    futures = [pool.submit(timed, name) for name in tasks]
    finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in finished if future.exception() is not None]
    # on a failure the queued runs are dropped; the ones already running finish
    pool.shutdown(wait=True, cancel_futures=bool(failed))
    if failed:
        raise failed[0].exception()
    done = [future.result() for future in futures]
    results = {name: result for name, result, _ in done}
    results.update({f"tuning_b{band}": points for band, points in results.pop("tuning").items()})
    walls = {name: wall for name, _, wall in done}
    return results, walls
