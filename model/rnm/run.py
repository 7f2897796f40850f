#!/usr/bin/env python3
"""Builds the logic with the real-number loop model (Verilator or Icarus) and runs its scenarios, relock among them."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

import fittext  # noqa: E402

MODELS = ["snalp_fit_pkg.sv", "rnm_detector_pump.sv", "rnm_filter.sv", "rnm_oscillator.sv", "rnm_divider.sv",
          "rnm_ladder.sv", "rnm_comparator.sv", "snalp_rnm.sv"]
BENCH = ROOT / "tb" / "logic_tb.sv"
N_VALUES = range(16, 25)
SIMULATORS = ("verilator", "icarus")
DEFAULT_SIMULATOR = os.environ.get("SNALP_RNM_SIMULATOR", "verilator")
# C++ compile jobs for a Verilator build; the logic bench runs at most two processes at once
BUILD_JOBS = 2


class RunError(RuntimeError):
    pass


def need_tools(simulator="icarus"):
    if simulator not in SIMULATORS:
        raise RunError(f"unknown simulator {simulator!r}, use one of {', '.join(SIMULATORS)}")
    for tool in ("iverilog", "vvp") if simulator == "icarus" else ("verilator", "make"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found on PATH")


def sources():
    files = [HERE / name for name in MODELS]
    files += sorted((ROOT / "rtl").glob("*.sv"))
    files.append(BENCH)
    missing = [str(f) for f in files if not f.exists()]
    if missing or not (ROOT / "rtl" / "snalp_ctrl.sv").exists():
        raise RunError(f"missing sources: {', '.join(missing) or 'rtl/snalp_ctrl.sv'}")
    return files


def build(folder, boost=0, boost_cycles=0, simulator=None):
    """Compiles the bench; returns the image to run (a vvp file for Icarus, an executable for Verilator)."""
    simulator = simulator or DEFAULT_SIMULATOR
    need_tools(simulator)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = f"logic_tb_b{boost}_c{boost_cycles}"
    if simulator == "icarus":
        image = folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), f"-Plogic_tb.RELOCK_BOOST={boost}",
                   f"-Plogic_tb.RELOCK_BOOST_CYCLES={boost_cycles}", "-o", str(image)] + [str(f) for f in sources()]
    else:
        work = folder / f"{name}_verilator"
        image = work / name
        # the RTL files carry no timescale of their own, so they take the bench's
        command = ["verilator", "--binary", "--timing", "-O2", "--x-assign", "unique", "--x-initial", "unique",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--timescale", "1ps/1fs", "--top-module", "logic_tb",
                   "-I" + str(ROOT / "rtl"), f"-GRELOCK_BOOST={boost}", f"-GRELOCK_BOOST_CYCLES={boost_cycles}",
                   "--Mdir", str(work), "-o", name, "-j", str(BUILD_JOBS), "-CFLAGS", "-O1"] + [str(f) for f in sources()]
        if image.exists():
            image.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RunError(f"{command[0]} failed:\n{result.stdout[-4000:]}{result.stderr[-4000:]}")
    return image


_shared_images = {}
_shared_lock = threading.Lock()


def shared_build(folder, boost=0, boost_cycles=0, simulator=None):
    """build() once per process for each folder and setting, for callers that run scenarios side by side.

    The first caller builds and later ones wait for it and take the same image; nothing is kept
    between processes, since the image is rebuilt on its first use in each."""
    key = (str(Path(folder).resolve()), boost, boost_cycles, simulator or DEFAULT_SIMULATOR)
    with _shared_lock:
        if key not in _shared_images:
            _shared_images[key] = build(folder, boost, boost_cycles, simulator)
        return _shared_images[key]


def command_for(image):
    image = Path(image)
    return ["vvp", "-n", str(image)] if image.suffix == ".vvp" else [str(image)]


def convert(fit_json, folder):
    """The fit as the models' text; fails on a missing or garbled fit."""
    target = Path(folder).resolve() / (Path(fit_json).stem + ".txt")
    fittext.convert(fit_json, target)
    return target


