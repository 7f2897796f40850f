#!/usr/bin/env python3
"""Fit file for the real-number model: block measurements at one corner, written and checked."""

import argparse
import json
import math
import sys
import time
from pathlib import Path

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
PARAMS = MODEL / "params"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(MODEL))

import loop  # noqa: E402
import oscfit  # noqa: E402

BANDS = 8
CODES = 8
TAPS = 13
WINDOW = (0.20, 0.50)
MAX_WINDOW_GAP = 0.0125
MIN_PUMP_POINTS = 11
LEAKAGE_UA = 0.01
COMMITTED = "model/fit.py from block measurements at the corner; regenerate with make fit"
SOURCE = "transistors (schematic), the benches/fit_*.sp decks on netlists/ as they stood"
KEYS = ("generated_by", "source", "corner", "vdd", "temp", "bands", "pump", "pfd", "divider",
        "filter", "ladder", "comparator")


class FitFileError(oscfit.FitError):
    pass


# checking

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitFileError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise FitFileError(f"{where}: {value!r} must be positive")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list):
        raise FitFileError(f"{where}: not a list")
    if length is not None and len(values) != length:
        raise FitFileError(f"{where}: {len(values)} values, expected {length}")
    return [_number(value, f"{where}[{k}]") for k, value in enumerate(values)]


def _section(data, key, fields):
    part = data.get(key)
    if not isinstance(part, dict):
        raise FitFileError(f"{key}: missing or not an object")
    for field in fields:
        if field not in part:
            raise FitFileError(f"{key}: no {field}")
    return part


