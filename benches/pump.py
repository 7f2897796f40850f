#!/usr/bin/env python3
"""Pump bench: each side's charge on single pulses and trains against its DC current along vctrl."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import fit_blocks
import logic
import loop
import measure
import pump_measure
import pump_seeds
import snalp_sim

DECK = Path(__file__).resolve().parent / "pump.sp"
PARAMS = Path(__file__).resolve().parent.parent / "model" / "params"
PERIOD = 4e-9
CODE = 3


@dataclass(frozen=True)
class Case:
    name: str
    side: str
    code: int
    vstart: float
    restore: bool


# Code 3 starts where its pulses and their drift carry vctrl across the middle of the window (the
# filter resistor alone moves it by about 0.1 V during a pulse). The corner's highest code starts at
# each end of the window and drives outward, with vctrl restored after each group.
def cases(high_code):
    return [Case("middle", "sink", CODE, 0.45, False), Case("middle", "source", CODE, 0.25, False),
            Case("end", "sink", high_code, 0.20, True), Case("end", "source", high_code, 0.50, True)]


DC_POINTS = tuple(round(0.05 + 0.05 * k, 2) for k in range(13))
SINGLE_WIDTHS = (50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 4e-9)
SINGLE_GAP = 4e-9             # a reference period after each single pulse
TRAIN_DUTIES = (0.25, 0.50, 0.75, 0.95)
TRAIN_PULSES = 4              # pulses of a train, one a period with no gap
SETTLE = 2e-9
# Between groups the filter's ground end takes back the charge that the DC table predicts for the
# group, so every group starts near its case's vstart. Without it a code-7 run drifts about 0.11 V
# and the source's end case runs into VDD.
RESTORE_DELAY = 2e-9
RESTORE_RAMP = 0.5e-9
PREDICT_STEP = 2e-12
EDGE = 20e-12
WINDOW_LEAD = 100e-12
SIDES = {"sink": "up", "source": "dn"}

# Steps are held short near every switch edge (both edges turn the pump) and grow between them, as
# in the detector-and-pump deck; a run whose step collapses is repeated at FALLBACK_STEP everywhere.
EDGE_GRID = ((-30e-12, 100e-12, 5e-12), (100e-12, 300e-12, 20e-12))
MAX_STEP = 80e-12
FALLBACK_STEP = 5e-12


@dataclass(frozen=True)
class Pulse:
    kind: str                 # "single" or "train"
    start: float
    width: float
    duty: float
    last: bool = True         # the last pulse of its group


def schedule(single_widths=SINGLE_WIDTHS, duties=TRAIN_DUTIES, pulses=TRAIN_PULSES, train_gap=False):
    """Single pulses with a period's gap after each, then the trains, one period a pulse, with the
    same gap after each train when train_gap is set."""
    plan, t = [], SETTLE
    for width in single_widths:
        plan.append(Pulse("single", t, width, width / PERIOD))
        t += width + SINGLE_GAP
    for duty in duties:
        for k in range(pulses):
            plan.append(Pulse("train", t, duty * PERIOD, duty, k == pulses - 1))
            t += PERIOD
        if train_gap:
            t += SINGLE_GAP - (1 - duty) * PERIOD
    return plan, (t if train_gap else t + SINGLE_GAP)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pulse_wave(plan, high, low):
    """A pin at low that goes to high for each pulse."""
    points = [(0.0, low)]
    for pulse in plan:
        points += [(pulse.start - EDGE / 2, low), (pulse.start + EDGE / 2, high),
                   (pulse.start + pulse.width - EDGE / 2, high), (pulse.start + pulse.width + EDGE / 2, low)]
    return pwl(points)


def grid_times(plan, stop):
    ticks = set()
    for pulse in plan:
        for edge in (pulse.start, pulse.start + pulse.width):
            for low, high, spacing in EDGE_GRID:
                ticks.update(round(float(t) * 1e13) for t in np.arange(edge + low, edge + high, spacing))
    return [k * 1e-13 for k in sorted(ticks) if 0 < k * 1e-13 < stop]


def predicted_charges(side, plan, vstart, points, currents, filter_rc):
    """Charge of each pulse into vctrl from the DC table through the R-C1-C2 filter, each group
    started at vstart: an estimate for the restore only, never a judgement."""
    if side not in SIDES:
        raise ValueError(f"unknown side {side}")
    sign = {"sink": -1.0, "source": 1.0}[side]
    r, c1, c2 = filter_rc
    charges, v2, v1, t = [], vstart, vstart, 0.0
    for pulse in plan:
        # zero current up to the pulse: the two capacitors share their charge through R
        gap = pulse.start - t
        total = c1 * v1 + c2 * v2
        settled = total / (c1 + c2)
        decay = np.exp(-gap * (c1 + c2) / (r * c1 * c2))
        v2, v1 = settled + (v2 - settled) * decay, settled + (v1 - settled) * decay
        steps = max(1, int(np.ceil(pulse.width / PREDICT_STEP)))
        dt = pulse.width / steps
        charge = 0.0
        for _ in range(steps):
            i_start = sign * np.interp(v2, points, currents)
            half2 = v2 + 0.5 * dt * (i_start - (v2 - v1) / r) / c2
            half1 = v1 + 0.5 * dt * (v2 - v1) / (r * c1)
            i_mid = sign * np.interp(half2, points, currents)
            v2, v1 = v2 + dt * (i_mid - (half2 - half1) / r) / c2, v1 + dt * (half2 - half1) / (r * c1)
            charge += i_mid * dt
        charges.append(charge)
        t = pulse.start + pulse.width
        if pulse.last:
            shift = vstart - (c1 * v1 + c2 * v2) / (c1 + c2)
            v2, v1 = v2 + shift, v1 + shift
    return np.asarray(charges)


def hold_wave(plan, vstart, charges, capacitance):
    """The filter's ground end: at vstart, stepped back after each group by the group's predicted charge."""
    points, level, group = [(0.0, vstart)], vstart, 0.0
    for pulse, charge in zip(plan, charges):
        group += charge
        if pulse.last:
            ramp = pulse.start + pulse.width + RESTORE_DELAY
            points.append((ramp, level))
            level -= group / capacitance
            points.append((ramp + RESTORE_RAMP, level))
            group = 0.0
    return pwl(points)


def case_text(side, plan, stop, vdd, code=CODE, vstart=0.35, grid=True):
    """Parameters and sources for one side's run of pump.sp: the other side stays parked."""
    if side not in SIDES:
        raise ValueError(f"unknown side {side}")
    waves = {"up": pwl([(0.0, 0.0)]), "upb": pwl([(0.0, vdd)]), "dn": pwl([(0.0, 0.0)]), "dnb": pwl([(0.0, vdd)])}
    pin = SIDES[side]
    waves[pin] = pulse_wave(plan, vdd, 0.0)
    waves[pin + "b"] = pulse_wave(plan, 0.0, vdd)
    ticks = grid_times(plan, stop) if grid else []
    bits = [(code >> k) & 1 for k in range(3)]
    lines = [f".param code0={bits[0]} code1={bits[1]} code2={bits[2]}",
             f".param vstart={vstart:.6g} tstop={stop:.6e} tmax={MAX_STEP if grid else FALLBACK_STEP:.3e}"]
    lines += [f"v{name} {name}_src 0 {wave}" for name, wave in waves.items()]
    lines.append(f"vgrid grid 0 {pwl([(0.0, 0.0)] + [(t, 0.0) for t in ticks]) if ticks else 0}")
    return "\n".join(lines) + "\n"


