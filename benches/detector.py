#!/usr/bin/env python3
"""Detector bench: net drive beyond the linear range and held states, on transistors against the model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import pump_seeds
import snalp_sim
from measure import MeasureError

ROOT = snalp_sim.ROOT
DECK = Path(__file__).resolve().parent / "detector.sp"
PARAMS = ROOT / "model" / "params"
MODEL_SOURCES = [ROOT / "model" / "rnm" / "snalp_fit_pkg.sv", ROOT / "model" / "rnm" / "rnm_detector_pump.sv",
                 ROOT / "tb" / "detector_tb.sv"]

REF_PERIOD = 4e-9
OFFSETS = (-0.30, -0.25, -0.12, -0.05, 0.05, 0.12, 0.25, 0.30)
OFFSET_N = 20                 # the lowest duty of any N, so the longest low time at 250 MHz
SLOW_N = (24, 23)             # the ring's slowest feedback, and the longest low time there
FAST_N = 16                   # the ring's fastest feedback, with vctrl at 0 V in the fastest band
FIRST_EDGE = 1e-9
EDGE = 20e-12
WARM_CYCLES = 2
TOGETHER_CYCLES = 4
# The end cases' phases fall anywhere against the reference. An edge at the end of the blind time, where
# the fit's figure and this deck's can differ by a few ps, moves one cycle's drive, so their windows
# hold at least 12 cycles and such a cycle stays near 10% of the drive.
SLOW_CYCLES = 12
TAIL = 0.5e-9
MAX_STEP = 5e-12
# The together case gives the reset width and set delay figures: 5 ps steps read its pulse 2.4 ps wide at tt.
FINE_STEP = 1e-12
MM_SIGMA = 0.015
SEED = 1

# A case fails its sign when its drive, in the model's direction, is under this share of the model's.
MIN_FRACTION = 0.5
# An output rise counts as set by its own input only if that input rose this long before it or less.
SET_WINDOW = 0.5e-9


@dataclass(frozen=True)
class Case:
    name: str
    fb_period: float
    fb_high: float            # fraction of the feedback period
    cycles: int               # reference cycles in the window
    judged: bool              # sign and drive against the model
    max_step: float = MAX_STEP

    @property
    def offset(self):
        return REF_PERIOD / self.fb_period - 1.0

    @property
    def start(self):
        return FIRST_EDGE + (WARM_CYCLES - 0.5) * REF_PERIOD

    @property
    def stop(self):
        return self.start + self.cycles * REF_PERIOD


# Divider duty

def pcount_high_cycles(p):
    """Prescaler cycles per frame with q1 high, from pcount.sp's next-state rule, starting at 100."""
    if p not in (4, 5, 6):
        raise ValueError(f"P = {p} is not counted")
    p0, p1 = (p - 4) & 1, (p - 4) >> 1
    u2 = 1 - p1
    q1, q2, q3 = 1, 0, 0
    high = 0
    for _ in range(p):
        high += q1
        q1, q2, q3 = int(not ((q2 and (u2 or not q1)) or (q3 and (p0 or p1)))), q1, q2
    if (q1, q2, q3) != (1, 0, 0):
        raise ValueError(f"P = {p}: the count does not return to its first state")
    return high


def divider_duty(n):
    """fb high time over its period in ring cycles: q1's first prescaler cycles, the first S of them by 5."""
    if not 16 <= n <= 24:
        raise ValueError(f"N = {n} is outside 16 to 24")
    p, s = n // 4, n % 4
    high = sum(5 if k < s else 4 for k in range(pcount_high_cycles(p)))
    return high / n


# Cases and stimulus

def committed_fit(corner):
    """The ring's slowest (band 0 at vctrl = VDD) and fastest (band 7 at 0 V) frequencies, and the model
    detector's reset and blind times, from the corner's committed fit."""
    path = PARAMS / f"{corner}.json"
    try:
        data = json.loads(path.read_text())
        bands = data["bands"]
        slow, fast = float(bands["0"][-1][1]) * 1e9, float(bands["7"][0][1]) * 1e9
        reset, blind = float(data["pfd"]["reset_ps"]) * 1e-12, float(data["pfd"]["blind_ps"]) * 1e-12
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise snalp_sim.SimulationError(f"no ring frequencies or detector times in {path}: {error}") from error
    if not 0 < slow < fast:
        raise snalp_sim.SimulationError(f"{path}: slowest {slow:.4g} Hz and fastest {fast:.4g} Hz are out of order")
    if not 0 < reset <= blind:
        raise snalp_sim.SimulationError(f"{path}: reset {reset:.4g} s and blind {blind:.4g} s are out of order")
    return {"slow_hz": slow, "fast_hz": fast, "reset": reset, "blind": blind}


