#!/usr/bin/env python3
"""Cost of one whole-deck reference cycle: devices, time steps, Newton iterations and seconds, per corner."""

import argparse
import csv
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))

import numpy as np  # noqa: E402

import lock  # noqa: E402
import oscfit  # noqa: E402
import snalp_sim  # noqa: E402

# each attempt against the present deck: maximum step, and option lines added to run.sp
ATTEMPTS = {
    "present": (3e-12, ""),
    "step4": (4e-12, ""),
    "klu": (3e-12, ".option klu\n"),
    "klu_step4": (4e-12, ".option klu\n"),
}
USAGE = {
    "cpu_s": r"Total analysis time \(seconds\) = *([0-9.eE+-]+)",
    "iterations": r"Transient iterations = *([0-9]+)",
    "points": r"Transient timepoints = *([0-9]+)",
    "rejected": r"Rejected timepoints = *([0-9]+)",
    "load_s": r"Transient load time = *([0-9.eE+-]+)",
    "equations": r"Circuit Equations = *([0-9]+)",
}


def usage(log):
    values = {}
    for key, pattern in USAGE.items():
        found = re.findall(pattern, log)
        if not found:
            raise snalp_sim.SimulationError(f"rusage line for {key} missing from the log")
        values[key] = float(found[-1])
    return values


def device_count(cells_text, top="snalp_analog"):
    """Devices of the flattened top by kind (N for transistors), from the included netlists."""
    files = re.findall(r'\.include "([^"]+)"', cells_text)
    subckts, current = {}, None
    for path in files:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "nrcx":
                subckts[current].append(words)

    def count(name):
        totals = {}
        if name not in subckts:
            raise snalp_sim.SimulationError(f"subcircuit {name} not found")
        for words in subckts[name]:
            kind = words[0][0].lower()
            if kind == "x":
                child = next(w for w in reversed(words) if "=" not in w).lower()
                for key, value in count(child).items():
                    totals[key] = totals.get(key, 0) + value
            else:
                totals[kind] = totals.get(kind, 0) + 1
        return totals

    return count(top)


def tuned_preset(corner, workers, reuse):
    """The lock bench's presets at the corner, kept in preset.json for later attempts."""
    context = snalp_sim.bench_context("profile_cycle", corner)
    saved = context["dir"] / "preset.json"
    if reuse and saved.exists():
        return json.loads(saved.read_text())
    tuned = lock.tune(context, workers)
    band, vctrl, kvco = tuned["band"], tuned["vctrl"], tuned["kvco"]
    preset = {"band": band, "vctrl": vctrl, "code": lock.pump_code(kvco, context["vdd"]), "kvco": kvco}
    saved.write_text(json.dumps(preset))
    return preset


