"""Deck headers for a corner, and an ngspice runner that fails loudly."""

import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "snalp.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# ngspice prints these and may still exit 0
FATAL_PATTERNS = [
    r"timestep too small",
    r"\baborted\b",
    r"doanalyses:",
    r"simulation\(s\) aborted",
    r"\berror\b",
    r"\bfailed\b",
    r"singular matrix",
    r"could not find",
    r"unknown subckt",
    r"no such vector",
]


POLL_S = 1.0


class SimulationError(RuntimeError):
    pass


class Cancelled(SimulationError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def corner_entries(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def corners(limits=LIMITS, crossings=CROSSINGS):
    """The limits' corners, then the project's crossing corners."""
    table = {}
    for path in (limits, crossings):
        for entry in corner_entries(path):
            if entry["name"] in table:
                raise SimulationError(f"{Path(path).name}: corner {entry['name']} is already defined")
            table[entry["name"]] = entry
    return table


def corner_header(name, wires="1x", seed=1):
    """The header that signoff writes for a corner, for runs outside it."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}")
    corner = table[name]
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [
        f"* {name}",
        f".include {model}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    lines.append(f'.include "{ROOT / "netlists" / f"wires_{wires}.sp"}"')
    lines.append(f'.include "{ROOT / "netlists" / "mismatch.sp"}"')
    return "\n".join(lines) + "\n"


def bench_context(bench, default_corner="tt"):
    """Header and cell includes: signoff's when it runs us, else our own for the corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", default_corner)
    if header and netlist and workdir:
        return {
            "corner": corner,
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": f'.include "{header}"\n',
            "cells": f'.include "{netlist}"\n',
            "dir": Path(workdir),
        }
    workdir = ROOT / "build" / "dev" / bench / corner
    workdir.mkdir(parents=True, exist_ok=True)
    cells = "".join(
        f'.include "{path}"\n' for path in sorted((ROOT / "netlists").glob("*.sp"))
        if not path.name.startswith(("wires_", "mismatch", "div.sp", "snalp_analog"))
    )
    return {
        "corner": corner,
        "vdd": float(corners()[corner]["vdd"]),
        "header": corner_header(corner),
        "cells": cells,
        "dir": workdir,
    }


def ramped_supplies(vdd, ramp_ps=100):
    """Supply and tie rails that ramp from 0 V: the TSPC stages have no DC operating point that ngspice finds."""
    return (f"vsup vdd 0 pwl(0 0 {ramp_ps}p {vdd})\n"
            f"vhi hi 0 pwl(0 0 {ramp_ps}p {vdd})\n"
            "vlo lo 0 0\n")


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n"
    (Path(folder) / ".spiceinit").write_text(text)


OP_STEPS_FAILED = ("dynamic gmin stepping failed", "true gmin stepping failed", "source stepping failed")
OP_STEPS_DONE = ("dynamic gmin stepping completed", "true gmin stepping completed", "source stepping completed",
                 "transient op finished successfully")


def op_completed_after(lines, number):
    """True when a stepping method completed the operating point after line number and before the
    next analysis's data (or the next analysis) began."""
    for later in lines[number + 1:]:
        lowered = later.lower()
        if any(done in lowered for done in OP_STEPS_DONE):
            return True
        if "no. of data rows" in lowered or "doing analysis" in lowered:
            return False
    return False


def check_log(text, name="ngspice", breakpoints=False, stepped_op=False):
    """Raise on any sign of failure in an ngspice log.

    With stepped_op, a failed stepping method passes when a later one completed the operating point,
    as it often does for the whole deck, and so does a singular-matrix warning met while that operating
    point was being found: a stepping must complete after it and before the analysis's data.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines):
        lowered = line.lower()
        # model-card noise that the kit's cards always raise
        if "unrecognized parameter" in lowered or "model issue" in lowered:
            continue
        # a breakpoint's stop
        if breakpoints and "pause requested" in lowered:
            continue
        if stepped_op and any(failed in lowered for failed in OP_STEPS_FAILED):
            if any(done in later.lower() for later in lines[number + 1:] for done in OP_STEPS_DONE):
                continue
        if stepped_op and "singular matrix" in lowered and op_completed_after(lines, number):
            continue
        for pattern in FATAL_PATTERNS:
            if re.search(pattern, lowered):
                raise SimulationError(f"{name}: {line.strip()}")


def run_deck(deck_text, folder, name, timeout=3600, checkpoint=None, cancel=None, stepped_op=False):
    """Run one deck in batch mode; return the log text, or raise on any sign of failure.

    A deck that stops at a breakpoint and touches checkpoint.done there has checkpoint(folder) called;
    a false answer ends the run at that point. Setting cancel (a threading.Event) ends it too, with
    Cancelled raised.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    marker = folder / "checkpoint.done"
    marker.unlink(missing_ok=True)
    started = time.time()
    stopped = False
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            while True:
                # checked before each wait, so a run cancelled before it starts never completes
                if cancel is not None and cancel.is_set():
                    raise Cancelled(f"{name}: cancelled")
                try:
                    process.wait(timeout=POLL_S)
                    break
                except subprocess.TimeoutExpired:
                    pass
                if time.time() - started > timeout:
                    raise SimulationError(f"{name}: timed out after {timeout} s")
                if checkpoint is not None and marker.exists():
                    marker.unlink()
                    if not checkpoint(folder):
                        stopped = True
                        break
            # a short run can pass its checkpoint between two polls
            if checkpoint is not None and marker.exists() and not stopped:
                marker.unlink()
                stopped = not checkpoint(folder)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    # batch-mode progress lines carry no information
    text = re.sub(r" ?Reference value : +[-+0-9.e]+\r?", "", log.read_text(errors="replace"))
    log.write_text(text)
    if stopped:
        return text
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {log}")
    check_log(text, name, checkpoint is not None, stepped_op)
    return text


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"empty waveform file {path}")
    lowered = [item.lower() for item in header]
    columns = {}
    for name in names:
        key = name.lower()
        if key not in lowered:
            raise SimulationError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(key)]
    return columns


def print_figure(name, value, unit_note=""):
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}{unit_note}")
    sys.stdout.flush()


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_run_time(started):
    """The bench's cost: cpu_s beside wall_s, since ngspice's own analysis time is wall time here."""
    print_figure("cpu_s", cpu_seconds())
    print_figure("wall_s", time.time() - started)