def _ascending(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FitFileError(f"{where}: control voltages must ascend")


def _covers(values, vdd, where):
    if values[0] > 1e-6 or values[-1] < vdd - 1e-6:
        raise FitFileError(f"{where}: runs from {values[0]} to {values[-1]} V, not 0 V to VDD ({vdd} V)")


def _coded(part, where, length):
    if not isinstance(part, dict) or sorted(part) != sorted(str(code) for code in range(CODES)):
        got = sorted(part) if isinstance(part, dict) else part
        raise FitFileError(f"{where}: needs codes 0 to {CODES - 1}, got {got}")
    return {int(code): _numbers(part[str(code)], f"{where}.{code}", length) for code in range(CODES)}


def check(data, where="fit"):
    """Every part of a fit file, or a FitFileError naming the first part that is missing or garbled."""
    if not isinstance(data, dict):
        raise FitFileError(f"{where}: not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise FitFileError(f"{where}: no {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise FitFileError(f"{where}: corner must be a name")
    vdd = _number(data["vdd"], f"{where}: vdd", positive=True)
    _number(data["temp"], f"{where}: temp")

    bands = data["bands"]
    if not isinstance(bands, dict) or sorted(bands) != sorted(str(band) for band in range(BANDS)):
        got = sorted(bands) if isinstance(bands, dict) else bands
        raise FitFileError(f"{where}: bands must be 0 to {BANDS - 1}, got {got}")
    for band in range(BANDS):
        name = f"{where}: band {band}"
        points = bands[str(band)]
        if not isinstance(points, list) or any(not isinstance(p, list) or len(p) != 2 for p in points):
            raise FitFileError(f"{name}: points must be [vctrl_v, f_ghz] pairs")
        if len(points) < 2:
            raise FitFileError(f"{name}: too few points ({len(points)})")
        volts = [_number(p[0], f"{name} vctrl") for p in points]
        for p in points:
            _number(p[1], f"{name} f_ghz", positive=True)
        _ascending(volts, name)
        _covers(volts, vdd, name)
        for a, b in zip(volts, volts[1:]):
            if b > WINDOW[0] and a < WINDOW[1] and b - a > MAX_WINDOW_GAP + 1e-9:
                raise FitFileError(f"{name}: too few points, {a} to {b} V is more than "
                                   f"{MAX_WINDOW_GAP * 1e3} mV inside the control window")

    pump = _section(data, "pump", ("vctrl_v", "source_ua", "sink_ua"))
    volts = _numbers(pump["vctrl_v"], f"{where}: pump.vctrl_v")
    if len(volts) < MIN_PUMP_POINTS:
        raise FitFileError(f"{where}: pump has too few points ({len(volts)})")
    _ascending(volts, f"{where}: pump")
    _covers(volts, vdd, f"{where}: pump")
    _coded(pump["source_ua"], f"{where}: pump.source_ua", len(volts))
    _coded(pump["sink_ua"], f"{where}: pump.sink_ua", len(volts))

    pfd = _section(data, "pfd", ("reset_ps", "blind_ps"))
    reset = _number(pfd["reset_ps"], f"{where}: pfd.reset_ps", positive=True)
    blind = _number(pfd["blind_ps"], f"{where}: pfd.blind_ps", positive=True)
    if blind < reset:
        raise FitFileError(f"{where}: pfd.blind_ps {blind} is below reset_ps {reset}")
    _number(_section(data, "divider", ("delay_ps",))["delay_ps"], f"{where}: divider.delay_ps", positive=True)
    passives = _section(data, "filter", ("r_ohm", "c1_f", "c2_f"))
    for key in ("r_ohm", "c1_f", "c2_f"):
        _number(passives[key], f"{where}: filter.{key}", positive=True)
    ladder = _section(data, "ladder", ("taps_v", "source_ohm", "settle_ns"))
    taps = _numbers(ladder["taps_v"], f"{where}: ladder.taps_v", TAPS)
    _ascending(taps, f"{where}: ladder.taps_v")
    _number(ladder["source_ohm"], f"{where}: ladder.source_ohm", positive=True)
    _number(ladder["settle_ns"], f"{where}: ladder.settle_ns", positive=True)
    _number(_section(data, "comparator", ("offset_mv",))["offset_mv"], f"{where}: comparator.offset_mv")
    return data


def load_path(path):
    path = Path(path)
    if not path.exists():
        raise FitFileError(f"no fit file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitFileError(f"{path}: not readable JSON ({error})") from error
    return check(data, str(path))


def load(corner, folder=PARAMS):
    return load_path(Path(folder) / f"{corner}.json")


# writing

def dump(data):
    """JSON with one band or one pump code a line."""
    def row(value):
        return json.dumps(value, separators=(", ", ": "))

    head = ",\n".join(f' "{key}": {row(data[key])}' for key in ("generated_by", "source", "corner", "vdd", "temp"))
    bands = ",\n".join(f'  "{band}": {row(points)}' for band, points in data["bands"].items())
    pump = data["pump"]
    pump_lines = [f'  "vctrl_v": {row(pump["vctrl_v"])}']
    for side in ("source_ua", "sink_ua"):
        codes = ",\n".join(f'   "{code}": {row(values)}' for code, values in pump[side].items())
        pump_lines.append(f'  "{side}": {{\n{codes}\n  }}')
    pump_text = ",\n".join(pump_lines)
    tail = ",\n".join(f' "{key}": {row(data[key])}' for key in ("pfd", "divider", "filter", "ladder", "comparator"))
    return f'{{\n{head},\n "bands": {{\n{bands}\n }},\n "pump": {{\n{pump_text}\n }},\n{tail}\n}}\n'


def pump_magnitudes(currents, where):
    """Currents in uA for the file, which holds magnitudes.

    With no headroom at a rail the steered current stops and the off switch's leakage, a few pA,
    reads as a tiny reverse current. We write that as 0 and fail on anything larger."""
    out = []
    for value in currents:
        if value < -LEAKAGE_UA:
            raise FitFileError(f"pump {where}: {value:.4f} uA flows the wrong way")
        out.append(max(round(float(value), 5), 0.0))
    return out


def pfd_section(result):
    """The detector's figures from fit_blocks.measure_pfd: the mean reset width, and the blind time
    of the slower direction, since the model takes one blind time for both inputs."""
    up_s, dn_s, blind = result
    return {"reset_ps": round(0.5 * (up_s + dn_s) * 1e12, 3),
            "blind_ps": round(max(side.value for side in blind.values()) * 1e12, 3)}


def assemble(context, results, generated_by=COMMITTED):
    """The fit file's contents from fit_blocks.measure_corner's results."""
    pump_volts = None
    source, sink = {}, {}
    for code in range(CODES):
        volts, sink_ua, source_ua = results[f"pump_c{code}"]
        if pump_volts is None:
            pump_volts = [round(float(v), 6) for v in volts]
        source[str(code)] = pump_magnitudes(source_ua, f"source code {code}")
        sink[str(code)] = pump_magnitudes(sink_ua, f"sink code {code}")
    taps, resistances, settle_s = results["ladder"]
    r, c1, c2 = loop.filter_values(res_scale=context.res_scale, cap_scale=context.cap_scale)
    return {
        "generated_by": generated_by,
        "source": SOURCE,
        "corner": context.corner,
        "vdd": context.vdd,
        "temp": context.temp,
        "bands": {str(band): results[f"tuning_b{band}"] for band in range(BANDS)},
        "pump": {"vctrl_v": pump_volts, "source_ua": source, "sink_ua": sink},
        "pfd": pfd_section(results["pfd"]),
        "divider": {"delay_ps": round(results["divider"] * 1e12, 3)},
        "filter": {"r_ohm": float(f"{r:.6g}"), "c1_f": float(f"{c1:.6g}"), "c2_f": float(f"{c2:.6g}")},
        "ladder": {
            "taps_v": [round(v, 6) for v in taps],
            "source_ohm": round(sum(resistances) / len(resistances), 1),
            "settle_ns": round(settle_s * 1e9, 2),
        },
        "comparator": {"offset_mv": round(results["comparator"] * 1e3, 3)},
    }


def summary(data, results):
    """Lines that give each part's figures, for the log."""
    lines = []
    for band in range(BANDS):
        inside = [f for v, f in data["bands"][str(band)] if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
        lines.append(f"band {band}: {max(inside):.3f} to {min(inside):.3f} GHz over the window")
    volts = data["pump"]["vctrl_v"]
    k = min(range(len(volts)), key=lambda i: abs(volts[i] - 0.35))
    for code in range(CODES):
        source = data["pump"]["source_ua"][str(code)][k]
        sink = data["pump"]["sink_ua"][str(code)][k]
        lines.append(f"pump code {code} at {volts[k]:.3f} V: source {source:.3f} uA, sink {sink:.3f} uA")
    up_s, dn_s, blind = results["pfd"]
    lines.append(f"reset pulse: up {up_s * 1e12:.2f} ps, dn {dn_s * 1e12:.2f} ps")
    for late, other in (("fb", "reference"), ("ref", "fb")):
        side = blind[late]
        lines.append(f"blind time, {late} after a resetting {other} edge: lost at {side.lost * 1e12:.1f} ps, "
                     f"caught at {side.caught * 1e12:.1f} ps")
    lines.append(f"divider delay: {data['divider']['delay_ps']:.2f} ps")
    _, resistances, _ = results["ladder"]
    ladder = data["ladder"]
    lines.append(f"ladder: taps {ladder['taps_v'][0]:.4f} to {ladder['taps_v'][-1]:.4f} V, source "
                 f"{min(resistances) / 1e3:.2f} to {max(resistances) / 1e3:.2f} kohm, settles in {ladder['settle_ns']:.0f} ns")
    lines.append(f"comparator offset: {data['comparator']['offset_mv']:.2f} mV")
    passives = data["filter"]
    lines.append(f"filter: {passives['r_ohm'] / 1e3:.3f} kohm, {passives['c1_f'] * 1e12:.3f} pF, "
                 f"{passives['c2_f'] * 1e12:.3f} pF")
    return lines


def run(corner=None, out=None, jobs=1, folder=None, generated_by=COMMITTED):
    """Measure the corner, write the checked fit file, and return its contents."""
    import fit_blocks

    started = time.time()
    context = fit_blocks.setup(corner, folder)
    results, walls = fit_blocks.measure_corner(context, jobs)
    data = check(assemble(context, results, generated_by), f"{context.corner} fit")
    out = Path(out) if out else PARAMS / f"{context.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(data))
    load_path(out)
    for line in summary(data, results):
        print(f"# {context.corner} {line}")
    tuning = sum(wall for name, wall in walls.items() if name.startswith("tuning"))
    pump = sum(wall for name, wall in walls.items() if name.startswith("pump"))
    print(f"# {context.corner} core time: tuning {tuning:.0f} s, pump {pump:.0f} s, "
          f"others {sum(walls.values()) - tuning - pump:.0f} s, total {sum(walls.values()):.0f} s")
    print(f"# {context.corner} fit written to {out}")
    return data, time.time() - started


def main():
    parser = argparse.ArgumentParser(description="Measure the blocks at a corner and write its fit file.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="fit file, model/params/CORNER.json unless given")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    import snalp_sim
    from measure import MeasureError

    try:
        _, wall = run(args.corner, args.out, args.jobs)
    except (snalp_sim.SimulationError, MeasureError, FitFileError, OSError, KeyError) as error:
        print(f"fit {args.corner}: {error}", file=sys.stderr)
        return 1
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
