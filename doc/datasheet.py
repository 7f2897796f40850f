#!/usr/bin/env python3
"""Writes doc/datasheet.md from stamped signoff reports, the crossings and the debug runs."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import design_state  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]
NOT_IN_RUN = "not in this run"
NO_NOTE = "no note yet"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
DEBUG_FOLDER = re.compile(r"^(spe|spur)-(.+)-h(\d+)$")

# Where a figure comes from follows from its bench, and for the lock benches from the run that prints it:
# transistors are the schematic netlists, fitted is the settling run with a ring and dividers fitted to the
# bench's own tuning sweep, and model is the loop model on block fits measured at the corner.
SOURCES = {
    "osc": "transistors",
    "div": "transistors",
    "out": "transistors",
    "pump": "transistors",
    "bias": "transistors",
    "spe": "transistors",
    "spur": "transistors, with the ring's measured gain",
    "agree": "model against transistors",
    "detector": "transistors against the model's detector",
    "model": "model",
    "logic": "model, with the RTL",
    "flow": "routed logic, OpenSTA at each cell corner alone",
}
FIGURE_SOURCES = {
    "lock.wrong_sign_cycles": "transistors (sign runs)",
    "lock.judged_cycles": "transistors (sign runs)",
    "lock.judged_min_run_cycles": "transistors (sign runs)",
    "lock.count_err": "transistors (sign runs)",
    "lock.start_err_ps": "fitted ring and dividers",
    "lock.phase_hold_ps": "fitted ring and dividers",
    "lock.settled_err_ps": "fitted ring and dividers",
    "lock.drift_ps": "fitted ring and dividers",
    "lock_tt.count_err": "transistors (run in lock)",
    "lock_tt.power_mw": "transistors (run in lock)",
    "lock_tt.start_err_ps": "fitted ring and dividers",
    "lock_tt.phase_hold_ps": "fitted ring and dividers",
    "model.bw_min_seeds_mhz": "model, at the seeds' transistor pump currents",
    "model.bw_max_seeds_mhz": "model, at the seeds' transistor pump currents",
    "model.pm_min_seeds_deg": "model, at the seeds' transistor pump currents",
    "model.rj_ps": "model, from schematic sensitivities (estimate)",
    "logic.unknown_outputs": "RTL in Icarus",
}
SUPPLY_FIGURES = [
    ("osc.kvdd_mhz_per_mv", "ring frequency against supply", "MHz/mV"),
    ("model.supply_step_peak_ps", "peak phase error after a supply step", "ps"),
    ("model.supply_step_for_30ps_mv", "supply step that gives 30 ps of phase error", "mV"),
]
DEBUG_FIGURES = {
    "spe": [("spe_ps", "static phase error, worst of the seeds (ps)"),
            ("idle_error_mv", "idle node less vctrl, worst (mV)")],
    "spur": [("spur_dbc", "reference spur, worst of the seeds (dBc)"),
             ("idle_error_mv", "idle node less vctrl, worst (mV)")],
}
# each debug figure's change between its last two windows, with the floor over which the bench extends a run
# (the benches' own CHANGE_FLOOR and CHANGE_FLOOR_DB), and the runs it extended
DEBUG_SETTLE = {"spe": ("spe_change_ps", 0.5, "ps"), "spur": ("spur_change_db", 0.5, "dB")}
HOLD_AGREEMENT = 0.10   # two holds agree when the figure moves by at most 10% (of the sideband's amplitude for a spur)
PLOTS = [
    ("tuning.png", "Tuning curves at the four corners", "osc bench, transistors"),
    ("lock.png", "Settling runs of the lock bench at the four corners", "lock bench, fitted ring and dividers"),
    ("phase_noise.png", "Phase noise by source at the worst corner", "model bench, from schematic sensitivities"),
]
# the flow bench's figures in the logic's layout section, as printed, with their labels and units
FLOW_FIGURES = [
    ("route_violations", "violations after detailed routing", ""),
    ("setup_slack_slow_ps", "setup slack, slow corner", "ps"),
    ("setup_slack_fast_ps", "setup slack, fast corner", "ps"),
    ("hold_slack_slow_ps", "hold slack, slow corner", "ps"),
    ("hold_slack_fast_ps", "hold slack, fast corner", "ps"),
    ("derate_late_pct", "late derate read back from the timer", "%"),
    ("derate_early_pct", "early derate read back from the timer", "%"),
    ("cells", "cells, taps and ties counted", ""),
    ("cell_area_um2", "cell area", "um2"),
    ("utilization_pct", "core utilisation", "%"),
    ("cpu_s", "core-seconds of the flow and the timing", "s"),
    ("wall_s", "wall time", "s"),
]
LAYOUT_PICTURE = ROOT / "doc" / "logic_layout.png"
PIN_NOTES = {
    "ref_clk": "reference clock, 250 MHz",
    "fb": "feedback clock from the divider, to the logic",
    "above": "control comparator output (vctrl above the ladder tap)",
    "band0": "ring band select, bit 0", "band1": "ring band select, bit 1", "band2": "ring band select, bit 2",
    "icp0": "pump code, bit 0", "icp1": "pump code, bit 1", "icp2": "pump code, bit 2",
    "p0": "divider P code, bit 0", "p1": "divider P code, bit 1",
    "s0": "divider S code, bit 0", "s1": "divider S code, bit 1",
    "amp_en": "pump replica amplifier and servo enable (low in debug mode)",
    "pump_en": "pump enable",
    "cal_en": "calibration ladder switched onto vctrl",
    "tap0": "ladder tap, bit 0", "tap1": "ladder tap, bit 1", "tap2": "ladder tap, bit 2", "tap3": "ladder tap, bit 3",
    "out_sel": "output select (high selects the /2)",
    "clk_out": "output clock, through the buffer into the 20 fF load",
    "vdd": "supply, 0.665 to 0.735 V",
    "vss": "ground",
    "rst_n": "reset, active low",
    "reg_wr": "register write strobe",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_rdata": "register read data",
    "band": "ring band select",
    "icp": "pump code",
    "p": "divider P code",
    "s": "divider S code",
    "tap": "ladder tap",
}


class DatasheetError(Exception):
    pass


# reading the runs

def parse_figures(text):
    """{name: [values]} of the lines "name = number", as signoff reads them; a garbled value is None."""
    figures = {}
    for line in text.splitlines():
        if line.lstrip().startswith(("#", "*")):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        if match.group(3).strip() == "bytes.":
            continue
        figures.setdefault(match.group(1).lower(), []).append(value)
    return figures


def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what}") from None
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable {what} ({error})") from None


def read_stamp(folder):
    try:
        return design_state.read(folder)
    except design_state.StampError as error:
        raise DatasheetError(str(error)) from None


class Figures:
    """Figures of one bench at one corner, with the log they came from."""

    def __init__(self, log):
        self.log = log
        self.values = parse_figures(log.read_text(errors="replace"))

    def get(self, name):
        """The values printed under name, or None when none was; a garbled value fails."""
        values = self.values.get(name.lower())
        if values is None:
            return None
        if any(value is None for value in values):
            raise DatasheetError(f"{self.log}: the figure {name} is not a number")
        return values


class SignoffRun:
    """A stamped signoff report and the figures in its run folders."""

    def __init__(self, folder, expected_name):
        self.folder = Path(folder)
        self.report = load_json(self.folder / "report.json", "signoff report")
        for key in ("name", "verdict", "checks", "not_run"):
            if key not in self.report:
                raise DatasheetError(f"{self.folder / 'report.json'}: no {key} in the report")
        if self.report["name"] != expected_name:
            raise DatasheetError(f"{self.folder}: the report is of {self.report['name']}, not {expected_name}")
        self.stamp = read_stamp(self.folder)
        self.spec_ran = "spec" not in self.report["not_run"]
        if self.spec_ran and "spec" not in self.report["checks"]:
            raise DatasheetError(f"{self.folder / 'report.json'}: the spec check ran but has no section")
        spec = self.report["checks"].get("spec", {})
        if self.spec_ran and not isinstance(spec.get("items"), list):
            raise DatasheetError(f"{self.folder / 'report.json'}: the spec check has no items")
        self.items = {item["name"]: item for item in spec.get("items", [])}
        self.notes = spec.get("notes", [])
        self.benches = {}
        for log in sorted((self.folder / "spec").glob("*/*/command.log")) + sorted((self.folder / "spec").glob("*/*/run.log")):
            bench, corner = log.parent.parent.name, log.parent.name
            if corner in CORNERS:
                self.benches[(bench, corner)] = Figures(log)
        self.check_values_csv()

    @property
    def partial(self):
        only = [note for note in self.notes if note.startswith("only the rows")]
        return bool(self.report["not_run"]) or bool(only)

    def figure(self, name, corner):
        """The values of BENCH.NAME at corner: None when the bench did not run there, [] when it printed none."""
        bench, _, quantity = name.rpartition(".")
        figures = self.benches.get((bench, corner))
        if figures is None:
            return None
        return figures.get(quantity) or []

    def check_values_csv(self):
        """signoff's own table of row values, where there is one, must agree with the logs."""
        path = self.folder / "spec" / "values.csv"
        if not path.exists():
            return
        rows = {row["name"]: row for row in limit_rows()}
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                row = rows.get(line["row"])
                corner = line["where"]
                if row is None or corner not in CORNERS:
                    continue
                printed = self.figure(row["figure"], corner) or []
                if not any(math.isclose(float(line["value"]), value, rel_tol=1e-9, abs_tol=1e-12) for value in printed):
                    raise DatasheetError(f"{path}: {line['row']} at {corner} is {line['value']}, which the run's "
                                         f"log does not print")