def parse(text):
    """Case lines and the closing figures of one scenario's log."""
    figures = {}
    for key in ("failures", "cases"):
        found = re.findall(rf"^{key} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RunError(f"log has {len(found)} '{key} = ' lines, need exactly one")
        if not re.fullmatch(r"\d+", found[0]):
            raise RunError(f"'{key} = {found[0]}' is not a count")
        figures[key] = int(found[0])
    cases = re.findall(r"^case (\S+): (pass|MISS)  (.*)$", text, re.M)
    if len(cases) != figures["cases"] or sum(v == "MISS" for _, v, _ in cases) != figures["failures"]:
        raise RunError("case lines do not add up to the printed counts")
    figures["case_lines"] = cases
    relock = re.findall(r"^relock_max_ns = (\S+)\s*$", text, re.M)
    if relock:
        try:
            figures["relock_max_ns"] = float(relock[-1])
        except ValueError as exc:
            raise RunError(f"'relock_max_ns = {relock[-1]}' is not a number") from exc
        rows = re.findall(r"^relock (\d+) (\d+) (\S+) ns settled (\S+) ps vctrl (\S+) V band (\d) code (\d) ?(.*)$",
                          text, re.M)
        try:
            figures["relock"] = [{"from": int(a), "to": int(b), "ns": float(ns), "settled_ps": float(error),
                                  "vctrl": float(v), "band": int(band), "code": int(code), "settled": not rest.strip()}
                                 for a, b, ns, error, v, band, code, rest in rows]
        except ValueError as exc:
            raise RunError(f"garbled relock line: {exc}") from exc
    return figures


class Stopped(Exception):
    """A scenario ended, or never started, because another one had already failed."""


class Runner:
    """Runs scenarios, and once asked to stop, ends the ones still running and starts no more."""

    def __init__(self):
        self.lock = threading.Lock()
        self.stopping = False
        self.processes = set()

    def stop(self):
        with self.lock:
            self.stopping = True
            for process in self.processes:
                try:
                    os.killpg(process.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass

    def run(self, command, folder):
        with self.lock:
            if self.stopping:
                raise Stopped()
            # each in a session of its own, so that stopping it also stops anything it started
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=folder,
                                       start_new_session=True)
            self.processes.add(process)
        try:
            stdout, stderr = process.communicate()
        finally:
            with self.lock:
                self.processes.discard(process)
        with self.lock:
            if self.stopping and process.returncode != 0:
                raise Stopped()
        return process.returncode, stdout, stderr


def run(image, scenario, fit_text, folder, corner="fit", runner=None, **plusargs):
    """One scenario; returns its parsed figures. A crash, a fatal or a missing count fails."""
    folder = Path(folder).resolve()
    log = folder / f"{scenario}_{corner}.log"
    command = command_for(image) + [f"+scenario={scenario}", f"+fit={fit_text}", f"+corner={corner}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    returncode, stdout, stderr = (runner or Runner()).run(command, folder)
    log.write_text(stdout + stderr)
    if returncode != 0:
        raise RunError(f"{scenario} at {corner}: simulator exit {returncode}, see {log}")
    if re.search(r"^(FATAL|ERROR|FIT ERROR|%Error|%Fatal)", stdout + stderr, re.M):
        raise RunError(f"{scenario} at {corner}: error in {log}")
    figures = parse(stdout)
    figures["log"] = log
    return figures


def run_all(jobs, parallel=4, stop_at_failure=False):
    """jobs: list of (image, scenario, fit_text, folder, corner, plusargs); results in the same order.

    With stop_at_failure, the first scenario that fails a case or cannot run ends the others, and
    every scenario that was ended or never started gives None in place of its figures."""
    runner = Runner()

    def one(job):
        image, scenario, fit_text, folder, corner, plusargs = job
        try:
            figures = run(image, scenario, fit_text, folder, corner, runner=runner, **plusargs)
        except Stopped:
            return None
        except Exception:
            if stop_at_failure:
                runner.stop()
            raise
        if stop_at_failure and figures["failures"]:
            runner.stop()
        return figures

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except Exception as error:  # noqa: BLE001 - the first is raised below, after every job ends
                results.append(None)
                errors.append(error)
    if errors:
        raise errors[0]
    return results


def retarget_sequence(values=N_VALUES):
    """A walk through every ordered pair of distinct values once (an Euler circuit of the complete digraph)."""
    values = list(values)
    unused = {a: [b for b in reversed(values) if b != a] for a in values}
    stack, walk = [values[0]], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def expected_table_file(fit_json, folder):
    # the logic bench imports this module, so it is loaded here and not at the top
    sys.path.insert(0, str(ROOT / "benches"))
    import logic
    return logic.write_expected(fit_json, folder, "relock")


def relock(fit_json, other_json=None, boost=0, boost_cycles=0, folder=None, corner=None, simulator=None):
    """Calibrates at fit_json (running at other_json if given) and times all 72 retargets.

    Returns relock_max_ns, the slowest pair, every pair's time and the log."""
    folder = Path(folder or ROOT / "build" / "rnm" / "relock").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # relocks of one bench run side by side in threads, and share one build in their parent folder
    image = shared_build(folder.parent / "relock_image", boost, boost_cycles, simulator)
    fit_text = convert(fit_json, folder)
    plusargs = {}
    if other_json:
        plusargs["other"] = convert(other_json, folder)
    # every retarget's band and code against the model's own table of the fit that calibrated
    plusargs["expect"] = expected_table_file(fit_json, folder)
    walk = retarget_sequence()
    sequence = folder / "sequence.txt"
    sequence.write_text(" ".join(str(n) for n in walk) + "\n")
    plusargs["sequence"] = sequence
    name = corner or (Path(fit_json).stem + (f"_on_{Path(other_json).stem}" if other_json else "")
                      + f"_b{boost}_c{boost_cycles}")
    figures = run(image, "relock", fit_text, folder, name, **plusargs)
    for case, verdict, detail in figures["case_lines"]:
        if case == "relock_table" and verdict != "pass":
            raise RunError(f"relock at {name}: {detail}")
    if "relock_max_ns" not in figures or len(figures["relock"]) != len(walk) - 1:
        raise RunError(f"relock at {name}: {len(figures.get('relock', []))} retargets timed, need {len(walk) - 1}")
    slowest = max(figures["relock"], key=lambda row: row["ns"])
    # where the loop settles at each N (its last arrival), with the band and code in force there
    arrivals = {row["to"]: {key: row[key] for key in ("vctrl", "band", "code")} for row in figures["relock"]}
    return {"relock_max_ns": figures["relock_max_ns"], "slowest": (slowest["from"], slowest["to"]),
            "pairs": figures["relock"], "arrivals": arrivals, "settled": figures["failures"] == 0,
            "log": figures["log"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("relock", help="time all 72 retargets on a fit")
    one.add_argument("fit")
    one.add_argument("--other", help="fit of the condition the loop then runs at")
    one.add_argument("--boost", type=int, default=0)
    one.add_argument("--boost-cycles", type=int, default=0)
    one.add_argument("--folder")
    one.add_argument("--simulator", choices=SIMULATORS, default=None,
                     help=f"default {DEFAULT_SIMULATOR} (SNALP_RNM_SIMULATOR)")
    args = parser.parse_args(argv)
    try:
        result = relock(args.fit, args.other, args.boost, args.boost_cycles, args.folder, simulator=args.simulator)
    except (RunError, fittext.FitError) as exc:
        raise SystemExit(f"run.py: {exc}") from exc
    print(f"relock_max_ns = {result['relock_max_ns']:.1f}")
    print(f"relock_slowest = {result['slowest'][0]} to {result['slowest'][1]}")
    print(f"relock_settled = {int(result['settled'])}")
    return 0 if result["settled"] else 1


if __name__ == "__main__":
    sys.exit(main())
