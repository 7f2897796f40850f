#!/usr/bin/env python3
"""Pump bench: each side's charge on single pulses and trains against its DC current times the width."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import pump_measure
import pump_seeds
import snalp_sim

DECK = Path(__file__).resolve().parent / "pump.sp"
PERIOD = 4e-9
CODE = 3
# Each side starts where its pulses carry vctrl across the middle of the window: at code 3 the
# filter resistor alone moves vctrl by about 0.1 V during a pulse.
VSTART = {"sink": 0.45, "source": 0.25}
DC_POINTS = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55)
SINGLE_WIDTHS = (50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 4e-9)
SINGLE_GAP = 4e-9             # a reference period between single pulses
TRAIN_DUTIES = (0.25, 0.50, 0.75, 0.95)
TRAIN_PULSES = 4              # a train at each duty, one after another with no gap
SETTLE = 2e-9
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


def schedule(single_widths=SINGLE_WIDTHS, duties=TRAIN_DUTIES, pulses=TRAIN_PULSES):
    """Single pulses with a period's gap after each, then the trains, one period a pulse."""
    plan, t = [], SETTLE
    for width in single_widths:
        plan.append(Pulse("single", t, width, width / PERIOD))
        t += width + SINGLE_GAP
    for duty in duties:
        for _ in range(pulses):
            plan.append(Pulse("train", t, duty * PERIOD, duty))
            t += PERIOD
    return plan, t + SINGLE_GAP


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


def run_side(context, side, plan, stop, code=CODE):
    folder = context["dir"] / side
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(pump_seeds.seeded_header(context["header"], 1))
    (folder / "cells.sp").write_text(context["cells"])
    for grid in (True, False):
        (folder / "case.sp").write_text(case_text(side, plan, stop, context["vdd"], code, VSTART[side], grid))
        try:
            snalp_sim.run_deck(DECK.read_text(), folder, "pump", timeout=3000)
            break
        except snalp_sim.SimulationError:
            if not grid or "timestep too small" not in (folder / "pump.log").read_text().lower():
                raise
            print(f"* {side}: step collapsed on the grid, repeated at {FALLBACK_STEP * 1e12:.0f} ps")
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


def dc_table(context, code=CODE):
    """The nominal pump's sink and source DC currents over DC_POINTS at the code, from operating points."""
    table = pump_seeds.run_seed(context, pump_seeds.NOMINAL, 0.0, context["dir"] / "dc", codes=[code],
                                points=DC_POINTS)
    return {side: table[side][code] for side in SIDES}


def bench_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    return parser.parse_args()


def main():
    args = bench_arguments()
    started = time.time()
    context = snalp_sim.bench_context("pump", args.corner)
    context["dir"] = context["dir"] / "pump"
    vdd = context["vdd"]
    plan, stop = schedule()
    dc = dc_table(context)
    middle = DC_POINTS.index(0.35)
    print(f"* code {CODE}: DC sink {dc['sink'][middle] * 1e6:.3f} uA, source {dc['source'][middle] * 1e6:.3f} uA "
          f"at 0.35 V; {len(plan)} pulses a side, {stop * 1e9:.1f} ns, vctrl from "
          + ", ".join(f"{v:.2f} V ({side})" for side, v in VSTART.items()))

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        waves = dict(zip(SIDES, pool.map(lambda side: run_side(context, side, plan, stop), SIDES)))

    for side, pin in SIDES.items():
        wave = waves[side]
        rises, falls, charges = pulse_charges(wave["time"], wave[f"v({pin})"], wave["i(vhold)"], vdd, len(plan), stop)
        expected = expected_charges(wave["time"], wave["v(vctrl)"], rises, falls, DC_POINTS, dc[side])
        errors = charge_errors(side, charges, expected)
        widths = falls - rises
        for pulse, width, error in zip(plan, widths, errors):
            print(f"* {side} {pulse.kind} duty {pulse.duty:.3f}: width {width * 1e12:7.1f} ps, error {error:+6.2f}%")
        for kind in ("single", "train"):
            picked = [e for p, e in zip(plan, errors) if p.kind == kind]
            print(f"* {side} worst {kind}: {pump_measure.worst_magnitude(picked):+.2f}%")
        snalp_sim.print_figure(f"{side}_charge_err_pct", abs(pump_measure.worst_magnitude(errors)))
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
