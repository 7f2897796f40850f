#!/usr/bin/env python3
"""Each block's shortest bench at the crossing corners of benches/crossings.toml, tabled against the limits."""

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import snalp_sim

BENCHES = ["osc", "div", "out", "fit", "spe"]

# benches that are not benches/NAME.py run without arguments
SCRIPTS = {"fit": "model/fit.py"}
ARGUMENTS = {"fit": ["--corner", "{corner}", "--out", "{folder}/fit.json"], "div": ["--ends", "fast", "slow"],
             "spe": ["--corner", "{corner}", "--jobs", "2"]}
# div and out run their two ends side by side, spe two seeds at a time
PROCESSES = {"div": 2, "out": 2, "spe": 2}

ROOT = snalp_sim.ROOT
OUT = ROOT / "build" / "crossings"
STDERR_LINES = 12
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


@dataclass
class Run:
    corner: str
    bench: str
    status: int | None = None
    wall_s: float = 0.0
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    stderr: str = ""

    @property
    def failed(self):
        return bool(self.reasons())

    def reasons(self):
        if self.status is None:
            return ["not run"]
        reasons = [] if self.status == 0 else [f"exit {self.status}"]
        reasons += self.problems
        if not self.figures:
            reasons.append("no figures printed")
        return reasons


# figures and limits

def parse_figures(text):
    """Figures printed as "name = number", and the lines that look like figures but are not.

    Lines that start with * or # are the benches' notes, and lines without "=" are ignored."""
    figures, problems = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("*", "#")) or "=" not in line:
            continue
        match = FIGURE_LINE.match(line)
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            problems.append(f"garbled figure line: {line}")
        elif match.group(1) in figures:
            problems.append(f"figure {match.group(1)} printed twice")
        else:
            figures[match.group(1)] = value
    return figures, problems


def limit_rows(path=snalp_sim.LIMITS):
    """The limits' [[spec]] rows, by the figure each names."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = {}
    for row in table.get("spec", []):
        rows.setdefault(row["figure"], []).append(row)
    return rows


def margin(row, value):
    """Distance to the row's limit, positive when the limit is met."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    if not distances:
        raise ValueError(f"row {row['name']} has no min or max")
    return min(distances)


def limit_text(row):
    parts = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
    words = " and ".join(parts) + f" ({row['name']}"
    return words + (", stretch)" if row.get("stretch") else ")")


# the table

def number(value):
    return f"{value:.6g}"


def status_text(run):
    if run.status is None:
        return "not run"
    text = f"exit {run.status}, {run.wall_s:.0f} s"
    return f"failed, {text}" if run.failed else text


def figure_cell(run, name, row, corner):
    if run is None or name not in run.figures:
        return "failed" if run is None or run.failed else "not printed"
    text = number(run.figures[name])
    if row is not None:
        if "corners" in row and corner not in row["corners"]:
            text += " (not judged here)"
        else:
            text += f" ({margin(row, run.figures[name]):+.4g})"
    return text + (", run failed" if run.failed else "")


def results_table(runs, corners, benches, rows, command, wall_s=None):
    """results.md from the runs, in bench and corner order."""
    by_key = {(run.bench, run.corner): run for run in runs}
    made = f"Made by `{command}`" + (f" in {wall_s:.0f} s." if wall_s is not None else ".")
    lines = ["# Crossing corners", "", made, "",
             "Each cell is the printed figure, with the margin to the row's limit in parentheses "
             "(positive when met). A run that failed shows as failed, and its stderr is below.", "",
             "## Figures", "",
             f"| figure | limit | {' | '.join(corners)} |", f"|---|---|{'---|' * len(corners)}"]
    for bench in benches:
        ours = [by_key.get((bench, corner)) for corner in corners]
        names = list(dict.fromkeys(name for run in ours if run for name in run.figures))
        if not names:
            lines.append(f"| {bench}, no figures | | {' | '.join('failed' for _ in corners)} |")
        for name in names:
            for row in rows.get(f"{bench}.{name}", [None]):
                cells = [figure_cell(run, name, row, corner) for run, corner in zip(ours, corners)]
                lines.append(f"| {bench}.{name} | {limit_text(row) if row else ''} | {' | '.join(cells)} |")

    lines += ["", "## Runs", "", f"| bench | {' | '.join(corners)} |", f"|---|{'---|' * len(corners)}"]
    for bench in benches:
        cells = [status_text(by_key.get((bench, corner), Run(corner, bench))) for corner in corners]
        lines.append(f"| {bench} | {' | '.join(cells)} |")

    failed = [by_key[(bench, corner)] for bench in benches for corner in corners
              if (bench, corner) in by_key and by_key[(bench, corner)].failed]
    if failed:
        lines += ["", "## Failed runs"]
    for run in failed:
        lines += ["", f"### {run.bench} at {run.corner} ({status_text(run)})", ""]
        lines += [f"- {reason}" for reason in run.reasons()] + [""]
        tail = run.stderr.strip().splitlines()[-STDERR_LINES:]
        lines += ["```"] + (tail or ["(stderr is empty)"]) + ["```"]
    return "\n".join(lines) + "\n"