def hold_text(vstart, hold=None):
    return f"vhold vhold 0 {hold or vstart}\n"


def run_case(context, case, plan, stop, hold):
    folder = context["dir"] / f"{case.name}_{case.side}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(pump_seeds.seeded_header(context["header"], 1))
    (folder / "cells.sp").write_text(context["cells"])
    (folder / "hold.sp").write_text(hold_text(case.vstart, hold))
    for grid in (True, False):
        (folder / "case.sp").write_text(case_text(case.side, plan, stop, context["vdd"], case.code, case.vstart, grid))
        try:
            snalp_sim.run_deck(DECK.read_text(), folder, "pump", timeout=3000)
            break
        except snalp_sim.SimulationError:
            if not grid or "timestep too small" not in (folder / "pump.log").read_text().lower():
                raise
            print(f"# {case.name} {case.side}: step collapsed on the grid, repeated at "
                  f"{FALLBACK_STEP * 1e12:.0f} ps")
    return snalp_sim.read_wrdata(folder / "pump.txt", ["time", "v(up)", "v(dn)", "i(vhold)", "v(vctrl)"])


def pulse_charges(time, pin, current, vdd, count, stop):
    """Width at the pin and charge into vctrl of each pulse, from just before it to just before the next."""
    rises = measure.edge_times(time, pin, vdd / 2, rising=True)
    falls = measure.edge_times(time, pin, vdd / 2, rising=False)
    if rises.size != count or falls.size != count:
        raise measure.MeasureError(f"{rises.size} rising and {falls.size} falling edges for {count} pulses")
    if np.any(falls <= rises):
        raise measure.MeasureError("a pulse ends before it starts")
    begins = rises - WINDOW_LEAD
    ends = np.append(begins[1:], stop)
    time, current = measure._checked(time, current)
    if begins[0] < time[0] or ends[-1] > time[-1]:
        raise measure.MeasureError("a pulse's window lies outside the waveform")
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return rises, falls, np.interp(ends, time, running) - np.interp(begins, time, running)


