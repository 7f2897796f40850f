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
# band 4 runs backwards where N = 20 would lock in it, so that entry must come from another band
REVERSED_FIT = CASES / "logic_reversed_band.json"
# The ring slowed to this factor puts N = 20 two taps below its lock tap 4 in band 3 on that fit, so
# the next write of N = 20 takes the band correction. Band 4, rejected for its gain, lies nearest then.
CORRECT_SCALE = 0.91
RESET_TB = ROOT / "tb" / "reset_tb.sv"
REF_HZ = 1 / loop.REF_PERIOD
# Tables made at one supply and temperature, run at another: the same process at both ends of the
# temperature range, and typical against 0.735 V and 125 C.
STALE_PAIRS = [("ff_cold", "ff_hot"), ("ff_hot", "ff_cold"), ("tt", "ff_hot")]
# entries that a strict bracket alone would lose (DR33): N = 20 at ss_hot crosses at tap 5.06 against a
# predicted 4.95, and N = 21 at ff_hot likewise
WATCHED = {"ss_hot": 20, "ff_hot": 21}
# the recalibration case runs the tt table at this corner's condition, so that the new table differs
RECAL_CONDITION = "ff_hot"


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


# calibration as the logic does it, worked from the fit's own curves
SEARCH_TAPS = (3, 9)
MID_TAP = 6
LAST_TAP = 12
# A count in the model can sit a count or so off the fit's frequency (the window's quantisation and
# the ladder's residual settling), so each decision is also taken on counts moved by up to
# COUNT_NOISE, and every outcome reached is accepted.
COUNT_NOISE = 2
NOISE_TRIALS = 200
NOISE_SEED = 7


def code_for_dc(dc, n):
    """The pump code for a count difference dc (one tap, 8192 cycles): 7 for no gain."""
    return 7 if dc <= 0 else loop.code_for_counts(int(dc), n)