def results_record(runs, corners, benches, command, wall_s=None):
    """results.json: every run's exit, reasons and figures, for the datasheet."""
    return {
        "command": command,
        "wall_s": wall_s,
        "corners": list(corners),
        "benches": list(benches),
        "runs": [{"bench": run.bench, "corner": run.corner, "status": run.status, "wall_s": run.wall_s,
                  "failed": run.failed, "reasons": run.reasons(), "figures": run.figures} for run in runs],
    }


# running

def cells_netlist():
    """The cells as bench_context includes them outside signoff."""
    return "".join(
        f'.include "{path}"\n' for path in sorted((ROOT / "netlists").glob("*.sp"))
        if not path.name.startswith(("wires_", "mismatch", "div.sp", "snalp_analog"))
    )


def write_corner(corner):
    """The header and cells that every run at the corner includes, written before any run starts."""
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(snalp_sim.corner_header(corner, seed=1))
    (folder / "cells.sp").write_text(cells_netlist())


def environment(corner, entry, folder):
    """signoff's variables for a command bench, so that every deck and log lands in the run's folder."""
    env = dict(os.environ)
    env.update({
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": entry["process"],
        "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_TEMP": str(entry["temp"]),
        "SIGNOFF_SEED": "1",
        "SIGNOFF_HEADER": str(OUT / corner / "header.sp"),
        "SIGNOFF_NETLIST": str(OUT / corner / "cells.sp"),
        "SIGNOFF_DIR": str(folder),
    })
    for key, value in entry.get("params", {}).items():
        env[f"SIGNOFF_{key.upper()}"] = str(value)
    return env


def command(bench, corner, folder):
    script = SCRIPTS.get(bench, f"benches/{bench}.py")
    arguments = [part.format(corner=corner, folder=folder) for part in ARGUMENTS.get(bench, [])]
    return [sys.executable, script] + arguments


def start(run, entry):
    folder = OUT / run.corner / run.bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    argv = command(run.bench, run.corner, folder)
    (folder / "command.txt").write_text(shlex.join(argv) + "\n")
    if not (ROOT / argv[1]).exists():
        run.status = 127
        run.stderr = f"no script {argv[1]}"
        (folder / "stderr.txt").write_text(run.stderr + "\n")
        return None
    stdout = open(folder / "stdout.txt", "w")
    stderr = open(folder / "stderr.txt", "w")
    process = subprocess.Popen(argv, cwd=ROOT, env=environment(run.corner, entry, folder),
                               stdout=stdout, stderr=stderr, text=True)
    return process, stdout, stderr, time.time()


def finish(run, process, started):
    folder = OUT / run.corner / run.bench
    run.status = process.returncode
    run.wall_s = time.time() - started
    run.figures, run.problems = parse_figures((folder / "stdout.txt").read_text(errors="replace"))
    run.stderr = (folder / "stderr.txt").read_text(errors="replace")


def progress(line):
    print(line, flush=True)


def weight(bench, jobs):
    return min(PROCESSES.get(bench, 1), jobs)


def run_all(corners, benches, jobs, log=progress):
    """Every bench at every corner, holding at most jobs ngspice runs at once.

    The two-process benches are queued first, because they are the longest, and the one-process
    benches fill the slot that they leave free."""
    table = snalp_sim.corners()
    for corner in corners:
        write_corner(corner)
    runs = [Run(corner, bench) for bench in benches for corner in corners]
    queue = sorted(runs, key=lambda run: -weight(run.bench, jobs))
    running = []
    began = time.time()

    def note(run, text):
        log(f"[{(time.time() - began) / 60:5.1f} min] {run.bench} at {run.corner}: {text}")

    while queue or running:
        busy = sum(weight(item[0].bench, jobs) for item in running)
        for run in list(queue):
            if busy + weight(run.bench, jobs) > jobs:
                continue
            queue.remove(run)
            started = start(run, table[run.corner])
            if started is None:
                note(run, run.stderr)
                continue
            running.append((run, *started))
            busy += weight(run.bench, jobs)
            note(run, "started")
        time.sleep(snalp_sim.POLL_S)
        for item in list(running):
            run, process, stdout, stderr, started = item
            if process.poll() is None:
                continue
            stdout.close()
            stderr.close()
            finish(run, process, started)
            running.remove(item)
            note(run, f"exit {run.status} after {run.wall_s:.0f} s" + (", failed" if run.failed else ""))
    return runs


def crossing_corners(path=snalp_sim.CROSSINGS):
    return [entry["name"] for entry in snalp_sim.corner_entries(path)]


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossing corners and table their figures.")
    parser.add_argument("--jobs", type=int, default=3,
                        help="ngspice runs at once; div and out count as two, and run alone below that")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    corners = crossing_corners()
    runs = run_all(corners, BENCHES, args.jobs)
    command_line = shlex.join(["python3"] + sys.argv)
    text = results_table(runs, corners, BENCHES, limit_rows(), command_line, time.time() - started)
    (OUT / "results.md").write_text(text)
    record = results_record(runs, corners, BENCHES, command_line, time.time() - started)
    (OUT / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    print(text, end="")
    failed = [run for run in runs if run.failed]
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs gave figures, table in {OUT / 'results.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (snalp_sim.SimulationError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