def expected_charges(time, vctrl, rises, falls, points, currents):
    """The DC current at vctrl as it moves, integrated over each pulse: what the model would charge."""
    time, vctrl = measure._checked(time, vctrl)
    points = np.asarray(points, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if points.shape != currents.shape or points.size < 2 or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("the DC table needs rising points with one current each")
    if np.any(currents <= 0):
        raise measure.MeasureError("a DC current is not positive")
    result = []
    for rise, fall in zip(rises, falls):
        inside = (time > rise) & (time < fall)
        t = np.concatenate([[rise], time[inside], [fall]])
        v = np.interp(t, time, vctrl)
        if v.min() < points[0] or v.max() > points[-1]:
            raise measure.MeasureError(f"vctrl runs from {v.min():.3f} to {v.max():.3f} V during a pulse, "
                                       f"outside the DC table's {points[0]:.2f} to {points[-1]:.2f} V")
        i = np.interp(v, points, currents)
        result.append(float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return np.asarray(result)


def charge_errors(side, charges, expected):
    """Charge against its expectation, in %. The sink takes charge from vctrl."""
    sign = {"sink": -1.0, "source": 1.0}[side]
    charges = np.asarray(charges, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if charges.shape != expected.shape or charges.size == 0 or np.any(expected <= 0):
        raise measure.MeasureError("need one positive expected charge for each charge")
    return 100.0 * (sign * charges / expected - 1.0)


def dc_table(context, codes):
    """The nominal pump's sink and source DC currents over DC_POINTS at each code, from operating points.

    Each code is a deck of its own: at ff_hot codes 3 and 4 in one deck failed to converge in both
    forms of pump_seeds' operating points."""
    result = {}
    for code in sorted(set(codes)):
        folder = context["dir"] / f"dc_c{code}"
        try:
            table = pump_seeds.run_seed(context, pump_seeds.NOMINAL, 0.0, folder, codes=[code], points=DC_POINTS)
        except snalp_sim.SimulationError as error:
            log = folder / f"seed{pump_seeds.NOMINAL}" / "pump_dc.log"
            if "singular matrix" not in str(error) or not log.exists():
                raise
            text = log.read_text(errors="replace")
            snalp_sim.check_log(pump_seeds.recovered(without_resolved_singular(text)), "pump_dc")
            print(f"# code {code}: a singular matrix in the DC table was resolved by gmin stepping")
            table = pump_seeds.parse_rows(text, [code], DC_POINTS)
        result[code] = {side: table[side][code] for side in SIDES}
    return result


def without_resolved_singular(text):
    """The log without each singular-matrix warning that gmin stepping then resolved, as the block fit
    accepts them (at ff_hot, code 4, in the DC table's swept form)."""
    lines = text.splitlines()
    kept = []
    for number, line in enumerate(lines):
        if "singular matrix" in line.lower():
            notes = [later.lower() for later in lines[number + 1:number + 6] if later.strip()]
            following = next((note for note in notes if "singular matrix" not in note), "")
            if "starting dynamic gmin stepping" in following and any("gmin stepping completed" in note
                                                                     for note in notes):
                continue
        kept.append(line)
    return "\n".join(kept)


def highest_code(fit_json):
    """(code, N, band): the highest code that the logic's reference table stores for any N."""
    if not Path(fit_json).exists():
        raise measure.MeasureError(f"{fit_json} is missing: no table to take the highest code from")
    best = None
    for n, entry in logic.expected_table(fit_json).items():
        for band in sorted(entry["bands"]):
            for code in entry["codes"][band]:
                if best is None or code > best[0]:
                    best = (code, n, band)
    if best is None:
        raise measure.MeasureError(f"{fit_json}: the table stores no band for any N")
    return best


def filter_values(corner):
    spreads = fit_blocks.setup(corner)
    return loop.filter_values(res_scale=spreads.res_scale, cap_scale=spreads.cap_scale)


def judge(case, plan, wave, vdd, stop, dc):
    """Each pulse's error (%) against the DC current integrated along its own vctrl."""
    pin = SIDES[case.side]
    rises, falls, charges = pulse_charges(wave["time"], wave[f"v({pin})"], wave["i(vhold)"], vdd, len(plan), stop)
    expected = expected_charges(wave["time"], wave["v(vctrl)"], rises, falls, DC_POINTS, dc[case.code][case.side])
    return falls - rises, charge_errors(case.side, charges, expected)


def bench_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    return parser.parse_args()


def main():
    args = bench_arguments()
    started = time.time()
    context = snalp_sim.bench_context("pump", args.corner)
    corner = context["corner"]
    context["dir"] = context["dir"] / "pump"
    vdd = context["vdd"]
    fit_json = PARAMS / f"{corner}.json"
    high, high_n, high_band = highest_code(fit_json)
    print(f"# code {high} at the window's ends: the highest code that the logic's table stores at {corner} "
          f"(N = {high_n}, band {high_band}, from the committed fit {fit_json.name})")
    runs = cases(high)
    plans = {False: schedule(), True: schedule(train_gap=True)}
    filter_rc = filter_values(corner)
    dc = dc_table(context, [run.code for run in runs])
    middle = DC_POINTS.index(0.35)
    for code in sorted(dc):
        print(f"# code {code}: DC sink {dc[code]['sink'][middle] * 1e6:.3f} uA, source "
              f"{dc[code]['source'][middle] * 1e6:.3f} uA at 0.35 V; sink {dc[code]['sink'][0] * 1e6:.3f} uA at "
              f"{DC_POINTS[0]:.2f} V, source {dc[code]['source'][-1] * 1e6:.3f} uA at {DC_POINTS[-1]:.2f} V")
    print(f"# {len(plans[False][0])} pulses a run, {plans[False][1] * 1e9:.1f} ns, or {plans[True][1] * 1e9:.1f} ns "
          "with a gap after each train; " + ", ".join(
              f"{run.name} {run.side} code {run.code} from {run.vstart:.2f} V" for run in runs))

    holds = []
    for run in runs:
        plan, _ = plans[run.restore]
        if run.restore:
            predicted = predicted_charges(run.side, plan, run.vstart, DC_POINTS, dc[run.code][run.side], filter_rc)
            holds.append(hold_wave(plan, run.vstart, predicted, filter_rc[1] + filter_rc[2]))
        else:
            holds.append(None)
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        waves = list(pool.map(lambda item: run_case(context, item[0], *plans[item[0].restore], item[1]),
                              zip(runs, holds)))

    worst = {(name, side): [] for name in ("middle", "end") for side in SIDES}
    for run, wave in zip(runs, waves):
        plan, stop = plans[run.restore]
        widths, errors = judge(run, plan, wave, vdd, stop, dc)
        label = f"{run.name} {run.side} code {run.code}"
        for pulse, width, error in zip(plan, widths, errors):
            print(f"# {label} {pulse.kind} duty {pulse.duty:.3f}: width {width * 1e12:7.1f} ps, error {error:+6.2f}%")
        for kind in ("single", "train"):
            picked = [e for p, e in zip(plan, errors) if p.kind == kind]
            print(f"# {label} worst {kind}: {pump_measure.worst_magnitude(picked):+.2f}%")
        k = int(np.argmax(np.abs(errors)))
        low, high_v = float(np.min(wave["v(vctrl)"])), float(np.max(wave["v(vctrl)"]))
        print(f"# {label} from {run.vstart:.2f} V: worst {errors[k]:+.2f}% on the {plan[k].kind} pulse of "
              f"{widths[k] * 1e12:.0f} ps (duty {plan[k].duty:.3f}), vctrl {low:.3f} to {high_v:.3f} V")
        worst[run.name, run.side].append(errors[k])

    # code 3 across the middle keeps its own rows; the window's ends have rows of their own
    for (name, side), errors in worst.items():
        figure = f"{side}_charge_err_pct" if name == "middle" else f"{side}_ends_charge_err_pct"
        snalp_sim.print_figure(figure, abs(pump_measure.worst_magnitude(errors)))
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