def whole_slips(offset, tolerance=0.05):
    """The fewest reference cycles that hold a whole number of slips, one at least."""
    cycles = math.ceil(1 / abs(offset) - tolerance)
    while abs(cycles * abs(offset) - round(cycles * abs(offset))) > tolerance:
        cycles += 1
    return cycles


def cases(ring_slow_hz, ring_fast_hz):
    table = [Case("together", REF_PERIOD, divider_duty(OFFSET_N), TOGETHER_CYCLES, False, FINE_STEP)]
    for offset in OFFSETS:
        cycles = whole_slips(offset)
        table.append(Case(f"{offset * 100:+.0f}%", REF_PERIOD / (1 + offset), divider_duty(OFFSET_N), cycles, True))
    ends = [("slowest", n, ring_slow_hz) for n in SLOW_N] + [("fastest", FAST_N, ring_fast_hz)]
    for label, n, ring_hz in ends:
        period = n / ring_hz
        slip = 1 / abs(REF_PERIOD / period - 1)
        cycles = max(math.ceil(slip), SLOW_CYCLES)
        table.append(Case(f"{label} N={n}", period, divider_duty(n), cycles, True))
    return table


def clock_edges(period, high, first, stop):
    """(time, level) of a clock's edges at their 50% points from first until stop."""
    edges = []
    at = first
    while at < stop:
        edges += [(at, 1), (at + high * period, 0)]
        at += period
    return [edge for edge in edges if edge[0] < stop]


def stimulus(case):
    stop = case.stop + TAIL
    return clock_edges(REF_PERIOD, 0.5, FIRST_EDGE, stop), clock_edges(case.fb_period, case.fb_high, FIRST_EDGE, stop)


def pwl(edges, vdd):
    points = ["0 0"]
    for at, level in edges:
        before, after = (0.0, vdd) if level else (vdd, 0.0)
        points.append(f"{at - EDGE / 2:.6e} {before:g} {at + EDGE / 2:.6e} {after:g}")
    return "pwl(" + " ".join(points) + ")"


def case_text(case, vdd):
    ref, fb = stimulus(case)
    return (f".param mm_sigma={MM_SIGMA:g}\n"
            f".param tstop={case.stop + TAIL:.6e} tmax={case.max_step:.3e}\n"
            f"vref ref_src 0 {pwl(ref, vdd)}\n"
            f"vfb fb_src 0 {pwl(fb, vdd)}\n")


def edge_file_text(case):
    ref, fb = stimulus(case)
    merged = sorted([(at, 0, level) for at, level in ref] + [(at, 1, level) for at, level in fb])
    return "".join(f"{at * 1e12:.4f} {which} {level}\n" for at, which, level in merged)


# Measurement

def read_wave(path, names=("time", "v(ref)", "v(fb)", "v(up)", "v(dn)")):
    """The run's waveform; a missing, empty or garbled file fails."""
    try:
        wave = snalp_sim.read_wrdata(path, list(names))
    except ValueError as error:
        raise snalp_sim.SimulationError(f"garbled waveform file {path}: {error}") from error
    if not all(np.all(np.isfinite(column)) for column in wave.values()) or np.any(np.diff(wave["time"]) < 0):
        raise snalp_sim.SimulationError(f"garbled waveform file {path}: a value is not a number or time goes back")
    return wave


def high_intervals(time, value, threshold):
    """[rise, fall] of every high stretch; a stretch open at either end of the record starts or ends there."""
    rises = measure.edge_times(time, value, threshold, rising=True)
    falls = measure.edge_times(time, value, threshold, rising=False)
    return intervals_from_edges(rises, falls, value[0] >= threshold, time[0], time[-1])


def intervals_from_edges(rises, falls, starts_high, first, last):
    rises = list(rises)
    falls = list(falls)
    if starts_high:
        rises.insert(0, first)
    if len(falls) < len(rises):
        falls.append(last)
    if len(rises) != len(falls):
        raise MeasureError(f"{len(rises)} rises and {len(falls)} falls do not pair")
    spans = np.array(list(zip(rises, falls)), dtype=float).reshape(-1, 2)
    if np.any(spans[:, 1] < spans[:, 0]) or np.any(spans[1:, 0] < spans[:-1, 1]):
        raise MeasureError("edges do not alternate")
    return spans


def high_time(spans, start, stop):
    if stop <= start:
        raise MeasureError("the window is empty")
    spans = np.asarray(spans, dtype=float).reshape(-1, 2)
    return float(np.sum(np.clip(np.minimum(spans[:, 1], stop) - np.maximum(spans[:, 0], start), 0.0, None)))


