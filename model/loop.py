"""Charge-pump loop equations: open-loop gain, crossover, phase margin, closed-loop bandwidth, pump code."""

import functools
from math import factorial
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import brentq

import oscfit

REF_PERIOD = 4e-9
UNIT_FRACTION = 0.5      # I0 = UNIT_FRACTION * VDD / UNIT_RESISTOR
UNIT_RESISTOR = 100e3
CODES = 8
ROOT = Path(__file__).resolve().parent.parent
LPF_NETLIST = ROOT / "netlists" / "lpf.sp"
LIMITS = ROOT / "signoff" / "snalp.limits.toml"
CONSTANTS_SVH = ROOT / "rtl" / "snalp_loop_constants.svh"

# bandwidth rows
BW_LOW_MIN = 6e6
BW_HIGH_MAX = 15e6
PM_MIN = 50.0
N_RANGE = range(16, 25)

# calibration: counts at N = NCAL over CAL_CYCLES reference cycles, taps VDD / TAP_DIVISIONS apart
NCAL = 16
CAL_CYCLES = 8192
TAP_DIVISIONS = 28
TAP_FIRST = 8
TAPS = 13
COUNTS_PER_HZ = CAL_CYCLES * REF_PERIOD / NCAL

# Icp |Kvco| / N at the nominal resistor, in A Hz / V, for one unit of (code + 1) dc / N. VDD cancels
# because the unit current and the tap step both follow it.
GAIN_PER_X = (UNIT_FRACTION / UNIT_RESISTOR) / (COUNTS_PER_HZ / TAP_DIVISIONS)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def filter_values(netlist=LPF_NETLIST, res_scale=1.0, cap_scale=1.0):
    """R, C1 and C2 as written in the filter's netlist, at a corner's passive spread."""
    values = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^(R1|C1|C2)\s+\S+\s+\S+\s+\{([^*}]+)\*(res|cap)_scale\}", line.strip(), re.I)
        if match:
            values[match.group(1).upper()] = spice_number(match.group(2))
    if set(values) != {"R1", "C1", "C2"}:
        raise ValueError(f"{netlist}: R1, C1 and C2 not all found")
    return values["R1"] * res_scale, values["C1"] * cap_scale, values["C2"] * cap_scale


def filter_impedance(s, r, c1, c2):
    """R in series with C1, in parallel with C2."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq, icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    """Loop gain at freq (Hz); kvco in Hz/V, its magnitude taken. delay is the sampling and divider lag."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = icp / (2 * np.pi) * filter_impedance(s, r, c1, c2) * 2 * np.pi * abs(kvco) / (s * n)
    return gain * np.exp(-s * delay)


def crossover(icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    magnitude = lambda f: abs(open_loop(f, icp, kvco, n, r, c1, c2, delay)) - 1.0  # noqa: E731
    low, high = 1e3, 1e10
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("no unity-gain crossover between 1 kHz and 10 GHz")
    return brentq(magnitude, low, high, xtol=1.0)


def phase_margin(icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    fc = crossover(icp, kvco, n, r, c1, c2, delay)
    return 180.0 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, r, c1, c2, delay)))