class CrossingsRun:
    def __init__(self, folder):
        self.folder = Path(folder)
        record = load_json(self.folder / "results.json", "crossings results")
        for key in ("command", "corners", "runs"):
            if key not in record:
                raise DatasheetError(f"{self.folder / 'results.json'}: no {key} in the results")
        self.record = record
        self.stamp = read_stamp(self.folder)
        self.corners = record["corners"]
        self.runs = {}
        for run in record["runs"]:
            figures = run.get("figures")
            if not isinstance(figures, dict) or any(not isinstance(value, (int, float)) for value in figures.values()):
                raise DatasheetError(f"{self.folder / 'results.json'}: garbled figures of {run.get('bench')} at "
                                     f"{run.get('corner')}")
            self.runs[(run["bench"], run["corner"])] = run


class DebugRun:
    def __init__(self, folder):
        self.folder = Path(folder)
        match = DEBUG_FOLDER.match(self.folder.name)
        if not match:
            raise DatasheetError(f"{self.folder}: a debug folder is named BENCH-CORNER-hHOLD")
        self.bench, self.corner, self.hold = match.group(1), match.group(2), int(match.group(3))
        summary = load_json(self.folder / "summary.json", "debug summary")
        if not isinstance(summary, dict):
            raise DatasheetError(f"{self.folder / 'summary.json'}: not a table of figures")
        figures = summary.get("figures", summary)
        for key, label in (("corner", self.corner), ("hold_cycles", self.hold)):
            if key in summary and summary[key] != label:
                raise DatasheetError(f"{self.folder}: the summary says {key} {summary[key]}, the folder {label}")
        self.figures = {}
        for name, value in figures.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if not math.isfinite(value):
                raise DatasheetError(f"{self.folder / 'summary.json'}: {name} is not a number")
            self.figures[name.removeprefix("debug_")] = float(value)
        self.stamp = read_stamp(self.folder)


