#!/usr/bin/env python3
"""Logic bench: the control logic closed around the real-number loop model on the committed fits, and the reset test."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "rnm"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import fittext  # noqa: E402
import snalp_sim  # noqa: E402
import loop  # noqa: E402
import oscfit  # noqa: E402
import run  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]
PARAMS = ROOT / "model" / "params"
CASES = ROOT / "tests" / "cases"
SHORT_FIT = CASES / "rnm_synthetic_short.json"
GAIN_FIT = CASES / "logic_known_gain.json"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
REF_HZ = 1 / loop.REF_PERIOD
# Tables made at one supply and temperature, run at another: the same process at both ends of the
# temperature range, and typical against 0.735 V and 125 C.
STALE_PAIRS = [("ff_cold", "ff_hot"), ("ff_hot", "ff_cold"), ("tt", "ff_hot")]


class BenchError(RuntimeError):
    pass


def reach_masks(fit_json):
    """N reachable with a tap to spare inside the ladder's range, and N that no band reaches at any tap."""
    fit = fittext.load(fit_json)
    curves = oscfit.OscFit(fit["bands"])
    taps = fit["taps"]
    reachable = unreachable = 0
    for n in range(16, 25):
        target = n * REF_HZ
        inner = any(curves.frequency(b, taps[11]) <= target <= curves.frequency(b, taps[1]) for b in range(8))
        outer = any(curves.frequency(b, taps[12]) <= target <= curves.frequency(b, taps[0]) for b in range(8))
        reachable |= inner << (n - 16)
        unreachable |= (not outer) << (n - 16)
    return reachable, unreachable


def expected_codes(fit_json):
    """Digits of the pump code the rule gives each N from the fit's stated gain per band."""
    data = json.loads(Path(fit_json).read_text())
    gains = data.get("gain_hz_per_v")
    if not isinstance(gains, dict) or len(gains) != 8:
        raise BenchError(f"{fit_json}: no gain_hz_per_v for each band")
    fit = oscfit.OscFit(fittext.load(fit_json)["bands"])
    q8 = loop.read_constants()
    digits = ""
    for n in range(16, 25):
        band, _ = fit.lock_point(n * REF_HZ)
        digits += str(loop.code_for_gain(float(gains[str(band)]), n, data["vdd"], q8))
    return digits


def reset_test(folder):
    """Compiles and runs tb/reset_tb.sv; returns the unknown outputs it counts."""
    if not RESET_TB.exists():
        raise BenchError(f"{RESET_TB} is missing")
    folder = Path(folder).resolve()
    image = folder / "reset_tb.vvp"
    sources = sorted(str(f) for f in (ROOT / "rtl").glob("*.sv")) + [str(RESET_TB)]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"reset test exit {result.returncode}")
    return parse_unknown(result.stdout)


def parse_unknown(text):
    found = re.findall(r"^unknown_outputs = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} 'unknown_outputs = ' lines, need exactly one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'unknown_outputs = {found[0]}' is not a count")
    return int(found[0])


def committed_fits(folder=PARAMS):
    fits = {corner: Path(folder) / f"{corner}.json" for corner in CORNERS}
    missing = [str(path) for path in fits.values() if not path.exists()]
    if missing:
        raise BenchError(f"committed fits missing: {', '.join(missing)}")
    return fits


def jobs_for(image, folder, fits):
    text = {corner: run.convert(path, folder) for corner, path in fits.items()}
    short = run.convert(SHORT_FIT, folder)
    gain = run.convert(GAIN_FIT, folder)
    jobs = []
    for corner in CORNERS:
        reachable, unreachable = reach_masks(fits[corner])
        scenario = "main" if corner == "tt" else "startup"
        jobs.append((image, scenario, text[corner], folder, corner,
                     {"reachable": f"{reachable:x}", "unreachable": f"{unreachable:x}"}))
    reachable, unreachable = reach_masks(SHORT_FIT)
    if not unreachable:
        raise BenchError(f"{SHORT_FIT}: every N is reachable, so it tests no cal_fail")
    jobs.append((image, "unreachable", short, folder, "short_bands",
                 {"reachable": f"{reachable:x}", "unreachable": f"{unreachable:x}"}))
    jobs.append((image, "known_gain", gain, folder, "known_gain", {"codes": expected_codes(GAIN_FIT)}))
    for when in ("first", "middle", "last", "settle"):
        jobs.append((image, f"held_{when}", text["tt"], folder, "tt", {}))
    for made, ran in STALE_PAIRS:
        jobs.append((image, "stale", text[made], folder, f"{made}_on_{ran}", {"other": text[ran]}))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SNALP_LOGIC_JOBS", "4")),
                        help="Icarus runs at once")
    parser.add_argument("--params", default=PARAMS, help="folder of the corner fits (default: the committed ones)")
    args = parser.parse_args(argv)
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rnm" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        image = run.build(folder)
        jobs = jobs_for(image, folder, committed_fits(args.params))
        results = run.run_all(jobs, args.jobs)
        unknown = reset_test(folder)
    except (BenchError, run.RunError, fittext.FitError, oscfit.FitError) as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    failures = cases = 0
    for (_, scenario, _, _, corner, _), result in zip(jobs, results):
        for name, verdict, detail in result["case_lines"]:
            print(f"{scenario:12s} {corner:16s} {name:28s} {verdict:4s} {detail}")
        failures += result["failures"]
        cases += result["cases"]
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    snalp_sim.print_run_time(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
