#!/usr/bin/env python3
"""Control comparator: offset over seeds and common mode, kickback onto the filter, decision time, leakage, power."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))
import snalp_sim as sim  # noqa: E402

ROOT = sim.ROOT
PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 1000
MM_SIGMA = 0.015
SEEDS = range(1, 11)
OFFSET_CORNERS = ("tt", "ss_hot", "ff_cold")
COMMON_MODES = (0.20, 0.35, 0.50)
DC_SPAN = 40e-3
# Some seeds collapse the step at the bias node during a decision; those reruns take 2 ps
MAX_STEPS = ("5p", "2p")
LEVEL_DELAY = 300e-12      # inputs change this long after a falling edge, when the decision is made
DC_STEP = 0.1e-3
# around the first two stages' offset; the latch adds up to about 7 mV at ss_hot
STAIR = tuple(np.array([-14, -10, -7, -5, -3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5, 5, 7, 10, 14]) * 1e-3)
TAP_OHMS = 10e3            # ladder and tree seen from vtap
KVCO_WORST = 14.6e9        # largest oscillator gain over the corners (Hz/V), for the spur of the kickback


class CheckError(RuntimeError):
    pass


# measures

def staircase_offset(levels, decisions):
    """Input offset from an ascending staircase: midway between the last level decided below and the first
    level after which every decision is above."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size != decisions.size or levels.size < 2:
        raise CheckError("staircase levels and decisions differ in length or are too few")
    if np.any(np.diff(levels) <= 0):
        raise CheckError("staircase levels must ascend")
    if decisions[0] or not decisions[-1]:
        raise CheckError("the staircase does not cross the comparator's threshold")
    below = np.nonzero(~decisions)[0][-1]
    return 0.5 * (levels[below] + levels[below + 1])


def fundamental_amplitude(t, v, period, start, cycles):
    """Amplitude of the component at 1 / period over whole cycles from start, after removing a straight drift."""
    if cycles < 1:
        raise CheckError("need at least one whole cycle")
    grid = start + np.arange(cycles * 200) * period / 200
    if grid[-1] > t[-1] or start < t[0]:
        raise CheckError("the waveform does not cover the cycles asked for")
    samples = np.interp(grid, t, v)
    # the drift comes from the cycle means, which hold none of the periodic part
    means = samples.reshape(cycles, 200).mean(axis=1)
    centres = grid.reshape(cycles, 200).mean(axis=1)
    drift = np.polyfit(centres, means, 1) if cycles > 1 else np.array([0.0, means[0]])
    samples = samples - np.polyval(drift, grid)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * grid / period))
    return float(abs(phasor)), float(np.ptp(samples))