def debug_runs(folder):
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not folders:
        raise DatasheetError(f"{folder}: no debug runs")
    return [DebugRun(path) for path in folders]


def refuse_mixed(named):
    """named is [(label, stamp)]; every stamp must hold the same design state."""
    states = {stamp["design_state"] for _, stamp in named}
    if len(states) != 1:
        lines = [f"  {label}: {design_state.short(stamp)}" for label, stamp in named]
        raise DatasheetError("the runs are of different designs (netlists/ and rtl/ differ):\n" + "\n".join(lines))
    return states.pop()


# limits and margins

def limit_rows(limits=ROOT / "signoff" / "snalp.limits.toml", config=ROOT / "signoff" / "snalp.toml"):
    rows = []
    for path in (limits, config):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def margin(row, value):
    distances = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not distances:
        raise DatasheetError(f"row {row['name']} has no min or max")
    return min(distances)


def scale(row):
    """What a margin is divided by to compare rows: the limit's size, or one unit for a limit of 0."""
    bounds = [abs(row[key]) for key in ("min", "max") if key in row]
    return max(bounds) if bounds and max(bounds) > 0 else 1.0


def limit_text(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts)


def row_corners(row):
    return row.get("corners", CORNERS)


def source_of(figure):
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.rpartition(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"no source rule for the bench of {figure}: add it to SOURCES")
    return SOURCES[bench]


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def number(value):
    return f"{value:.4g}"


def row_value(run, row, corner):
    """(value, margin) at corner, or a text saying why there is none."""
    if run is None:
        return NOT_IN_RUN
    values = run.figure(row["figure"], corner)
    if values is None:
        return NOT_IN_RUN
    if not values:
        return "not printed (run failed)"
    value = worst(row, values)
    return value, margin(row, value)


def table_text(text):
    """Text for a Markdown table cell: a pipe in it would end the cell."""
    return text.replace("|", "\\|")


def cell(result):
    if isinstance(result, str):
        return result
    value, distance = result
    return f"{number(value)} ({distance:+.3g}{', unmet' if distance < 0 else ''})"


