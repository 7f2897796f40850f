#!/usr/bin/env python3
"""Flow bench: the control logic through the stock asap7 flow, then timed alone at each cell corner."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import snalp_sim  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "snalp_ctrl.sdc"
LIMITS = ROOT / "signoff" / "snalp.limits.toml"
DERATE_ROW = "flow_derate"
WORK = ROOT / "build" / "flow"
DESIGN = "snalp_ctrl"
CORNERS = ("slow", "fast")
# the Gray count's first reference-domain stage, as synthesis names it
GRAY_CAPTURE = "fb_counter.gray_meta*/D"
# A net of a few hundredths of a ps reads its derate only to a tenth of a percent or so, so the nets
# of a path count apart only where they add up to at least this.
MIN_DERATE_SPAN_PS = 1.0


class BenchError(RuntimeError):
    pass


def stage_paths(work):
    base = ("asap7", DESIGN, "base")
    return {
        "results": Path(work, "results", *base),
        "logs": Path(work, "logs", *base),
    }


# parsers

def parse_route_violations(text):
    """Violations left by the detailed router: the last count that its log gives."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not found:
        raise BenchError("detailed route log has no 'Number of violations' line")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise BenchError("detailed route log does not report its end")
    last = found[-1]
    if not re.fullmatch(r"\d+", last):
        raise BenchError(f"detailed route violations '{last}' is not a count")
    return int(last)


def marked_block(text, name):
    block = re.search(rf"^snalp begin {name}\s*$(.*?)^snalp end {name}\s*$", text, re.M | re.S)
    if block is None:
        raise BenchError(f"timing log has no {name} report")
    return block.group(1)