def net_drive(up, dn, start, stop, period):
    """Mean of up's high time minus dn's per reference period, and each side's duty."""
    width = stop - start
    up_time, dn_time = high_time(up, start, stop), high_time(dn, start, stop)
    return (up_time - dn_time) / (width / period), up_time / width, dn_time / width


def lost_states(own, other, own_input_rises, start, stop, record_end):
    """Pulses rising in [start, stop) that fell while the other output never rose to meet them, or rose
    with no edge of their own input in the SET_WINDOW before."""
    own_input_rises = np.asarray(own_input_rises, dtype=float)
    lost = 0
    for rise, fall in np.asarray(own, dtype=float).reshape(-1, 2):
        if not start <= rise < stop:
            continue
        if not np.any((own_input_rises <= rise) & (own_input_rises >= rise - SET_WINDOW)):
            lost += 1
            continue
        if fall >= record_end:
            continue
        met = any(o_rise < fall and o_fall > rise for o_rise, o_fall in np.asarray(other).reshape(-1, 2))
        if not met:
            lost += 1
    return lost


def set_delays(input_rises, output_spans):
    """Delay from each input edge to the output rise it set."""
    input_rises = np.asarray(input_rises, dtype=float)
    delays = []
    for rise in np.asarray(output_spans, dtype=float).reshape(-1, 2)[:, 0]:
        before = input_rises[(input_rises <= rise) & (input_rises >= rise - SET_WINDOW)]
        if before.size:
            delays.append(rise - before[-1])
    if not delays:
        raise MeasureError("no output rise follows its input edge")
    return np.array(delays)


def reset_width(up, dn, start, stop):
    """Mean width of the up and dn pulses that rose together in [start, stop), as model/fit.py takes it."""
    widths = []
    for spans in (up, dn):
        spans = np.asarray(spans, dtype=float).reshape(-1, 2)
        keep = (spans[:, 0] >= start) & (spans[:, 0] < stop)
        if not np.any(keep):
            raise MeasureError("no pulse to take a reset width from")
        widths.append(float(np.mean(spans[keep, 1] - spans[keep, 0])))
    return 0.5 * sum(widths)


def drive_error_pct(transistor, model):
    """|transistor - model| as a percent of the model's drive."""
    if model == 0 or not (np.isfinite(transistor) and np.isfinite(model)):
        raise MeasureError("the model's drive is zero or not a number")
    return abs(transistor - model) / abs(model) * 100.0


def worst_case(errors):
    """(name, value) of the largest error over {name: value}."""
    if not errors or not all(np.isfinite(value) for value in errors.values()):
        raise MeasureError("no finite errors to pick from")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def drive_short(case, transistor, model):
    """True when the drive has the wrong sign or under MIN_FRACTION of the model's."""
    expected = 1.0 if case.offset < 0 else -1.0
    if expected * model <= 0:
        raise MeasureError(f"{case.name}: the model's drive {model:.4g} has the wrong sign")
    return expected * transistor < MIN_FRACTION * expected * model


def parse_model_log(text, first, last):
    """up and dn spans from the testbench's change lines; a log without them or with a fault fails."""
    if re.search(r"^(FATAL|ERROR|%Error|%Fatal)", text, re.M) or not re.search(r"^edges = \d+", text, re.M):
        raise snalp_sim.SimulationError("model run did not finish cleanly")
    spans = {}
    for name in ("up", "dn"):
        changes = [(float(at) * 1e-12, int(level)) for at, level in re.findall(rf"^{name} (\S+) ([01])$", text, re.M)]
        if not changes:
            raise snalp_sim.SimulationError(f"model run printed no {name} change")
        rises = [at for at, level in changes if level == 1]
        falls = [at for at, level in changes if level == 0 and at > first]
        spans[name] = intervals_from_edges(rises, falls, False, first, last)
    return spans["up"], spans["dn"]


# Runs

