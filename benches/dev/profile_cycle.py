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
import loop  # noqa: E402
import oscfit  # noqa: E402
import snalp_sim  # noqa: E402

# each attempt against the present deck: maximum step, and option lines added to run.sp
ATTEMPTS = {
    "present": (lock.MAX_STEP, ""),
    "step2": (2e-12, ""),
    "step3": (3e-12, ""),
    "step4": (4e-12, ""),
    "klu": (lock.MAX_STEP, ".option klu\n"),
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


def tuned_preset(corner, reuse):
    """The lock bench's presets at the corner, kept in preset.json for later attempts."""
    context = snalp_sim.bench_context("profile_cycle", corner)
    saved = context["dir"] / "preset.json"
    if reuse and saved.exists():
        return json.loads(saved.read_text())
    tuned, preset, _ = lock.presets(context, context["vdd"])
    preset["kvco"] = tuned["kvco"]
    saved.write_text(json.dumps(preset))
    return preset


def profile(corner, attempt, cycles, preset):
    max_step, options = ATTEMPTS[attempt]
    context = snalp_sim.bench_context("profile_cycle", corner)
    context["dir"] = context["dir"] / attempt
    started = time.time()
    ic = lock.start_for(context, preset)
    fb_edges = lock.first_pass(context, preset, ic, max_step, options)
    start = usage((context["dir"] / "phase" / "lock.log").read_text())
    folder, log, _, tref = lock.moved_run(context, preset, ic, "cycles", fb_edges, lock.START_MOVE_PS * 1e-12,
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


def sign_figures(corner, attempt, preset, workers):
    """The lock bench's sign runs at one attempt's step: its printed figures and the phase errors."""
    max_step, options = ATTEMPTS[attempt]
    context = snalp_sim.bench_context("profile_cycle", corner)
    context["dir"] = context["dir"] / f"sign_{attempt}"
    res_scale, cap_scale = lock.corner_spreads(corner)
    _, c1, c2 = loop.filter_values(res_scale=res_scale, cap_scale=cap_scale)
    ic = lock.start_for(context, preset)
    fb_edges = lock.first_pass(context, preset, ic, max_step, options)
    moves = {"sign_later": lock.SIGN_MOVE_PS * 1e-12, "sign_earlier": -lock.SIGN_MOVE_PS * 1e-12}

    def run(item):
        name, move = item
        folder, _, tpre, _ = lock.moved_run(context, preset, ic, name, fb_edges, move, lock.SIGN_CYCLES,
                                            max_step, options)
        return name, lock.sign_figures(folder, context["vdd"], tpre, c1, c2)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        signs = dict(pool.map(run, moves.items()))
    wrong, judged, count = lock.sign_totals(signs)
    return {"wrong_sign_cycles": wrong, "judged_cycles": judged, "count_err": count,
            "errors_ps": np.concatenate([signs[name]["error"] for name in moves]) * 1e12,
            "margins_ps": np.concatenate([np.abs(signs[name]["error"] - signs[name]["before"]) for name in moves])
            * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="corner to time (repeatable); default tt")
    parser.add_argument("--attempt", action="append", choices=sorted(ATTEMPTS), help="default: present")
    parser.add_argument("--cycles", type=int, default=8, help="reference cycles after the move")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--preset", choices=["search", "saved", "fit"], default="search",
                        help="search: the lock bench's parked search at each corner; saved: the last one's result")
    parser.add_argument("--sign", action="store_true",
                        help="run the lock bench's two sign runs at each attempt and print its figures")
    args = parser.parse_args()
    corners = args.corner or ["tt"]
    attempts = args.attempt or ["present"]

    if args.preset == "fit":
        # the committed tt fit places every corner's run: only for the cost, which hardly depends on the band
        fit = oscfit.load("tt")
        band, vctrl = fit.lock_point(lock.N / lock.PERIOD)
        presets = {corner: {"band": band, "vctrl": vctrl, "code": 3} for corner in corners}
    else:
        presets = {corner: tuned_preset(corner, args.preset == "saved") for corner in corners}
    jobs = [(corner, attempt) for corner in corners for attempt in attempts]

    if args.sign:
        # an attempt's runs go one after another, so no more runs go at once than --jobs
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            figures = list(pool.map(lambda job: sign_figures(job[0], job[1], presets[job[0]], 1), jobs))
        for (corner, attempt), result in zip(jobs, figures):
            print(f"* {corner} {attempt} ({ATTEMPTS[attempt][0] * 1e12:.0f} ps): wrong_sign_cycles "
                  f"{result['wrong_sign_cycles']}, judged_cycles {result['judged_cycles']}, count_err "
                  f"{result['count_err']}, smallest margin over the 5 ps bar "
                  f"{np.min(np.abs(result['margins_ps'] - lock.SIGN_MARGIN_PS)):.2f} ps")
        for corner in corners:
            base = {attempt: result for (where, attempt), result in zip(jobs, figures) if where == corner}
            if "step2" in base:
                for attempt, result in base.items():
                    change = np.max(np.abs(result["errors_ps"] - base["step2"]["errors_ps"]))
                    print(f"* {corner} {attempt}: largest phase error change against 2 ps {change:.3f} ps")
        return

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