def finite_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def parse_marked(text, name):
    """A value that the timing script printed as 'snalp NAME VALUE', exactly once."""
    found = re.findall(rf"^snalp {re.escape(name)} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"timing log has {len(found)} '{name}' lines, need exactly one")
    return finite_number(found[0], f"timing log: {name}")


def parse_worst_slack(text, kind):
    """Worst slack in ps from 'report_worst_slack -max' (setup) or '-min' (hold), marked by the script."""
    delay = {"setup": "max", "hold": "min"}[kind]
    found = re.findall(rf"^worst slack {delay} (\S+)\s*$", marked_block(text, f"worst_{kind}"), re.M)
    if len(found) != 1:
        raise BenchError(f"worst {kind} slack report has {len(found)} values, need exactly one")
    return finite_number(found[0], f"worst {kind} slack")


PATH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[v^]\s+(\S+)\s+\((\S+)\)\s*$")


def path_delays(report):
    """Cell and net delay in ps along the data part of one path from 'report_checks -fields {input_pin}'.

    The data part starts at the launching register's clock pin or at the input port, so that the
    clock network and the input delay, which a derate treats apart, are left out. A step between
    two pins of one instance is a cell arc and a step between instances a net. Returns
    (pins, cell_ps, net_ps)."""
    paths = re.findall(r"^Startpoint: ", report, re.M)
    if len(paths) != 1:
        raise BenchError(f"path report holds {len(paths)} paths, need exactly one")
    head = re.search(r"^-+\s*$(.*?)^\s*-?\d+\.\d+\s+data arrival time\s*$", report, re.M | re.S)
    if head is None:
        raise BenchError("path report has no data arrival time")
    pins, cell, net = [], 0.0, 0.0
    for line in head.group(1).splitlines():
        match = PATH_LINE.match(line)
        if match is None:
            continue
        increment, pin = float(match.group(1)), match.group(3)
        if pins:
            if pin.rsplit("/", 1)[0] == pins[-1].rsplit("/", 1)[0]:
                cell += increment
            else:
                net += increment
        pins.append(pin)
    if len(pins) < 2:
        raise BenchError("path report has fewer than two pins on its data path")
    return pins, cell, net


def derate_from_paths(derated, bare, early):
    """Percent derate on one path reported with and without it: its whole data delay, its cells and its nets.

    A part shorter than MIN_DERATE_SPAN_PS is given as None."""
    pins, cell, net = path_delays(derated)
    bare_pins, bare_cell, bare_net = path_delays(bare)
    if pins != bare_pins:
        raise BenchError("the path without derate does not run through the same pins")
    if bare_cell + bare_net < MIN_DERATE_SPAN_PS:
        raise BenchError(f"data delay on the path is {bare_cell + bare_net:.6f} ps, too short to read a derate")
    figures = {}
    for name, with_derate, without in (("total", cell + net, bare_cell + bare_net), ("cell", cell, bare_cell),
                                       ("net", net, bare_net)):
        ratio = with_derate / without if without >= MIN_DERATE_SPAN_PS else None
        figures[name] = None if ratio is None else (1.0 - ratio if early else ratio - 1.0) * 100.0
    return figures


def worst(values):
    """The lowest slack and the corner that gives it."""
    if not values:
        raise BenchError("no corner timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def parse_metrics(text):
    """Cell count, cell area (um2) and utilisation (%) from the flow's final metrics JSON."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError:
        raise BenchError("final metrics are not JSON") from None
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "utilization_pct": "finish__design__instance__utilization__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"final metrics have no number for {key}")
        figures[name] = float(value)
    figures["utilization_pct"] *= 100.0
    return figures


def check_crossing(text, registers):
    """Every Gray capture register must end a path from fb that is bounded by the max delay."""
    paths = re.split(r"^Startpoint: ", marked_block(text, "crossing"), flags=re.M)[1:]
    bounded = set()
    for path in paths:
        clocks = re.findall(r"^\s+\(.*clocked by (\S+?)'?\)\s*$", path, re.M)
        end = re.search(r"^Endpoint: (\S+)", path, re.M)
        if end is None or clocks[:2] != ["fb", "ref_clk"]:
            continue
        if re.search(r"^\s*\S+\s+\S+\s+max_delay\s*$", path, re.M) and re.search(r"slack \((MET|VIOLATED)\)", path):
            bounded.add(end.group(1))
    if registers < 1:
        raise BenchError("the design has no Gray capture register")
    if len(bounded) != registers:
        raise BenchError(f"{len(bounded)} of {registers} Gray capture registers end a max-delay path from fb")
    return len(bounded)


# timing session

TIMING_TCL = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{parasitics}

set gray [get_pins {{{gray}}}]
puts "snalp gray_registers [llength $gray]"
puts "snalp begin crossing"
report_checks -path_delay max -from [get_clocks fb] -to $gray -group_path_count 1000 -digits 3
puts "snalp end crossing"

foreach {{kind delay}} {{setup max hold min}} {{
  puts "snalp begin worst_$kind"
  report_worst_slack -$delay -digits 3
  puts "snalp end worst_$kind"
}}

# the worst setup and hold paths, then the same paths with the derate removed
foreach delay {{max min}} {{
  set worst_end [lindex [find_timing_paths -path_delay $delay -sort_by_slack] 0]
  set through($delay) [[[$worst_end path] start_path] pin]
  set to($delay) [$worst_end pin]
}}
foreach state {{derated bare}} {{
  if {{$state == "bare"}} {{ unset_timing_derate }}
  foreach delay {{max min}} {{
    puts "snalp begin path_${{delay}}_$state"
    report_checks -path_delay $delay -through $through($delay) -to $to($delay) -fields {{input_pin}} -digits 6
    puts "snalp end path_${{delay}}_$state"
  }}
}}
"""


def read_timing(text):
    """Figures of one corner's timing log."""
    registers = int(parse_marked(text, "gray_registers"))
    check_crossing(text, registers)
    late = derate_from_paths(marked_block(text, "path_max_derated"), marked_block(text, "path_max_bare"), early=False)
    early = derate_from_paths(marked_block(text, "path_min_derated"), marked_block(text, "path_min_bare"), early=True)
    return {
        "setup_ps": parse_worst_slack(text, "setup"),
        "hold_ps": parse_worst_slack(text, "hold"),
        "gray_registers": registers,
        "derate": {"late": late, "early": early},
    }


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError:
        raise BenchError(f"{what} missing: {path}") from None


def run_logged(command, log, **kwargs):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {result.returncode} (log {log})")


def flow_variable(text, name):
    found = re.findall(rf"^{name}: (.*)$", text, re.M)
    if len(found) != 1 or not found[0].split():
        raise BenchError(f"the flow gives no {name}")
    return found[0].split()


def time_corner(corner, libs, paths, folder, stage="routed"):
    """One corner alone in OpenSTA: the routed design with its extracted parasitics, or (stage
    "synthesised") the netlist before placement, whose nets have no wire yet."""
    if stage == "routed":
        odb, spef = paths["results"] / "6_final.odb", paths["results"] / "6_final.spef"
        needed, parasitics = (odb, spef), f"read_spef {spef}"
    elif stage == "synthesised":
        odb = paths["results"] / "1_synth.odb"
        needed, parasitics = (odb,), "# before placement: no parasitics"
    else:
        raise BenchError(f"no timing stage {stage}")
    for path in needed:
        if not path.exists():
            raise BenchError(f"{stage} design incomplete: {path} is missing")
    name = f"timing_{corner}" if stage == "routed" else f"timing_{stage}_{corner}"
    script = Path(folder) / f"{name}.tcl"
    script.write_text(TIMING_TCL.format(libs=" ".join(libs), odb=odb, sdc=SDC, parasitics=parasitics,
                                        gray=GRAY_CAPTURE))
    log = Path(folder) / f"{name}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log)
    return read_timing(read_text(log, "timing log"))


def derate_limit(path=LIMITS, row=DERATE_ROW):
    """The specification's least derate in percent, from its locked limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"limits unreadable: {path} ({error})") from None
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1 or isinstance(found[0].get("min"), bool) or not isinstance(found[0].get("min"), (int, float)):
        raise BenchError(f"{path}: no single row {row} with a numeric min")
    return float(found[0]["min"])


def applied_derate(timing):
    """(late, early, least) percent on the worst paths, the least over the corners of each, to the
    0.01% that the figures are printed to (the reports' six digits leave 5% reading 4.99998)."""
    late = round(min(timing[corner]["derate"]["late"]["total"] for corner in timing), 2)
    early = round(min(timing[corner]["derate"]["early"]["total"] for corner in timing), 2)
    return late, early, min(late, early)


def print_derate(timing):
    late, early, least = applied_derate(timing)
    snalp_sim.print_figure("derate_late_pct", late)
    snalp_sim.print_figure("derate_early_pct", early)
    snalp_sim.print_figure("derate_pct", least)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="store_true",
                        help="time the routed design already in build/flow instead of running the flow")
    args = parser.parse_args(argv)
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK / "timing")).resolve()
    paths = stage_paths(WORK)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").exists():
            raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        for tool in ("make", "openroad", "yosys", "klayout"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")

        limit = derate_limit()
        printed = subprocess.run(["bash", str(FLOW_SCRIPT), "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                                 capture_output=True, text=True)
        if printed.returncode != 0:
            raise BenchError(f"the flow's library lists: exit {printed.returncode}\n{printed.stderr}")
        libs = {corner: flow_variable(printed.stdout, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}

        # the flow, from a clean folder. The committed SDC is first timed on the synthesised netlist:
        # a crossing left untimed stops the bench there, and a derate under the specification's stops
        # the flow before placement, since a route repaired and timed against the wrong margin proves
        # nothing; its figures are then the derate's alone.
        if not args.keep:
            shutil.rmtree(WORK, ignore_errors=True)
            WORK.mkdir(parents=True)
            folder.mkdir(parents=True, exist_ok=True)
            run_logged(["bash", str(FLOW_SCRIPT), "synth"], WORK / "synth.log")
            early_timing = {corner: time_corner(corner, libs[corner], paths, folder, stage="synthesised")
                            for corner in CORNERS}
            least = applied_derate(early_timing)[2]
            if least < limit:
                print(f"flow bench: the timer applies {least:.2f}% derate on the "
                      f"synthesised netlist, under the specification's {limit:g}%; the flow stopped before "
                      "placement, so no route, slack or size figure is printed")
                print_derate(early_timing)
                snalp_sim.print_run_time(start)
                return 0
            run_logged(["bash", str(FLOW_SCRIPT)], WORK / "flow.log")
        folder.mkdir(parents=True, exist_ok=True)

        # route, size and both corners
        violations = parse_route_violations(read_text(paths["logs"] / "5_2_route.log", "detailed route log"))
        size = parse_metrics(read_text(paths["logs"] / "6_report.json", "final metrics"))
        timing = {corner: time_corner(corner, libs[corner], paths, folder) for corner in CORNERS}
    except BenchError as exc:
        print(f"flow bench: {exc}", file=sys.stderr)
        return 1

    setup, setup_corner = worst({corner: timing[corner]["setup_ps"] for corner in CORNERS})
    hold, hold_corner = worst({corner: timing[corner]["hold_ps"] for corner in CORNERS})
    for corner in CORNERS:
        late, early = timing[corner]["derate"]["late"], timing[corner]["derate"]["early"]
        parts = [f"{when} {name} {value:.3f}%" for when, figures in (("late", late), ("early", early))
                 for name, value in figures.items() if value is not None]
        print(f"{corner}: setup {timing[corner]['setup_ps']:.3f} ps, hold {timing[corner]['hold_ps']:.3f} ps, "
              f"{timing[corner]['gray_registers']} Gray bits bounded from fb, derate on the worst paths: " + ", ".join(parts))
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; parasitics from the flow's extraction (6_final.spef)")
    snalp_sim.print_figure("route_violations", violations)
    snalp_sim.print_figure("setup_slack_ps", setup)
    snalp_sim.print_figure("hold_slack_ps", hold)
    for corner in CORNERS:
        snalp_sim.print_figure(f"setup_slack_{corner}_ps", timing[corner]["setup_ps"])
        snalp_sim.print_figure(f"hold_slack_{corner}_ps", timing[corner]["hold_ps"])
    # Each derate is the whole data delay of the worst setup (late) or hold (early) path with the derate
    # against the same path without it, so the figure is good to about 0.01%.
    print_derate(timing)
    nets = [timing[corner]["derate"]["late"]["net"] for corner in CORNERS]
    if None not in nets:
        snalp_sim.print_figure("derate_net_late_pct", round(min(nets), 2))
    snalp_sim.print_figure("cells", size["cells"])
    snalp_sim.print_figure("cell_area_um2", size["cell_area_um2"])
    snalp_sim.print_figure("utilization_pct", size["utilization_pct"])
    snalp_sim.print_run_time(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