def crossing_times(t, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in index:
        if bool(above[k + 1]) != rising:
            continue
        times.append(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    return np.array(times)


def decision_delays(t, clk, out, vdd):
    """Delay from each falling clock edge to the output's next change, for the edges that change it."""
    falls = crossing_times(t, clk, vdd / 2, rising=False)
    changes = np.sort(np.concatenate([crossing_times(t, out, vdd / 2, True), crossing_times(t, out, vdd / 2, False)]))
    delays = []
    for edge in falls:
        later = changes[(changes > edge) & (changes < edge + PERIOD)]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise CheckError("the output never changed after a falling clock edge")
    return np.array(delays)


def sample_decisions(t, out, vdd, instants):
    """The output's level (True above) just before each instant."""
    return np.interp(instants, t, out) > vdd / 2


# decks

def clock(vdd, first_fall, name="clk"):
    width = PERIOD / 2 - EDGE
    rise = first_fall - PERIOD / 2 - EDGE / 2
    return (f"vck {name}src 0 pulse(0 {vdd} {rise:.6e} {EDGE:.1e} {EDGE:.1e} {width:.6e} {PERIOD:.6e})\n"
            f"rck {name}src {name} {SOURCE_OHMS}\n")


def deck(corner, body, control, seed=1, mm_sigma=0.0):
    vdd = float(sim.corners()[corner]["vdd"])
    return f"""* vcmp check
{sim.corner_header(corner, seed=seed)}
.param mm_sigma={mm_sigma}
.include "{ROOT}/netlists/vcmp.sp"
.include "{ROOT}/netlists/lpf.sp"
{sim.ramped_supplies(vdd)}
X1 vctrl vtap clk above vdd 0 vcmp
cabove above 0 1f
{body}
.option method=trap
.control
{control}
.endc
.end
"""


def preamp_offsets(corner, seed, folder):
    """Offset of the two resistor-loaded stages at each common mode, from a DC sweep with the latch reset."""
    vdd = float(sim.corners()[corner]["vdd"])
    points = round(2 * DC_SPAN / DC_STEP) + 1
    body = (f"vck clk 0 {vdd}\n"
            f"vt vtsrc 0 dc {COMMON_MODES[0]}\nrt vtsrc vtap {SOURCE_OHMS}\n"
            f"vd vcsrc vtsrc dc 0\nrc vcsrc vctrl {SOURCE_OHMS}\n")
    name = f"preamp_{corner}_s{seed}"
    sweeps = []
    for index, common in enumerate(COMMON_MODES):
        sweeps.append(f"alter vt dc = {common}\ndc vd {-DC_SPAN} {DC_SPAN} {DC_STEP}\n"
                      f"wrdata {name}_{index}.txt v(x1.o2p)-v(x1.o2m)")
    control = "set wr_singlescale\nset wr_vecnames\n" + "\n".join(sweeps)
    text = deck(corner, body, control, seed, MM_SIGMA).replace(sim.ramped_supplies(vdd), f"vsup vdd 0 {vdd}\n")
    sim.run_deck(text, folder, name)
    result = {}
    for index, common in enumerate(COMMON_MODES):
        path = folder / f"{name}_{index}.txt"
        with open(path) as handle:
            handle.readline()
            data = np.loadtxt(handle, ndmin=2)
        if data.shape[0] != points:
            raise CheckError(f"{path}: {data.shape[0]} points, expected {points}")
        result[common] = zero_crossing(data[:, 0], data[:, -1])
    return result


def zero_crossing(x, y):
    """The one place where y rises through zero."""
    sign = np.sign(y)
    index = np.nonzero((sign[:-1] <= 0) & (sign[1:] > 0))[0]
    if index.size != 1:
        raise CheckError(f"expected one rising zero crossing, found {index.size}")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def offset_run(corner, seed, folder):
    """Offsets (V) at each common mode for one seed: vctrl minus vtap where above first holds.

    The DC sweep of the first two stages places a short staircase, and the latch's own decisions on it
    give the offset to within half a step."""
    vdd = float(sim.corners()[corner]["vdd"])
    preamp = preamp_offsets(corner, seed, folder)
    first_fall = 4 * PERIOD + PERIOD / 2
    tap_points, ctrl_points, plan = ["0 0"], ["0 0"], []
    cycle = 0
    for common in COMMON_MODES:
        levels = common + preamp[common] + np.array(STAIR)
        # one cycle at the new common mode before the staircase starts
        for k, level in enumerate([levels[0]] + list(levels)):
            change = first_fall - PERIOD + LEVEL_DELAY + cycle * PERIOD
            when = max(change, 100e-12)
            tap_points.append(f"{when:.6e} {common:.6f}" if cycle == 0 else
                              f"{change:.6e} {tap_points[-1].split()[-1]} {change + EDGE:.6e} {common:.6f}")
            ctrl_points.append(f"{when:.6e} {level:.6f}" if cycle == 0 else
                               f"{change:.6e} {ctrl_points[-1].split()[-1]} {change + EDGE:.6e} {level:.6f}")
            if k > 0:
                plan.append((common, level, first_fall + cycle * PERIOD))
            cycle += 1
    stop = first_fall + (cycle - 1) * PERIOD + PERIOD / 4
    body = (clock(vdd, first_fall)
            + f"vc vcsrc 0 pwl({' '.join(ctrl_points)})\nrc vcsrc vctrl {SOURCE_OHMS}\n"
            + f"vt vtsrc 0 pwl({' '.join(tap_points)})\nrt vtsrc vtap {SOURCE_OHMS}\n")
    name = f"offset_{corner}_s{seed}"
    for step in MAX_STEPS:
        control = (f"set wr_singlescale\nset wr_vecnames\ntran 1p {stop:.6e} 0 {step} uic\n"
                   f"wrdata {name}.txt v(clk) v(above)")
        try:
            sim.run_deck(deck(corner, body, control, seed, MM_SIGMA), folder, name)
            break
        except sim.SimulationError:
            # ngspice exits 1 here, so the runner's message names only the exit; the log has the cause
            collapsed = "timestep too small" in (folder / f"{name}.log").read_text().lower()
            if not collapsed or step == MAX_STEPS[-1]:
                raise
            print(f"# {name}: step collapsed at {step}, rerun at {MAX_STEPS[-1]}")
    wave = sim.read_wrdata(folder / f"{name}.txt", ["time", "v(clk)", "v(above)"])
    results = {}
    for common in COMMON_MODES:
        steps = [(level, fall) for c, level, fall in plan if c == common]
        levels = np.array([level for level, _ in steps])
        # each decision is read just before the next falling edge
        instants = np.array([fall for _, fall in steps]) + PERIOD - 100e-12
        decisions = sample_decisions(wave["time"], wave["v(above)"], vdd, instants)
        results[common] = (staircase_offset(levels, decisions) - common, preamp[common])
    return results


def offsets(folder, corners=OFFSET_CORNERS, seeds=SEEDS):
    table = {}
    for corner in corners:
        for seed in seeds:
            table[(corner, seed)] = offset_run(corner, seed, folder)
            row = "  ".join(f"{value * 1e3:+6.2f} ({preamp * 1e3:+6.2f})" for value, preamp in table[(corner, seed)].values())
            print(f"{corner:8s} seed {seed:2d}: offset (first two stages) at "
                  f"{', '.join(f'{c:.2f}' for c in COMMON_MODES)} V: {row} mV")
            sys.stdout.flush()
    worst = max(abs(value) for row in table.values() for value, _ in row.values())
    sim.print_figure("offset_max_mv", worst * 1e3)
    return table


def kickback(corner, folder, overdrive=2e-3, common=0.35, cycles=24):
    """vctrl held only by the filter and a 1 Gohm bias: kick amplitude at the reference, its spur, and power."""
    vdd = float(sim.corners()[corner]["vdd"])
    first_fall = 4 * PERIOD + PERIOD / 2
    stop = first_fall + cycles * PERIOD
    results = {}
    for sign in (+1, -1):
        level = common + sign * overdrive
        body = (clock(vdd, first_fall)
                + f"X2 vctrl 0 lpf\nrbias vbsrc vctrl 1g\nvb vbsrc 0 {level}\n"
                + f"vt vtsrc 0 pwl(0 0 100e-12 {common})\nrt vtsrc vtap {TAP_OHMS}\n"
                + f".ic v(vctrl)={level} v(x2.nz)={level}\n")
        name = f"kick_{corner}_{'above' if sign > 0 else 'below'}"
        control = (f"set wr_singlescale\nset wr_vecnames\ntran 1p {stop:.6e} 0 5p uic\n"
                   f"wrdata {name}.txt v(clk) v(above) v(vctrl) i(vsup)")
        sim.run_deck(deck(corner, body, control), folder, name)
        wave = sim.read_wrdata(folder / f"{name}.txt", ["time", "v(clk)", "v(above)", "v(vctrl)", "i(vsup)"])
        t = wave["time"]
        start = first_fall + 8 * PERIOD
        whole = int((t[-1] - start) / PERIOD)
        amplitude, ripple = fundamental_amplitude(t, wave["v(vctrl)"], PERIOD, start, whole)
        keep = t >= start
        power = -np.trapezoid(wave["i(vsup)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd
        decided = sample_decisions(t, wave["v(above)"], vdd, [t[-1] - 10e-12])[0]
        if decided != (sign > 0):
            raise CheckError(f"{name}: above reads {decided} with vctrl {sign * overdrive * 1e3:+.1f} mV from vtap")
        spur = 20 * np.log10(max(KVCO_WORST * amplitude / (2 / PERIOD), 1e-30))
        results[sign] = (amplitude, ripple, power, spur)
        print(f"{corner} vctrl {sign * overdrive * 1e3:+.0f} mV from vtap at {common:.2f} V: kick at 250 MHz "
              f"{amplitude * 1e6:.3f} uV, peak to peak {ripple * 1e6:.3f} uV, spur at 14.6 GHz/V {spur:.1f} dBc, "
              f"supply {power * 1e6:.2f} uW")
    sim.print_figure(f"kick_uv_{corner}", max(r[0] for r in results.values()) * 1e6)
    sim.print_figure(f"kick_pp_uv_{corner}", max(r[1] for r in results.values()) * 1e6)
    sim.print_figure(f"power_uw_{corner}", max(r[2] for r in results.values()) * 1e6)
    return results


def decision(corner, folder, overdrives=(1e-3, 10e-3), common=0.35, cycles=8):
    """Falling clock edge to above, with vctrl alternating each cycle across vtap (mm_sigma = 0)."""
    vdd = float(sim.corners()[corner]["vdd"])
    first_fall = 4 * PERIOD + PERIOD / 2
    stop = first_fall + cycles * PERIOD
    worst = 0.0
    for overdrive in overdrives:
        points = ["0 0", f"100e-12 {common - overdrive:.6f}"]
        for k in range(1, cycles + 1):
            change = first_fall - PERIOD + LEVEL_DELAY + k * PERIOD
            old = common + (overdrive if k % 2 == 0 else -overdrive)
            new = common + (overdrive if k % 2 == 1 else -overdrive)
            points.append(f"{change:.6e} {old:.6f} {change + EDGE:.6e} {new:.6f}")
        body = (clock(vdd, first_fall)
                + f"vc vcsrc 0 pwl({' '.join(points)})\nrc vcsrc vctrl {SOURCE_OHMS}\n"
                + f"vt vtsrc 0 pwl(0 0 100e-12 {common})\nrt vtsrc vtap {SOURCE_OHMS}\n")
        name = f"decide_{corner}_{round(overdrive * 1e4)}"
        control = (f"set wr_singlescale\nset wr_vecnames\ntran 1p {stop:.6e} 0 5p uic\n"
                   f"wrdata {name}.txt v(clk) v(above)")
        sim.run_deck(deck(corner, body, control), folder, name)
        wave = sim.read_wrdata(folder / f"{name}.txt", ["time", "v(clk)", "v(above)"])
        keep = wave["time"] > first_fall + 1.5 * PERIOD
        delays = decision_delays(wave["time"][keep], wave["v(clk)"][keep], wave["v(above)"][keep], vdd)
        if delays.size < cycles - 3:
            raise CheckError(f"{name}: above followed only {delays.size} of {cycles - 2} alternations")
        print(f"{corner} overdrive {overdrive * 1e3:.0f} mV: falling clk to above {delays.max() * 1e12:.0f} ps "
              f"(longest of {delays.size})")
        worst = max(worst, delays.max())
    sim.print_figure(f"decision_ps_{corner}", worst * 1e12)
    return worst


def leakage(corner, folder):
    """Current into vctrl from the comparator, vctrl swept 0 V to VDD against vtap at 0.20, 0.35 and 0.50 V.

    The clock is held high: the latch is then reset, and its two stable states give the DC sweep no trouble."""
    vdd = float(sim.corners()[corner]["vdd"])
    worst = 0.0
    for common in COMMON_MODES:
        body = f"vck clk 0 {vdd}\nvf vctrl 0 0\nvt vtap 0 {common}\n"
        name = f"leak_{corner}_{round(common * 1000)}"
        control = (f"set wr_singlescale\nset wr_vecnames\ndc vf 0 {vdd} 0.01\n"
                   f"wrdata {name}.txt i(vf)")
        text = deck(corner, body, control).replace(sim.ramped_supplies(vdd), f"vsup vdd 0 {vdd}\n")
        sim.run_deck(text, folder, name)
        data = sim.read_wrdata(folder / f"{name}.txt", ["v-sweep", "i(vf)"])
        window = (data["v-sweep"] >= 0.2 - 1e-9) & (data["v-sweep"] <= 0.5 + 1e-9)
        inside = float(np.max(np.abs(data["i(vf)"][window])))
        everywhere = float(np.max(np.abs(data["i(vf)"])))
        print(f"{corner} vtap {common:.2f} V: current into vctrl, largest {inside * 1e12:.2f} pA inside 0.20 to "
              f"0.50 V, {everywhere * 1e12:.2f} pA from 0 V to VDD")
        worst = max(worst, inside)
    sim.print_figure(f"leak_pa_{corner}", worst * 1e12)
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "vcmp"))
    parser.add_argument("--only", choices=["offset", "kick", "decision", "leak"], action="append")
    parser.add_argument("--corner", action="append", help="offset corners (default tt, ss_hot, ff_cold)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--first-seed", type=int, default=1, dest="first_seed")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    only = set(args.only or ["offset", "kick", "decision", "leak"])
    started = time.time()
    if "leak" in only:
        leakage("ff_hot", folder)
    if "decision" in only:
        for corner in ("tt", "ss_hot"):
            decision(corner, folder)
    if "kick" in only:
        for corner in ("tt", "ff_hot"):
            kickback(corner, folder)
    if "offset" in only:
        offsets(folder, tuple(args.corner or OFFSET_CORNERS), range(args.first_seed, args.seeds + 1))
    sim.print_figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, CheckError, OSError) as exc:
        print(f"vcmp_check: {exc}", file=sys.stderr)
        sys.exit(1)