# the sections

def readme_parts(readme):
    text = readme.read_text()
    body = text.split("\n", 1)[1]
    opening = body.split("\n## ", 1)[0].strip()
    diagram = re.search(r"\n## Block diagram\n+(```.*?```)", text, re.S)
    registers = re.search(r"(\| addr \| register \|.*?)\n\n", text, re.S)
    if not opening or not diagram or not registers:
        raise DatasheetError(f"{readme}: no opening, block diagram or register table")
    return opening, diagram.group(1), registers.group(1)


def analog_pins(path):
    text = Path(path).read_text()
    match = re.search(r"(?im)^\.subckt\s+snalp_analog\s+(.*?)\n(?!\+)", text + "\n", re.S)
    if not match:
        raise DatasheetError(f"{path}: no .subckt snalp_analog")
    return re.sub(r"\n\+", " ", match.group(1)).split()


def logic_pins(path):
    text = Path(path).read_text()
    match = re.search(r"module\s+snalp_ctrl\s*#\s*\(.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module snalp_ctrl")
    pins = []
    for line in match.group(1).splitlines():
        port = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", line)
        if port:
            pins.append((port.group(3), port.group(1), port.group(2) or ""))
    if not pins:
        raise DatasheetError(f"{path}: snalp_ctrl has no ports")
    return pins


def runs_table(runs):
    lines = ["| run | folder | command | design state | git commit | tree | verdict |", "|---|---|---|---|---|---|---|"]
    for label, folder, stamp, verdict in runs:
        clean = {True: "clean", False: "uncommitted changes", None: "unknown"}[stamp.get("git_clean")]
        command = f"`{stamp['command']}`" if stamp.get("command") else "not recorded"
        lines.append(f"| {label} | `{Path(folder).as_posix()}` | {command} | `{stamp['design_state'][:16]}` | "
                     f"{(stamp.get('git_commit') or 'none')[:10]} | {clean} | {verdict} |")
    return lines


def rows_table(run, rows, notes=None):
    """The rows at the four corners; notes (row name to text) fill the last column."""
    notes = notes or {}
    lines = [f"| row | limit | unit | {' | '.join(CORNERS)} | from | signoff | note |", "|---" * (len(CORNERS) + 6) + "|"]
    for row in rows:
        cells = [cell(row_value(run, row, corner)) if corner in row_corners(row) else "" for corner in CORNERS]
        measured = any(not isinstance(row_value(run, row, corner), str) for corner in row_corners(row))
        item = run.items.get(row["name"])
        judged = item["status"] if item else "not judged in this run" if measured else NOT_IN_RUN
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
                     f"{source_of(row['figure']) if measured else ''} | {judged} | {table_text(notes.get(row['name'], ''))} |")
    return lines


def wire_changes(one, two, rows):
    """[(relative change, row, corner, margin 1x, margin 2x)] for every row measured in both runs."""
    changes = []
    for row in rows:
        for corner in row_corners(row):
            first, second = row_value(one, row, corner), row_value(two, row, corner)
            if isinstance(first, str) or isinstance(second, str):
                continue
            changes.append(((second[1] - first[1]) / scale(row), row, corner, first[1], second[1]))
    return sorted(changes, key=lambda change: change[0])


def wires_section(one, two, rows, notes):
    lines = ["## Wire load 2x", ""]
    if two is None:
        return lines + ["The 2x run is not in this run set.", ""]
    lines += ["Each margin is the distance to the limit, positive when met. The change is the 2x margin less the "
              "1x one, divided by the size of the limit (by one unit where the limit is 0), so rows of "
              "different units can be ranked.", "",
              f"| row | limit | {' | '.join(f'{corner} 1x | {corner} 2x' for corner in CORNERS)} |",
              "|---|---|" + "---|" * (2 * len(CORNERS))]
    for row in rows:
        cells = []
        for corner in CORNERS:
            if corner not in row_corners(row):
                cells += ["", ""]
                continue
            cells += [cell(row_value(one, row, corner)), cell(row_value(two, row, corner))]
        lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {' | '.join(cells)} |")

    changes = wire_changes(one, two, rows)
    lines += ["", "### Rows that lose most", ""]
    if not changes:
        return lines + ["No row was measured in both runs.", ""]
    lines += ["| row | corner | margin 1x | margin 2x | change (of the limit) | why |", "|---|---|---|---|---|---|"]
    seen = set()
    for relative, row, corner, first, second in changes:
        if relative >= 0 or row["name"] in seen:
            continue
        seen.add(row["name"])
        lines.append(f"| {row['name']} | {corner} | {first:+.3g} | {second:+.3g} | {relative * 100:+.1f}% | "
                     f"{table_text(notes.get(row['name'], NO_NOTE))} |")
    if not seen:
        lines.append("| no row lost margin | | | | | |")
    return lines + [""]


