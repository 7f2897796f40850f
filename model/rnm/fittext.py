#!/usr/bin/env python3
"""Checks a corner's fit (JSON) and writes it as the plain text that the real-number models read."""

import json
import math
import sys
from pathlib import Path

BANDS = 8
CODES = 8
TAPS = 13
WINDOW = (0.20, 0.50)
WINDOW_STEP = 0.0125
EDGE_TOLERANCE = 1e-3      # V: the first and last points may stop this short of the rails
FORMAT = "snalp_fit_text 2"


class FitError(ValueError):
    pass


def number(value, where, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: not a number: {value!r}")
    if positive and value <= 0:
        raise FitError(f"{where}: must be positive, got {value}")
    if nonnegative and value < 0:
        raise FitError(f"{where}: must not be negative, got {value}")
    return float(value)


def section(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise FitError(f"{where}: missing {key!r}")
    return data[key]


def ascending_span(values, vdd, where):
    if len(values) < 4:
        raise FitError(f"{where}: too few points ({len(values)}, need at least 4)")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FitError(f"{where}: control voltages must ascend")
    if values[0] > EDGE_TOLERANCE or values[-1] < vdd - EDGE_TOLERANCE:
        raise FitError(f"{where}: points span {values[0]:.3f} to {values[-1]:.3f} V, need 0 V to VDD ({vdd} V)")


def check_bands(data, vdd):
    bands = section(data, "bands", "fit")
    if not isinstance(bands, dict):
        raise FitError("bands: not a table")
    missing = [str(b) for b in range(BANDS) if str(b) not in bands]
    if missing:
        raise FitError(f"bands: missing band {', '.join(missing)}")
    checked = {}
    for band in range(BANDS):
        where = f"band {band}"
        points = bands[str(band)]
        if not isinstance(points, list) or any(not isinstance(p, list) or len(p) != 2 for p in points):
            raise FitError(f"{where}: points must be [vctrl_v, f_ghz] pairs")
        vctrl = [number(v, where) for v, _ in points]
        freq = [number(f, where, positive=True) for _, f in points]
        ascending_span(vctrl, vdd, where)
        inside = [v for v in vctrl if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
        grid = sorted(set(inside) | {WINDOW[0], WINDOW[1]})
        wide = max(b - a for a, b in zip(grid, grid[1:]))
        if wide > WINDOW_STEP + 1e-6:
            raise FitError(f"{where}: points {wide * 1e3:.1f} mV apart inside the window, at most 12.5 mV allowed")
        checked[band] = list(zip(vctrl, freq))
    return checked


def check_pump(data, vdd):
    pump = section(data, "pump", "fit")
    vctrl = [number(v, "pump vctrl_v") for v in section(pump, "vctrl_v", "pump")]
    ascending_span(vctrl, vdd, "pump")
    currents = {}
    for side in ("source_ua", "sink_ua"):
        table = section(pump, side, "pump")
        for code in range(CODES):
            where = f"pump {side} code {code}"
            values = [number(i, where, nonnegative=True) for i in section(table, str(code), f"pump {side}")]
            if len(values) != len(vctrl):
                raise FitError(f"{where}: {len(values)} currents for {len(vctrl)} control voltages")
            currents[side, code] = values
    return vctrl, currents


def check(data):
    """Every field the models need, with its range; raises FitError on the first fault."""
    if not isinstance(data, dict):
        raise FitError("fit: not a JSON object")
    vdd = number(section(data, "vdd", "fit"), "vdd", positive=True)
    if not 0.5 <= vdd <= 1.0:
        raise FitError(f"vdd: {vdd} V is not a supply of this kit")
    fit = {"corner": str(section(data, "corner", "fit")), "vdd": vdd,
           "temp": number(section(data, "temp", "fit"), "temp")}
    fit["bands"] = check_bands(data, vdd)
    fit["pump_vctrl"], fit["pump"] = check_pump(data, vdd)
    pfd = section(data, "pfd", "fit")
    fit["reset_ps"] = number(section(pfd, "reset_ps", "pfd"), "pfd reset_ps", positive=True)
    fit["blind_ps"] = number(section(pfd, "blind_ps", "pfd"), "pfd blind_ps", positive=True)
    if fit["blind_ps"] < fit["reset_ps"]:
        raise FitError(f"pfd blind_ps: {fit['blind_ps']} ps is below reset_ps ({fit['reset_ps']} ps)")
    fit["delay_ps"] = number(section(section(data, "divider", "fit"), "delay_ps", "divider"), "divider delay_ps",
                             nonnegative=True)
    lpf = section(data, "filter", "fit")
    fit["filter"] = [number(section(lpf, key, "filter"), f"filter {key}", positive=True)
                     for key in ("r_ohm", "c1_f", "c2_f")]
    ladder = section(data, "ladder", "fit")
    taps = [number(v, "ladder taps_v") for v in section(ladder, "taps_v", "ladder")]
    if len(taps) != TAPS:
        raise FitError(f"ladder taps_v: {len(taps)} taps, need {TAPS}")
    if any(b <= a for a, b in zip(taps, taps[1:])) or taps[0] <= 0 or taps[-1] >= vdd:
        raise FitError("ladder taps_v: taps must ascend inside 0 V to VDD")
    fit["taps"] = taps
    fit["source_ohm"] = number(section(ladder, "source_ohm", "ladder"), "ladder source_ohm", positive=True)
    fit["settle_ns"] = number(section(ladder, "settle_ns", "ladder"), "ladder settle_ns", nonnegative=True)
    fit["offset_mv"] = number(section(section(data, "comparator", "fit"), "offset_mv", "comparator"),
                              "comparator offset_mv")
    return fit


def load(path):
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: no such fit file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FitError(f"{path}: not valid JSON ({exc})") from exc
    try:
        return check(data)
    except FitError as exc:
        raise FitError(f"{path}: {exc}") from exc


def to_text(fit):
    """SI units throughout (V, Hz, A, ohm, F, s) except the detector's and divider's times in ps and the
    offset in mV."""
    lines = [FORMAT, f"corner {fit['corner']}", f"vdd {fit['vdd']!r}", f"temp {fit['temp']!r}", f"bands {BANDS}"]
    for band in range(BANDS):
        points = fit["bands"][band]
        lines.append(f"band {band} {len(points)}")
        lines += [f"{v!r} {f * 1e9!r}" for v, f in points]
    lines.append(f"pump {len(fit['pump_vctrl'])}")
    for k, v in enumerate(fit["pump_vctrl"]):
        source = " ".join(repr(fit["pump"]["source_ua", c][k] * 1e-6) for c in range(CODES))
        sink = " ".join(repr(fit["pump"]["sink_ua", c][k] * 1e-6) for c in range(CODES))
        lines.append(f"{v!r} {source} {sink}")
    lines.append(f"reset_ps {fit['reset_ps']!r}")
    lines.append(f"blind_ps {fit['blind_ps']!r}")
    lines.append(f"divider_delay_ps {fit['delay_ps']!r}")
    lines.append("filter " + " ".join(repr(x) for x in fit["filter"]))
    lines.append("taps " + " ".join(repr(v) for v in fit["taps"]))
    lines.append(f"ladder {fit['source_ohm']!r} {fit['settle_ns'] * 1e-9!r}")
    lines.append(f"comparator_offset_mv {fit['offset_mv']!r}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def convert(source, target):
    text = to_text(load(source))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return target


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: fittext.py FIT.json OUT.txt")
    try:
        convert(*argv)
    except FitError as exc:
        raise SystemExit(f"fittext: {exc}") from exc


if __name__ == "__main__":
    main()