def table_from_counts(counts, n):
    """One N's calibration from the counts of every band at every tap (counts[band][tap], integers).

    Returns (band or None, lock tap or None, {band: code}, reach) with the RTL's integer rule: positions
    in sixteenths of a tap from the search taps' chord, the band nearest tap 6 first and the second
    nearest if it fails, a tap step until the counts bracket the target. reach holds the bands that a
    band correction may take: a predicted lock point at or below the high search tap, and no failed
    gain check."""
    low_tap, high_tap = SEARCH_TAPS
    span = (high_tap - low_tap) * 16
    target = 512 * n
    codes, positions = {}, {}
    for band in range(8):
        low, high = counts[band][low_tap], counts[band][high_tap]
        chord = low - high
        if chord <= 0:
            continue
        quotient = abs(low - target) * span // chord
        if low >= target:
            if quotient > LAST_TAP * 16 - low_tap * 16:
                continue
            positions[band] = low_tap * 16 + quotient
        else:
            if quotient > low_tap * 16:
                continue
            positions[band] = low_tap * 16 - quotient
        codes[band] = code_for_dc(chord // (high_tap - low_tap), n)
    reach = {band for band, position in positions.items() if position <= high_tap * 16}
    # a stable sort keeps the lower band first among equal distances, as the RTL's strict comparisons do
    choices = sorted(positions, key=lambda band: abs(positions[band] - 16 * MID_TAP))[:2]
    for band in choices:
        lower = min(positions[band] >> 4, LAST_TAP - 1)
        while True:
            upper_count, lower_count = counts[band][lower + 1], counts[band][lower]
            if lower_count - upper_count <= 0:
                break
            if upper_count > target:
                if lower == LAST_TAP - 1:
                    break
                lower += 1
            elif lower_count < target:
                if lower == 0:
                    break
                lower -= 1
            else:
                codes[band] = code_for_dc(lower_count - upper_count, n)
                lock_tap = lower if lower_count - target <= target - upper_count else lower + 1
                return band, lock_tap, codes, reach
        reach.discard(band)
    return None, None, codes, reach


def expected_table(fit_json):
    """What calibration must store for every N, from the fit's curves, independent of the RTL.

    Returns {n: {"good": bool, "fail": bool, "bands": set, "reach": set, "codes": {band: set},
    "taps": set}}: the outcomes reached on the exact counts and on counts moved by up to COUNT_NOISE."""
    fit = fittext.load(fit_json)
    curves = oscfit.OscFit(fit["bands"])
    exact = np.array([[loop.COUNTS_PER_HZ * curves.frequency(band, v) for v in fit["taps"]] for band in range(8)])
    if exact.shape != (8, LAST_TAP + 1) or not np.all(np.isfinite(exact)):
        raise BenchError(f"{fit_json}: counts not defined at every band and tap")
    rng = np.random.default_rng(NOISE_SEED)
    trials = [np.rint(exact).astype(int)]
    trials += [np.rint(exact + rng.uniform(-COUNT_NOISE, COUNT_NOISE, exact.shape)).astype(int)
               for _ in range(NOISE_TRIALS)]
    table = {}
    for n in range(16, 25):
        entry = {"good": False, "fail": False, "bands": set(), "reach": set(), "codes": {b: set() for b in range(8)},
                 "taps": set()}
        for counts in trials:
            band, tap, codes, reach = table_from_counts(counts.tolist(), n)
            entry["reach"] |= reach
            if band is None:
                entry["fail"] = True
            else:
                entry["good"] = True
                entry["bands"].add(band)
                entry["taps"].add(tap)
            for b, code in codes.items():
                entry["codes"][b].add(code)
        table[n] = entry
    return table


def table_text(table):
    """The table as the bench reads it: N, outcome (1 good, 2 fail, 3 either), then as masks the stored
    bands, the bands a correction may take and each band's codes."""
    lines = []
    for n in range(16, 25):
        entry = table[n]
        outcome = int(entry["good"]) | (int(entry["fail"]) << 1)
        bands = sum(1 << b for b in entry["bands"])
        reach = sum(1 << b for b in entry["reach"])
        codes = [sum(1 << c for c in entry["codes"][b]) for b in range(8)]
        lines.append(" ".join([str(n), str(outcome), f"{bands:x}", f"{reach:x}"] + [f"{mask:x}" for mask in codes]))
    return "\n".join(lines) + "\n"


def write_expected(fit_json, folder, name, table=None):
    path = Path(folder).resolve() / f"expected_{name}.txt"
    path.write_text(table_text(expected_table(fit_json) if table is None else table))
    return path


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
    """Every scenario, longest first, so that two processes end near together."""
    text = {corner: run.convert(path, folder) for corner, path in fits.items()}
    expect = {corner: write_expected(path, folder, corner) for corner, path in fits.items()}
    short = run.convert(SHORT_FIT, folder)
    gain = run.convert(GAIN_FIT, folder)
    jobs = []
    for corner in CORNERS:
        reachable, unreachable = reach_masks(fits[corner])
        scenario = "main" if corner == "tt" else "startup"
        plusargs = {"reachable": f"{reachable:x}", "unreachable": f"{unreachable:x}", "expect": expect[corner]}
        if corner in WATCHED:
            plusargs["watch"] = WATCHED[corner]
        jobs.append((image, scenario, text[corner], folder, corner, plusargs))
    for when in ("first", "middle", "last", "settle"):
        jobs.append((image, f"held_{when}", text["tt"], folder, "tt", {"expect": expect["tt"]}))
    jobs.append((image, "recal", text["tt"], folder, f"tt_on_{RECAL_CONDITION}",
                 {"expect": expect["tt"], "other": text[RECAL_CONDITION], "other_expect": expect[RECAL_CONDITION]}))
    for made, ran in STALE_PAIRS:
        jobs.append((image, "stale", text[made], folder, f"{made}_on_{ran}", {"other": text[ran], "expect": expect[made]}))
    reachable, unreachable = reach_masks(SHORT_FIT)
    if not unreachable:
        raise BenchError(f"{SHORT_FIT}: every N is reachable, so it tests no cal_fail")
    jobs.append((image, "unreachable", short, folder, "short_bands",
                 {"reachable": f"{reachable:x}", "unreachable": f"{unreachable:x}",
                  "expect": write_expected(SHORT_FIT, folder, "short_bands")}))
    jobs.append((image, "known_gain", gain, folder, "known_gain",
                 {"codes": expected_codes(GAIN_FIT), "expect": write_expected(GAIN_FIT, folder, "known_gain")}))
    reachable, unreachable = reach_masks(REVERSED_FIT)
    reversed_table = expected_table(REVERSED_FIT)
    if 4 in reversed_table[20]["bands"] | reversed_table[20]["reach"] or not reversed_table[20]["codes"][4]:
        raise BenchError(f"{REVERSED_FIT}: N = 20 no longer rejects band 4 for its gain, so the correction case tests nothing")
    jobs.append((image, "startup", run.convert(REVERSED_FIT, folder), folder, "reversed_band",
                 {"reachable": f"{reachable:x}", "unreachable": f"{unreachable:x}", "watch": 20, "gain_fault": 1,
                  "correct_scale": CORRECT_SCALE,
                  "expect": write_expected(REVERSED_FIT, folder, "reversed_band", reversed_table)}))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SNALP_LOGIC_JOBS", "2")),
                        help="simulator processes at once")
    parser.add_argument("--simulator", choices=run.SIMULATORS, default=run.DEFAULT_SIMULATOR,
                        help="for the scenarios; the reset test always runs in Icarus")
    parser.add_argument("--params", default=PARAMS, help="folder of the corner fits (default: the committed ones)")
    args = parser.parse_args(argv)
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rnm" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        unknown = reset_test(folder)
        image = run.build(folder, simulator=args.simulator)
        jobs = jobs_for(image, folder, committed_fits(args.params))
        results = run.run_all(jobs, args.jobs, stop_at_failure=True)
    except (BenchError, run.RunError, fittext.FitError, oscfit.FitError) as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    failures = cases = 0
    stopped = []
    for (_, scenario, _, _, corner, _), result in zip(jobs, results):
        if result is None:
            stopped.append(f"{scenario} {corner}")
            continue
        for name, verdict, detail in result["case_lines"]:
            print(f"{scenario:12s} {corner:16s} {name:28s} {verdict:4s} {detail}")
        failures += result["failures"]
        cases += result["cases"]
    if stopped:
        print(f"ended after the first failure, not run to the end: {', '.join(stopped)}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    snalp_sim.print_run_time(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