def closed_loop_3db(icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    """Highest frequency where |G/(1+G)| is still within 3 dB of its low-frequency value of 1."""
    freq = np.logspace(4, 9, 4000)
    gain = open_loop(freq, icp, kvco, n, r, c1, c2, delay)
    response = np.abs(gain / (1 + gain))
    above = np.nonzero(response >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] == freq.size - 1:
        raise ValueError("closed-loop response never falls 3 dB below 1 GHz")
    k = above[-1]
    f0, f1 = np.log(freq[k]), np.log(freq[k + 1])
    r0, r1 = response[k] - 1 / np.sqrt(2), response[k + 1] - 1 / np.sqrt(2)
    return float(np.exp(f0 + (f1 - f0) * r0 / (r0 - r1)))


def unit_current(vdd, res_scale=1.0):
    return UNIT_FRACTION * vdd / (UNIT_RESISTOR * res_scale)


def pump_code(icp_target, unit):
    """code = clamp(round(Icp / I0) - 1, 0, 7), so that Icp = I0 (code + 1)."""
    if unit <= 0 or icp_target <= 0:
        raise ValueError("pump and unit currents must be positive")
    return int(min(max(round(icp_target / unit) - 1, 0), CODES - 1))


def icp_for_crossover(fc, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    """Pump current that puts the crossover at fc."""
    return brentq(lambda icp: crossover(icp, kvco, n, r, c1, c2, delay) - fc, 1e-7, 1e-3, xtol=1e-10)


def loop_rows(icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2):
    """Crossover, -3 dB point and margin, and the lower and higher of the two bandwidths."""
    fc = crossover(icp, kvco, n, r, c1, c2, delay)
    f3db = closed_loop_3db(icp, kvco, n, r, c1, c2, delay)
    pm = phase_margin(icp, kvco, n, r, c1, c2, delay)
    return {"crossover": fc, "f3db": f3db, "pm": pm, "bw_low": min(fc, f3db), "bw_high": max(fc, f3db)}


def frequency_step_error(step_hz, icp, kvco, n, r, c1, c2, delay=REF_PERIOD / 2, pade_order=6, points=20000):
    """Peak timing error (s) of the feedback edge after a step of step_hz in the ring's frequency, and its time.

    The error is (step / (N f_ref)) times the impulse response of 1 / (s^2 (1 + G(s))), positive when the
    feedback edge comes early. The delay enters as a Pade approximant. Time is scaled by the loop's natural
    frequency, so that the polynomials stay well conditioned."""
    if not all(np.isfinite(value) and value > 0 for value in (icp, abs(kvco), n, r, c1)) or not c2 >= 0:
        raise ValueError("pump current, gain, N, R and C1 must be positive and C2 not negative")
    if not np.isfinite(step_hz) or delay < 0:
        raise ValueError("the step must be finite and the delay not negative")
    # s^2 G(s) = a (1 + s tz) / (1 + s tp) exp(-s delay)
    a = icp * abs(kvco) / (n * (c1 + c2))
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    w0 = np.sqrt(a)
    zero, pole, lag = tz * w0, tp * w0, delay * w0
    # exp(-s delay) as the [m/m] Pade approximant upper / lower, in closed form
    m = pade_order
    weights = np.array([factorial(2 * m - k) * factorial(m) / (factorial(2 * m) * factorial(k) * factorial(m - k))
                        for k in range(m, -1, -1)])
    powers = lag ** np.arange(m, -1, -1)
    upper = weights * powers * (-1.0) ** np.arange(m, -1, -1)
    lower = weights * powers

    # E(p) = (1 + p tp) lower / (p^2 (1 + p tp) lower + (1 + p tz) upper), with p = s / w0
    numerator = np.trim_zeros(np.polymul([pole, 1.0], lower), "f")
    denominator = np.trim_zeros(np.polyadd(np.polymul([pole, 1.0, 0.0, 0.0], lower), np.polymul([zero, 1.0], upper)),
                                "f")
    if np.any(np.roots(denominator).real >= 0):
        raise ValueError("the loop is unstable")
    scaled = np.linspace(0.0, 40.0, points)
    _, response = signal.impulse(signal.lti(numerator, denominator), T=scaled)
    k = int(np.argmax(np.abs(response)))
    if k >= points - points // 10:
        raise ValueError("the error has not peaked within the time simulated")
    scale = step_hz / (n / REF_PERIOD) / w0
    return float(response[k] * scale), float(scaled[k] / w0)


def rows_hold(rows):
    return rows["bw_low"] >= BW_LOW_MIN and rows["bw_high"] <= BW_HIGH_MAX and rows["pm"] >= PM_MIN


def corner_spreads(limits=LIMITS):
    """res_scale and cap_scale of every corner in the limits file."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    spreads = {}
    for corner in table.get("corner", []):
        params = corner.get("params", {})
        if "res_scale" not in params or "cap_scale" not in params:
            raise ValueError(f"{limits}: corner {corner.get('name')} has no res_scale or cap_scale")
        spreads[corner["name"]] = (float(params["res_scale"]), float(params["cap_scale"]))
    if not spreads:
        raise ValueError(f"{limits}: no corners")
    return spreads


def spread_rows(gain, r, c1, c2, res_scale, cap_scale):
    """Rows for a loop gain set at the nominal resistor (Icp |Kvco| / N, A Hz / V) at a corner's spread.

    The unit current follows the resistor spread, so the corner's own gain is gain / res_scale."""
    return loop_rows(gain / res_scale, 1.0, 1, r * res_scale, c1 * cap_scale, c2 * cap_scale)


def gain_range(r, c1, c2, res_scale=1.0, cap_scale=1.0, low=300.0, high=3e5, points=200):
    """Range of nominal loop gain (A Hz / V) within which the three rows hold at one spread."""
    grid = np.geomspace(low, high, points)
    good = np.array([rows_hold(spread_rows(g, r, c1, c2, res_scale, cap_scale)) for g in grid])
    if not good.any():
        raise ValueError(f"no loop gain meets the bandwidth rows at res {res_scale}, cap {cap_scale}")
    first, last = np.nonzero(good)[0][[0, -1]]
    if not good[first:last + 1].all():
        raise ValueError("the loop gains that meet the rows are not one interval")
    if first == 0 or last == grid.size - 1:
        raise ValueError("the rows hold at the edge of the gain search")

    def edge(bad, ok):
        for _ in range(40):
            mid = np.sqrt(bad * ok)
            if rows_hold(spread_rows(mid, r, c1, c2, res_scale, cap_scale)):
                ok = mid
            else:
                bad = mid
        return ok

    return edge(grid[first - 1], grid[first]), edge(grid[last + 1], grid[last])


def predicted_crossover(gain, r, c1, c2):
    """Crossover of the nominal filter at a nominal loop gain: what the logic's rule aims at."""
    return crossover(gain, 1.0, 1, r, c1, c2)


def gain_for_crossover(fc, r, c1, c2):
    return brentq(lambda gain: predicted_crossover(gain, r, c1, c2) - fc, 1.0, 1e7, xtol=1e-6)


def bandwidth_window(netlist=LPF_NETLIST, limits=LIMITS):
    """Window of predicted crossover within which the rows hold at every corner's passive spread."""
    r, c1, c2 = filter_values(netlist)
    corners = {}
    for name, (res_scale, cap_scale) in corner_spreads(limits).items():
        low, high = gain_range(r, c1, c2, res_scale, cap_scale)
        corners[name] = {"gain": (low, high),
                         "crossover": (predicted_crossover(low, r, c1, c2), predicted_crossover(high, r, c1, c2))}
    low_corner = max(corners, key=lambda name: corners[name]["gain"][0])
    high_corner = min(corners, key=lambda name: corners[name]["gain"][1])
    low, high = corners[low_corner]["gain"][0], corners[high_corner]["gain"][1]
    if low >= high:
        raise ValueError(f"no loop gain meets the rows at every corner ({low_corner} needs {low:.0f}, "
                         f"{high_corner} allows {high:.0f} A Hz/V)")
    f_low, f_high = predicted_crossover(low, r, c1, c2), predicted_crossover(high, r, c1, c2)
    centre = np.sqrt(f_low * f_high)
    return {"filter": (r, c1, c2), "corners": corners, "gain": (low, high), "crossover": (f_low, f_high),
            "low_corner": low_corner, "high_corner": high_corner, "centre": centre,
            "centre_gain": gain_for_crossover(centre, r, c1, c2)}


def target_x(netlist=LPF_NETLIST, limits=LIMITS):
    """Target of (code + 1) dc / N: the predicted crossover at the window's geometric centre."""
    return bandwidth_window(netlist, limits)["centre_gain"] / GAIN_PER_X


@functools.lru_cache(maxsize=None)
def code_target_q8(netlist=LPF_NETLIST, limits=LIMITS):
    return int(round(256 * target_x(netlist, limits)))


def _check_n(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n not in N_RANGE:
        raise ValueError(f"N must be an integer from {N_RANGE.start} to {N_RANGE.stop - 1}, got {n!r}")


def code_for_counts(dc, n, target_q8=None):
    """Pump code from the count difference dc between adjacent taps at N = n, with the RTL's comparisons."""
    if isinstance(dc, bool) or not isinstance(dc, (int, np.integer)) or dc <= 0:
        raise ValueError(f"count difference must be a positive integer, got {dc!r}")
    _check_n(n)
    q8 = code_target_q8() if target_q8 is None else int(target_q8)
    return sum((c + 1) * (c + 2) * (256 * int(dc)) ** 2 < (q8 * int(n)) ** 2 for c in range(CODES - 1))


def counts_for_gain(kvco_hz_per_v, vdd):
    """Count difference, not rounded, that a gain gives between adjacent taps."""
    if not np.isfinite(kvco_hz_per_v) or kvco_hz_per_v == 0 or not vdd > 0:
        raise ValueError(f"need a finite non-zero gain and a positive supply, got {kvco_hz_per_v!r}, {vdd!r}")
    return abs(kvco_hz_per_v) * (vdd / TAP_DIVISIONS) * COUNTS_PER_HZ


def code_for_gain(kvco_hz_per_v, n, vdd, target_q8=None):
    """Pump code for a physical gain, with the same comparisons as code_for_counts."""
    dc = counts_for_gain(kvco_hz_per_v, vdd)
    _check_n(n)
    q8 = code_target_q8() if target_q8 is None else int(target_q8)
    return sum((c + 1) * (c + 2) * (256 * dc) ** 2 < (q8 * n) ** 2 for c in range(CODES - 1))


def write_constants(path=CONSTANTS_SVH, netlist=LPF_NETLIST, limits=LIMITS):
    window = bandwidth_window(netlist, limits)
    x = window["centre_gain"] / GAIN_PER_X
    q8 = int(round(256 * x))
    f_low, f_high = window["crossover"]
    text = (
        "// Generated by model/loop.py from netlists/lpf.sp; regenerate with python3 model/loop.py constants\n"
        f"// crossover window {f_low / 1e6:.2f} to {f_high / 1e6:.2f} MHz, centre {window['centre'] / 1e6:.2f} MHz, "
        f"X = {x:.3f}\n"
        f"localparam int unsigned CODE_TARGET_Q8 = {q8};\n"
    )
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return q8


def read_constants(path=CONSTANTS_SVH):
    text = Path(path).read_text()
    match = re.search(r"localparam\s+int\s+unsigned\s+CODE_TARGET_Q8\s*=\s*(\d+)\s*;", text)
    if not match:
        raise ValueError(f"{path}: no CODE_TARGET_Q8")
    return int(match.group(1))


def bandwidth_over_n(logic, fit, vdd, res_scale=1.0, cap_scale=1.0, settled=None, netlist=LPF_NETLIST,
                     delay=REF_PERIOD / 2):
    """Rows at each N from the logic's band and code, with the true local gain at the settled vctrl.

    logic maps N to (band, code); fit is the corner's own tuning table (an OscFit); settled maps N to the
    control voltage where the loop settles, and by default is where the logic's band meets N times the
    reference in that table. The gain the logic measured never enters."""
    if not logic:
        raise ValueError("no N given")
    r, c1, c2 = filter_values(netlist, res_scale, cap_scale)
    unit = unit_current(vdd, res_scale)
    per_n = {}
    for n, (band, code) in sorted(logic.items()):
        if not 0 <= code < CODES:
            raise ValueError(f"N = {n}: pump code {code} outside 0 to {CODES - 1}")
        if band not in fit.curves:
            raise ValueError(f"N = {n}: band {band} not in the tuning table")
        vctrl = settled[n] if settled is not None else settle_point(fit, band, n / REF_PERIOD)
        kvco = fit.gain(band, vctrl)
        rows = loop_rows(unit * (code + 1), kvco, n, r, c1, c2, delay)
        per_n[n] = dict(rows, band=band, code=code, vctrl=vctrl, kvco=kvco)
    worst = {
        "bw_min": min((rows["bw_low"], n) for n, rows in per_n.items()),
        "bw_max": max((rows["bw_high"], n) for n, rows in per_n.items()),
        "pm_min": min((rows["pm"], n) for n, rows in per_n.items()),
    }
    return per_n, worst


def settle_point(fit, band, target_hz, span=(0.0, 1.0)):
    """Control voltage where one band of the table makes target_hz."""
    curve = fit.curves[band]
    low, high = max(span[0], curve.x[0]), min(span[1], curve.x[-1])
    grid = np.linspace(low, high, 801)
    error = curve(grid) - target_hz
    crossing = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if crossing.size == 0:
        raise ValueError(f"band {band} never makes {target_hz / 1e9:.3f} GHz")
    k = crossing[0]
    return float(brentq(lambda v: float(curve(v)) - target_hz, grid[k], grid[k + 1], xtol=1e-7))


def tap_voltages(vdd):
    return [(TAP_FIRST + k) * vdd / TAP_DIVISIONS for k in range(TAPS)]


def calibrate(fit, n, vdd, target_q8=None):
    """The logic's band, taps, counts and code for one N, from a tuning table (counts rounded down)."""
    band, lock = fit.lock_point(n / REF_PERIOD)
    taps = tap_voltages(vdd)
    k = int(np.clip(np.searchsorted(taps, lock) - 1, 0, TAPS - 2))
    counts = [int(np.floor(fit.frequency(band, taps[k + j]) * COUNTS_PER_HZ)) for j in (0, 1)]
    dc = counts[0] - counts[1]
    return {"band": band, "lock": lock, "taps": (taps[k], taps[k + 1]), "counts": counts, "dc": dc,
            "code": code_for_counts(dc, n, target_q8)}


def predict_corner(fit, vdd, res_scale, cap_scale, netlist=LPF_NETLIST, target_q8=None):
    """The rule at every N of one corner: band, counts and code as the logic makes them, rows at the true gain."""
    table = {n: calibrate(fit, n, vdd, target_q8) for n in N_RANGE}
    logic = {n: (entry["band"], entry["code"]) for n, entry in table.items()}
    settled = {n: entry["lock"] for n, entry in table.items()}
    per_n, worst = bandwidth_over_n(logic, fit, vdd, res_scale, cap_scale, settled, netlist)
    for n, entry in table.items():
        per_n[n].update(dc=entry["dc"], taps=entry["taps"])
    return per_n, worst


def spur_estimate_dbc(icp, kvco, r, c1, c2, mismatch=0.1, overlap=80e-12, ref_hz=1 / REF_PERIOD):
    """Reference spur bound from the pump's up and down mismatch.

    The charge mismatch * icp * overlap is taken as if it arrived once a cycle and leaked away evenly,
    the shape with the largest fundamental (2 q f_ref), so this is an upper bound rather than a prediction."""
    charge = mismatch * icp * overlap
    ripple = 2 * charge * ref_hz * abs(filter_impedance(2j * np.pi * ref_hz, r, c1, c2))
    return 20 * np.log10(abs(kvco) * ripple / (2 * ref_hz))


def _print_window(netlist=LPF_NETLIST):
    window = bandwidth_window(netlist)
    r, c1, c2 = window["filter"]
    print(f"filter R {r / 1e3:.3g} kohm, C1 {c1 * 1e12:.3g} pF, C2 {c2 * 1e12:.3g} pF, C1/C2 {c1 / c2:.1f}")
    for name, entry in window["corners"].items():
        low, high = entry["crossover"]
        print(f"{name:8s} predicted crossover {low / 1e6:5.2f} to {high / 1e6:5.2f} MHz "
              f"(gain {entry['gain'][0]:.0f} to {entry['gain'][1]:.0f} A Hz/V)")
    low, high = window["crossover"]
    print(f"window {low / 1e6:.2f} to {high / 1e6:.2f} MHz ({high / low:.3f}:1), set by {window['low_corner']} "
          f"and {window['high_corner']}, centre {window['centre'] / 1e6:.2f} MHz")
    print(f"X = {window['centre_gain'] / GAIN_PER_X:.3f}, CODE_TARGET_Q8 = {round(256 * window['centre_gain'] / GAIN_PER_X)}")


def _print_prediction(corner, table_path, vdd):
    spreads = corner_spreads()[corner]
    fit = oscfit.OscFit(oscfit.read_table(table_path))
    per_n, worst = predict_corner(fit, vdd, *spreads)
    for n, rows in per_n.items():
        print(f"{corner} N {n}: band {rows['band']} vctrl {rows['vctrl']:.3f} V dc {rows['dc']} code {rows['code']} "
              f"gain {rows['kvco'] / 1e9:6.2f} GHz/V  fc {rows['crossover'] / 1e6:5.2f}  f3db {rows['f3db'] / 1e6:5.2f} MHz  "
              f"pm {rows['pm']:4.1f}")
    for name, (value, n) in worst.items():
        scale = 1 if name == "pm_min" else 1e-6
        print(f"{corner} {name} = {value * scale:.2f} at N = {n}")


if __name__ == "__main__":
    command = sys.argv[1] if len(sys.argv) > 1 else ""
    if command == "constants" and len(sys.argv) == 2:
        print(f"CODE_TARGET_Q8 = {write_constants()} written to {CONSTANTS_SVH}")
    elif command == "window" and len(sys.argv) == 2:
        _print_window()
    elif command == "predict" and len(sys.argv) == 5:
        _print_prediction(sys.argv[2], sys.argv[3], float(sys.argv[4]))
    else:
        raise SystemExit("usage: loop.py constants | window | predict CORNER TUNING_CSV VDD")