def run_transistors(context, case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(pump_seeds.seeded_header(context["header"], SEED))
    (folder / "cells.sp").write_text(context["cells"])
    (folder / "case.sp").write_text(case_text(case, context["vdd"]))
    (folder / "detector.txt").unlink(missing_ok=True)
    snalp_sim.run_deck(DECK.read_text(), folder, "detector")
    return read_wave(folder / "detector.txt")


def build_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "detector_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise snalp_sim.SimulationError(f"iverilog failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return image


def run_model(image, case, reset, blind, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edges = folder / "edges.txt"
    edges.write_text(edge_file_text(case))
    result = subprocess.run(["vvp", "-n", str(image), f"+edges={edges}", f"+reset_ps={reset * 1e12:.4f}",
                             f"+blind_ps={blind * 1e12:.4f}"], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / "model.log").write_text(text)
    if result.returncode != 0:
        raise snalp_sim.SimulationError(f"model run of {case.name}: exit {result.returncode}, see {folder / 'model.log'}")
    return parse_model_log(text, 0.0, case.stop + TAIL)


def folder_name(case):
    return re.sub(r"[^a-z0-9]+", "_", case.name.lower().replace("+", "p").replace("-", "m")).strip("_")


def bench_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff (default build/dev/detector/CORNER)")
    return parser.parse_args()


def main():
    args = bench_arguments()
    started = time.time()
    context = snalp_sim.bench_context("detector", args.corner)
    if args.folder and "SIGNOFF_DIR" not in os.environ:
        context["dir"] = Path(args.folder).resolve()
    corner, vdd = context["corner"], context["vdd"]
    fit = committed_fit(corner)
    table = cases(fit["slow_hz"], fit["fast_hz"])
    print(f"# {corner}: seed {SEED} at {MM_SIGMA * 1e3:.0f} mV, ring from {fit['slow_hz'] / 1e9:.3f} GHz (band 0 "
          f"at VDD) to {fit['fast_hz'] / 1e9:.3f} GHz (band 7 at 0 V); model reset {fit['reset'] * 1e12:.1f} ps, "
          f"blind {fit['blind'] * 1e12:.1f} ps; committed fit")
    for case in table:
        print(f"# case {case.name}: fb {1e-6 / case.fb_period:.1f} MHz ({case.offset * 100:+.1f}%), "
              f"duty {case.fb_high * 100:.1f}%, {case.cycles} reference cycles")

    order = sorted(table, key=lambda case: -case.stop)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        waves = dict(zip([case.name for case in order],
                         pool.map(lambda case: run_transistors(context, case, context["dir"] / folder_name(case)),
                                  order)))

    threshold = vdd / 2
    measured = {}
    for case in table:
        wave = waves[case.name]
        t = wave["time"]
        up = high_intervals(t, wave["v(up)"], threshold)
        dn = high_intervals(t, wave["v(dn)"], threshold)
        ref_rises = measure.edge_times(t, wave["v(ref)"], threshold)
        fb_rises = measure.edge_times(t, wave["v(fb)"], threshold)
        lost = (lost_states(up, dn, ref_rises, case.start, case.stop, t[-1])
                + lost_states(dn, up, fb_rises, case.start, case.stop, t[-1]))
        measured[case.name] = {"up": up, "dn": dn, "ref": ref_rises, "fb": fb_rises, "lost": lost,
                               "drive": net_drive(up, dn, case.start, case.stop, REF_PERIOD)}

    together = table[0]
    spans = measured[together.name]
    width = reset_width(spans["up"], spans["dn"], together.start, together.stop)
    delay = max(float(np.mean(set_delays(spans["ref"], spans["up"]))),
                float(np.mean(set_delays(spans["fb"], spans["dn"]))))
    print(f"# reset width {width * 1e12:.1f} ps with both set, set delay {delay * 1e12:.1f} ps (together case)")

    image = build_model(context["dir"] / "model")
    errors, short = {}, 0
    for case in table:
        row = measured[case.name]
        model_up, model_dn = run_model(image, case, fit["reset"], fit["blind"],
                                       context["dir"] / "model" / folder_name(case))
        model = net_drive(model_up, model_dn, case.start, case.stop, REF_PERIOD)
        drive, up_duty, dn_duty = row["drive"]
        note = ""
        if case.judged:
            errors[case.name] = drive_error_pct(drive, model[0])
            if drive_short(case, drive, model[0]):
                short += 1
                note = "  SHORT"
            note = f"  err {errors[case.name]:6.1f}%" + note
        print(f"# {case.name:>14}: drive {drive * 1e12:+8.1f} ps/cycle (up {up_duty * 100:5.1f}%, dn "
              f"{dn_duty * 100:5.1f}%), model {model[0] * 1e12:+8.1f} (up {model[1] * 100:5.1f}%, dn "
              f"{model[2] * 100:5.1f}%), lost {row['lost']}{note}")

    name, worst = worst_case(errors)
    print(f"# largest drive error: {name}")
    snalp_sim.print_figure("wrong_sign_cases", short)
    snalp_sim.print_figure("model_drive_err_pct", worst)
    snalp_sim.print_figure("lost_states", sum(row["lost"] for row in measured.values()))
    snalp_sim.print_figure("set_delay_ps", delay * 1e12)
    snalp_sim.print_figure("reset_width_ps", width * 1e12)
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, MeasureError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
