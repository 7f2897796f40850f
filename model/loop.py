"""Charge-pump loop equations: open-loop gain, crossover, phase margin, closed-loop bandwidth, pump code."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

REF_PERIOD = 4e-9
UNIT_FRACTION = 0.5      # I0 = UNIT_FRACTION * VDD / UNIT_RESISTOR
UNIT_RESISTOR = 100e3
CODES = 8
LPF_NETLIST = Path(__file__).resolve().parent.parent / "netlists" / "lpf.sp"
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