def crossings_section(crossings, rows, notes=None):
    """notes is {corner: {"bench.figure": text}}; a note goes after its cell, and a note for a cell that the
    table does not print fails."""
    notes = notes or {}
    lines = ["## Crossing corners", ""]
    if crossings is None:
        return lines + ["The crossings are not in this run set.", ""]
    shown = set()
    corners = crossings.corners
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)
    lines += [f"Made by `{crossings.record['command']}`. Each cell is the figure with its margin.", "",
              f"| figure | limit | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
    benches = list(dict.fromkeys(bench for bench, _ in crossings.runs))
    for bench in benches:
        names = list(dict.fromkeys(name for (other, _), run in crossings.runs.items() if other == bench
                                   for name in run["figures"]))
        for name in names:
            for row in by_figure.get(f"{bench}.{name}", []):
                if row.get("stretch") or "corners" in row:
                    continue
                cells = []
                for corner in corners:
                    run = crossings.runs.get((bench, corner))
                    if run is None or name not in run["figures"]:
                        cells.append(NOT_IN_RUN if run is None else "not printed")
                        continue
                    value = run["figures"][name]
                    note = notes.get(corner, {}).get(f"{bench}.{name}")
                    shown.add((corner, f"{bench}.{name}"))
                    cells.append(cell((value, margin(row, value))) + (", run failed" if run["failed"] else "")
                                 + (f"; {table_text(note)}" if note else ""))
                lines.append(f"| {bench}.{name} | {limit_text(row)} {row.get('unit', '')} | {' | '.join(cells)} |")
    unshown = sorted(f"{corner} {figure}" for corner, figures in notes.items() for figure in figures
                     if (corner, figure) not in shown)
    if unshown:
        raise DatasheetError(f"notes for crossing cells that the table does not print: {', '.join(unshown)}")
    failed = [run for run in crossings.runs.values() if run["failed"]]
    if failed:
        lines += ["", "Runs that failed: " + ", ".join(f"{run['bench']} at {run['corner']} "
                                                        f"({'; '.join(run['reasons'])})" for run in failed) + "."]
    return lines + [""]


def hold_spread(bench, short, long):
    """How far a debug figure moves from the shorter hold to the longer, as a fraction of the shorter hold's:
    the static phase error in ps, the spur as the sideband's amplitude from its dBc."""
    if bench == "spur":
        return 10 ** (abs(long - short) / 20) - 1
    if short == 0:
        raise DatasheetError(f"a {bench} figure of 0 at the shorter hold cannot be compared")
    return abs(long - short) / abs(short)


def hold_agreements(debug):
    """[(bench, corner, shorter hold, longer hold, spread or None)] where a bench ran at two or more holds at one
    corner; the spread is None when a run lacks the figure."""
    found = []
    groups = {}
    for run in debug:
        groups.setdefault((run.bench, run.corner), []).append(run)
    for (bench, corner), runs in sorted(groups.items()):
        if len(runs) < 2:
            continue
        runs = sorted(runs, key=lambda run: run.hold)
        short, long = runs[0], runs[-1]
        name = DEBUG_FIGURES[bench][0][0]
        spread = None
        if name in short.figures and name in long.figures:
            spread = hold_spread(bench, short.figures[name], long.figures[name])
        found.append((bench, corner, short.hold, long.hold, spread))
    return found


def settle_cell(run):
    change_name, floor, unit = DEBUG_SETTLE[run.bench]
    change, extended = run.figures.get(change_name), run.figures.get("extended_runs")
    if change is None:
        return NOT_IN_RUN
    text = f"{number(change)} {unit}" + (f", {number(extended)} extended" if extended is not None else "")
    return text + (" (still moving)" if change > floor else "")


def debug_section(debug):
    lines = ["## Debug mode", ""]
    if debug is None:
        return lines + ["The debug runs are not in this run set.", ""]
    lines += ["With `amp_en` low (CTRL bit 1) the pump runs without its replica servo and idle follower, and a "
              "divider switched in by that bit holds the idle node near VDD/2, so the idle node's error is mostly the "
              "control voltage's distance from that level. These "
              "figures are reported and not bound by the specification. Each point is held for the given "
              "number of reference cycles (transistors). The last change is the figure's change between the "
              "run's last two windows; a run that still moves by more than "
              f"{DEBUG_SETTLE['spe'][1]} ps or {DEBUG_SETTLE['spur'][1]} dB after its extension is still moving.", "",
              "| bench | corner | hold (cycles) | figure | idle node error (mV) | last change, runs extended | run |",
              "|---|---|---|---|---|---|---|"]
    for run in sorted(debug, key=lambda run: (run.bench, CORNERS.index(run.corner) if run.corner in CORNERS else 9,
                                             run.hold)):
        (name, label), (idle_name, _) = DEBUG_FIGURES[run.bench]
        value = run.figures.get(name)
        idle = run.figures.get(idle_name)
        shown = f"{label}: {number(value)}" if value is not None else f"{label}: {NOT_IN_RUN}"
        lines.append(f"| {run.bench} | {run.corner} | {run.hold} | {shown} | "
                     f"{number(idle) if idle is not None else NOT_IN_RUN} | {settle_cell(run)} | `{run.folder.name}` |")
    lines.append("")
    for bench in DEBUG_FIGURES:
        missing = [corner for corner in CORNERS if not any(run.bench == bench and run.corner == corner for run in debug)]
        if missing:
            lines += [f"{bench} has no debug run at {', '.join(missing)} in this run set.", ""]
    agreements = hold_agreements(debug)
    if not agreements:
        return lines + ["No bench ran at two holds at one corner, so this run set does not show whether the debug "
                        "figures follow the hold.", ""]
    follows = undecided = False
    for bench, corner, short, long, spread in agreements:
        if spread is None:
            undecided = True
            lines.append(f"- {bench} at {corner}, {short} and {long} cycles: not compared, a run lacks the figure.")
        elif spread > HOLD_AGREEMENT:
            follows = True
            lines.append(f"- {bench} at {corner}, {short} and {long} cycles: {spread * 100:.1f}% apart, over the "
                         f"{HOLD_AGREEMENT * 100:.0f}%.")
        else:
            lines.append(f"- {bench} at {corner}, {short} and {long} cycles: {spread * 100:.1f}% apart, within the "
                         f"{HOLD_AGREEMENT * 100:.0f}%.")
    lines.append("")
    if undecided and not follows:
        lines += ["A pair of holds could not be compared, so this run set does not decide whether the debug figures "
                  "follow the hold.", ""]
    elif follows:
        lines += ["So these figures follow the bench's hold: they describe the bench as well as the part.", ""]
    else:
        lines += [f"So the figures do not follow the hold, within the {HOLD_AGREEMENT * 100:.0f}%.", ""]
    return lines


def supply_section(run):
    lines = ["## Supply pushing", "", f"| figure | unit | {' | '.join(CORNERS)} | from |", "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for figure, label, unit in SUPPLY_FIGURES:
        cells = []
        for corner in CORNERS:
            values = run.figure(figure, corner)
            cells.append(NOT_IN_RUN if not values else ", ".join(number(value) for value in values))
        lines.append(f"| {label} (`{figure}`) | {unit} | {' | '.join(cells)} | {source_of(figure)} |")
    return lines + [""]


class PowerRun:
    def __init__(self, folder):
        self.folder = Path(folder)
        record = load_json(self.folder / "power.json", "power by block")
        blocks = record.get("blocks")
        if not isinstance(blocks, dict) or not blocks or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                for value in blocks.values()):
            raise DatasheetError(f"{self.folder / 'power.json'}: no power by block")
        if record.get("corner") != "tt":
            raise DatasheetError(f"{self.folder / 'power.json'}: not a run at tt")
        self.record = record
        self.stamp = read_stamp(self.folder)


def power_section(power):
    lines = ["## Power by block at tt", ""]
    if power is None:
        return lines + ["Power by block is not in this run set (`make power`). The whole loop's power at 5.0 GHz "
                        "in lock is the row `power` above.", ""]
    record = power.record
    blocks = record["blocks"]
    lines += [f"Supply power of each block, averaged over {record.get('cycles', '?')} reference cycles in lock at "
              f"5.0 GHz and tt, from a 0 V source in each block's vdd (transistors, `{power.folder.as_posix()}`). "
              f"The filter has no supply pin.", "", "| block | power (uW) |", "|---|---|"]
    lines += [f"| {name} | {value * 1e6:.1f} |" for name, value in sorted(blocks.items(), key=lambda item: -item[1])]
    lines.append(f"| sum of the blocks | {sum(blocks.values()) * 1e6:.1f} |")
    if isinstance(record.get("supply_w"), (int, float)):
        lines.append(f"| whole supply | {record['supply_w'] * 1e6:.1f} |")
    return lines + [""]


def doc_link(path):
    """A picture's link from the datasheet: relative where it lies under doc/, else as given."""
    path = Path(path)
    return path.relative_to(ROOT / "doc").as_posix() if path.is_relative_to(ROOT / "doc") else str(path)


def flow_section(run, picture=LAYOUT_PICTURE):
    """The flow bench's figures (at its one folder, tt) and the picture of the routed logic."""
    lines = ["## The logic's layout", ""]
    printed = [(name, label, unit, run.figure(f"flow.{name}", "tt")) for name, label, unit in FLOW_FIGURES]
    if all(values is None for *_, values in printed):
        lines += ["The flow bench is not in this run set, so the logic's layout has no figures here.", ""]
    else:
        lines += ["The control logic through the kit's stock OpenROAD flow (`flow/run.sh`): synthesis at the slow "
                  "corner, repair at the slow and fast corners, then OpenSTA on the routed design with the flow's "
                  "parasitics, one corner loaded at a time, with the derate on cells and nets that the table reads back "
                  f"({source_of('flow.cells')}, 1x report's flow bench).", "",
                  "| figure | value | unit |", "|---|---|---|"]
        for name, label, unit, values in printed:
            text = NOT_IN_RUN if values is None else "not printed (run failed)" if not values else \
                ", ".join(f"{value:,.0f}" if value.is_integer() else number(value) for value in values)
            lines.append(f"| {label} (`flow.{name}`) | {text} | {unit} |")
        lines.append("")
    if Path(picture).exists():
        lines += ["The routed logic, drawn by `make layout-picture` (`flow/draw_layout.py`) from the GDS of the flow "
                  "run that the README names, not from this run set:",
                  "", f"![The routed control logic]({doc_link(picture)})", ""]
    else:
        lines += ["The picture of the routed logic is not drawn (`make layout-picture`).", ""]
    return lines


def plots_section(plots):
    lines = ["## Plots", ""]
    for name, title, source in PLOTS:
        path = plots / name
        if path.exists():
            lines += [f"{title} ({source}, drawn by `make plots` from the 1x report's run folders):", "",
                      f"![{title}]({doc_link(path)})", ""]
        else:
            lines += [f"{title}: not drawn for this run set.", ""]
    return lines


NOTE_SECTIONS = ("rows", "wires2x", "crossings")


def read_notes(path):
    """{"rows": {row: text}, "wires2x": {row: text}, "crossings": {corner: {"bench.figure": text}}}."""
    if path is None:
        return {}
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no notes file")
    with open(path, "rb") as handle:
        notes = tomllib.load(handle)
    unknown = [name for name in notes if name not in NOTE_SECTIONS]
    if unknown:
        raise DatasheetError(f"{path}: sections {', '.join(unknown)} are not among {', '.join(NOTE_SECTIONS)}")
    by_corner = notes.get("crossings", {})
    tables = [notes.get("rows", {}), notes.get("wires2x", {})]
    tables += list(by_corner.values()) if isinstance(by_corner, dict) else [by_corner]
    if any(not isinstance(table, dict) or not all(isinstance(value, str) for value in table.values())
           for table in tables):
        raise DatasheetError(f"{path}: every note is a string, keyed by row, or by corner and then bench.figure")
    return notes


def datasheet(one, two=None, crossings=None, debug=None, power=None, notes=None, command="make datasheet",
              readme=ROOT / "README.md", plots=ROOT / "doc" / "datasheet"):
    """The datasheet's text; refuses runs of different designs."""
    rows = limit_rows()
    named = [("1x spec check", one.stamp)]
    named += [("2x wires", two.stamp)] if two is not None else []
    named += [("crossings", crossings.stamp)] if crossings is not None else []
    named += [(f"debug {run.folder.name}", run.stamp) for run in debug or []]
    named += [("power by block", power.stamp)] if power is not None else []
    state = refuse_mixed(named)
    notes = notes or {}
    unknown = [name for section in ("rows", "wires2x") for name in notes.get(section, {})
               if name not in {row["name"] for row in rows}]
    if unknown:
        raise DatasheetError(f"notes for rows that do not exist: {', '.join(unknown)}")
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    opening, diagram, registers = readme_parts(readme)

    listed = [("1x spec check", one.folder, one.stamp, one.report["verdict"])]
    if two is not None:
        listed.append(("2x wires", two.folder, two.stamp, two.report["verdict"]))
    if crossings is not None:
        listed.append(("crossings", crossings.folder, crossings.stamp, "see below"))
    listed += [(f"debug {run.bench} {run.corner} h{run.hold}", run.folder, run.stamp, "see below") for run in debug or []]
    if power is not None:
        listed.append(("power by block", power.folder, power.stamp, "see below"))
    absent = [label for label, given in (("2x wires", two), ("crossings", crossings), ("debug mode", debug))
              if given is None]

    lines = ["# SNALP datasheet", "",
             f"Generated by `{command}` (`doc/datasheet.py`); edit the generator or its notes, not this file. "
             f"Every run below is of design state `{state[:16]}` (netlists/ and rtl/).", ""]
    lines += runs_table(listed) + [""]
    if one.partial or absent:
        left = [f"checks {', '.join(one.report['not_run'])} not run"] * bool(one.report["not_run"])
        left += [note for note in one.notes if note.startswith("only the rows")]
        left += [f"{label} not in this run set" for label in absent]
        lines += [f"**Partial.** This datasheet is made from an incomplete run set: {'; '.join(left)}. "
                  f"Every figure that these runs did not make reads \"{NOT_IN_RUN}\".", ""]

    lines += ["## Description", "", opening, "", "## Block diagram", "", diagram, ""]

    lines += ["## Pins", "", "The analog top, `snalp_analog`:", "", "| pin | function |", "|---|---|"]
    lines += [f"| {pin} | {PIN_NOTES.get(pin, 'no description yet')} |" for pin in analog_pins(ROOT / "netlists" / "snalp_analog.sp")]
    lines += ["", "The logic's top, `snalp_ctrl`:", "", "| pin | direction | width | function |", "|---|---|---|---|"]
    for pin, direction, width in logic_pins(ROOT / "rtl" / "snalp_ctrl.sv"):
        bits = 1 if not width else int(re.match(r"\[(\d+):0\]", width).group(1)) + 1
        lines.append(f"| {pin} | {direction} | {bits} | {PIN_NOTES.get(pin, 'no description yet')} |")
    lines += ["", "## Registers", "", registers, ""]

    lines += ["## Operating conditions", "", "| condition | value |", "|---|---|",
              "| supply | 0.665 to 0.735 V |", "| temperature | -40 to 125 C |", "| reference | 250 MHz |",
              "| output, direct | 4.0 to 6.0 GHz in 250 MHz steps (N = 16 to 24) |",
              "| output, through the /2 | 2.0 to 3.0 GHz in 125 MHz steps |",
              "| output load | 20 fF after the buffer |",
              "| wire load | 1x (signed off), 2x (checked) |", "",
              "The corners of the rows below are:", "", "| corner | process | supply (V) | temperature (C) |",
              "|---|---|---|---|"]
    with open(ROOT / "signoff" / "snalp.limits.toml", "rb") as handle:
        for corner in tomllib.load(handle).get("corner", []):
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} |")

    lines += ["", "## Characteristics (wire load 1x)", "",
              "Each cell is the figure with its margin to the limit in parentheses, positive when met. A figure "
              "comes from transistors (schematic netlists), from a settling run with a fitted ring and dividers, "
              "or from the loop model, as the column \"from\" says. The column \"signoff\" is the spec check's "
              "verdict on the row.", ""]
    lines += rows_table(one, binding, notes.get("rows")) + [""]
    lines += wires_section(one, two, binding, notes.get("wires2x", {}))
    lines += crossings_section(crossings, binding, notes.get("crossings"))
    lines += debug_section(debug)
    lines += supply_section(one)
    lines += power_section(power)
    lines += flow_section(one)
    lines += ["## Stretch rows", "", "These rows gate nothing.", ""] + rows_table(one, stretch, notes.get("rows")) + [""]
    lines += plots_section(plots)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="the 1x report's folder (build/signoff/snalp-1x)")
    parser.add_argument("--wires2x", help="the 2x report's folder (build/signoff/snalp-2x)")
    parser.add_argument("--crossings", help="the crossings' folder (build/crossings)")
    parser.add_argument("--debug", help="the folder that holds the debug runs (build/debug)")
    parser.add_argument("--power", help="the folder of a power-by-block run")
    parser.add_argument("--notes", default=str(ROOT / "doc" / "datasheet" / "notes.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    one = SignoffRun(args.signoff, "snalp-1x")
    two = SignoffRun(args.wires2x, "snalp-2x") if args.wires2x else None
    crossings = CrossingsRun(args.crossings) if args.crossings else None
    debug = debug_runs(args.debug) if args.debug else None
    command = "python3 doc/datasheet.py " + " ".join(sys.argv[1:])
    power = PowerRun(args.power) if args.power else None
    text = datasheet(one, two, crossings, debug, power, read_notes(args.notes), command)
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