def profile(corner, attempt, cycles, preset):
    max_step, options = ATTEMPTS[attempt]
    context = snalp_sim.bench_context("profile_cycle", corner)
    context["dir"] = context["dir"] / attempt
    started = time.time()
    fb_edges = lock.first_pass(context, preset, max_step, options)
    start = usage((context["dir"] / "phase" / "lock.log").read_text())
    folder, log, _, tref = lock.moved_run(context, preset, "cycles", fb_edges, lock.START_MOVE_PS * 1e-12,
                                          cycles, max_step, options)
    full = usage(log)
    wave = lock.waveforms(folder)
    times, error = lock.cycle_errors(wave, context["vdd"], tref)
    lock.write_errors(folder / "errors.csv", times, error)

    # Steps are counted on the written time points of the cycles after the move. Iterations and seconds
    # are taken at the run's mean per step and per iteration, because CPU time swings with the load that
    # other runs put on the machine.
    inside = (wave["time"] > tref - lock.PERIOD / 2) & (wave["time"] <= tref + (cycles - 0.5) * lock.PERIOD)
    steps = np.count_nonzero(inside) / cycles
    iterations_per_step = full["iterations"] / full["points"]
    per_iteration = full["cpu_s"] / full["iterations"]
    return {
        "corner": corner,
        "attempt": attempt,
        "preset": preset,
        "devices": device_count((folder / "cells.sp").read_text()),
        "equations": full["equations"],
        "startup_cpu_s": start["cpu_s"],
        "startup_steps": start["points"],
        "cycle_cpu_s": steps * iterations_per_step * per_iteration,
        "steps_per_cycle": steps,
        "rejected_per_cycle": full["rejected"] * steps / full["points"],
        "iterations_per_step": iterations_per_step,
        "iteration_ms": per_iteration * 1e3,
        "load_share": full["load_s"] / full["cpu_s"],
        "errors_ps": error * 1e12,
        "wall_s": time.time() - started,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="corner to time (repeatable); default tt")
    parser.add_argument("--attempt", action="append", choices=sorted(ATTEMPTS), help="default: present")
    parser.add_argument("--cycles", type=int, default=8, help="reference cycles after the move")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--preset", choices=["tune", "saved", "fit"], default="tune",
                        help="tune: the lock bench's own band sweep at each corner; saved: the last one's result")
    args = parser.parse_args()
    corners = args.corner or ["tt"]
    attempts = args.attempt or ["present"]

    if args.preset == "fit":
        # the committed tt fit places every corner's run: only for the cost, which hardly depends on the band
        fit = oscfit.load("tt")
        band, vctrl = fit.lock_point(lock.N / lock.PERIOD)
        presets = {corner: {"band": band, "vctrl": vctrl, "code": 3} for corner in corners}
    else:
        presets = {corner: tuned_preset(corner, args.jobs, args.preset == "saved") for corner in corners}
    jobs = [(corner, attempt) for corner in corners for attempt in attempts]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: profile(job[0], job[1], args.cycles, presets[job[0]]), jobs))

    out = snalp_sim.ROOT / "build" / "dev" / "profile_cycle" / "profile.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "a", newline="") as handle:
        writer = csv.writer(handle)
        for result in results:
            errors = " ".join(f"{value:.3f}" for value in result["errors_ps"])
            writer.writerow([result[key] for key in ("corner", "attempt", "startup_cpu_s", "cycle_cpu_s",
                                                     "steps_per_cycle", "iterations_per_step", "iteration_ms",
                                                     "load_share", "wall_s")] + [errors])
    for result in results:
        preset = result["preset"]
        print(f"* {result['corner']} {result['attempt']}: band {preset['band']}, vctrl {preset['vctrl']:.4f} V, "
              f"code {preset['code']}; {result['devices']}, {result['equations']:.0f} equations")
        print(f"*   start-up {result['startup_cpu_s']:.1f} s in {result['startup_steps']:.0f} steps; a cycle "
              f"{result['cycle_cpu_s']:.1f} s, {result['steps_per_cycle']:.0f} steps "
              f"({result['rejected_per_cycle']:.0f} rejected), {result['iterations_per_step']:.2f} iterations a step, "
              f"{result['iteration_ms']:.2f} ms an iteration, device load {100 * result['load_share']:.0f}%")
        print(f"*   phase error (ps): {np.array2string(result['errors_ps'], precision=2)}; wall {result['wall_s']:.0f} s")
    for result in results:
        if result["attempt"] == "present":
            continue
        base = snalp_sim.ROOT / "build" / "dev" / "profile_cycle" / result["corner"] / "present" / "cycles" / "errors.csv"
        if not base.exists():
            print(f"* {result['corner']} {result['attempt']}: no run of the present deck to compare with")
            continue
        present = np.loadtxt(base, delimiter=",", skiprows=1, ndmin=2)[:, 1]
        if present.size != result["errors_ps"].size:
            raise snalp_sim.SimulationError(f"{base}: {present.size} cycles against {result['errors_ps'].size}")
        difference = np.max(np.abs(result["errors_ps"] - present))
        print(f"* {result['corner']} {result['attempt']}: largest phase error change {difference:.3f} ps")


if __name__ == "__main__":
    main()
