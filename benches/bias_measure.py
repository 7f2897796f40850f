"""Loop gain, margins and start-up time of the bias block's servos, from ngspice's output."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError

UNIT_OHMS = 25e3              # Ru, before res_scale
UNIT_COPIES = 4               # sink-unit copies that pull x
TAIL_OHMS = 60e3              # Rt, before res_scale

BAND = 0.01
DRIFT_LIMIT = 0.001
DRIFT_WINDOW = 100e-9
SUPPLY_SHARE = 0.99


@dataclass(frozen=True)
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    phase_crossover_hz: float
    dc_gain_db: float


def _complex(name, value):
    value = np.asarray(value, dtype=complex)
    if value.ndim != 1 or value.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} holds a non-finite value")
    return value


def loop_gain(v_return, v_drive, i_return):
    """Loop gain by Middlebrook's double injection.

    The loop is cut between the node that drives the loop's input (v_drive, the new node on the gates)
    and the node that the loop drives back (v_return). The voltage run injects 1 V from v_return to
    v_drive. The current run injects 1 A into the cut, and i_return is the part of it that flows on
    into the return side. T is positive at DC for negative feedback.
    """
    v_return = _complex("v_return", v_return)
    v_drive = _complex("v_drive", v_drive)
    i_return = _complex("i_return", i_return)
    if not v_return.shape == v_drive.shape == i_return.shape:
        raise MeasureError("the probe quantities must have equal lengths")
    if np.any(v_drive == 0) or np.any(i_return == 1):
        raise MeasureError("a probe quantity leaves the loop gain undefined")
    t_voltage = -v_return / v_drive
    t_current = i_return / (1 - i_return)
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections give an undefined loop gain")
    return (t_voltage * t_current - 1) / denominator


def _sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = _complex("loop gain", gain)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("need at least two frequencies with one loop gain each")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the unwrap starts from the first point, which must sit near the positive real axis
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not near 0: "
                           "positive feedback, or the probe is reversed")
    return frequency, magnitude, phase


def _between(x0, x1, fraction):
    return x0 + fraction * (x1 - x0)


def crossover(frequency, gain):
    """(crossover frequency in Hz, phase margin in deg) where |T| falls through 1.

    A loop with under 0 dB at the sweep's start, still above 0 dB at its top, or with a second
    crossover raises."""
    frequency, magnitude, phase = _sweep(frequency, gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {20 * np.log10(magnitude[0]):.1f} dB at {frequency[0]:.3g} Hz: "
                           "there is no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain is still {20 * np.log10(magnitude[-1]):.1f} dB at "
                           f"{frequency[-1]:.3g} Hz, the sweep's top")
    k = below[0]
    if np.any(magnitude[k:] >= 1):
        again = frequency[k + np.argmax(magnitude[k:] >= 1)]
        raise MeasureError(f"the loop gain rises through 0 dB again at {again:.3g} Hz")
    log_mag = np.log(magnitude)
    fraction = log_mag[k - 1] / (log_mag[k - 1] - log_mag[k])
    log_f = np.log(frequency)
    crossing = float(np.exp(_between(log_f[k - 1], log_f[k], fraction)))
    return crossing, float(180.0 + _between(phase[k - 1], phase[k], fraction))


def gain_margin(frequency, gain):
    """(gain margin in dB, frequency in Hz) where the phase, unwrapped from DC, first reaches -180 deg.

    A sweep whose phase never gets there raises: the margin is then unknown, not infinite."""
    frequency, magnitude, phase = _sweep(frequency, gain)
    reached = np.nonzero(phase <= -180)[0]
    if reached.size == 0:
        raise MeasureError(f"the loop's phase never reaches -180 deg up to {frequency[-1]:.3g} Hz "
                           f"({phase[-1]:.1f} deg there): widen the sweep")
    j = reached[0]
    fraction = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
    log_f = np.log(frequency)
    at = float(np.exp(_between(log_f[j - 1], log_f[j], fraction)))
    log_mag = _between(np.log10(magnitude[j - 1]), np.log10(magnitude[j]), fraction)
    return float(-20 * log_mag), at


def margins(frequency, gain):
    crossing, phase_margin = crossover(frequency, gain)
    margin, phase_crossing = gain_margin(frequency, gain)
    dc_gain = float(20 * np.log10(np.abs(np.asarray(gain, dtype=complex)[0])))
    return Margins(crossing, phase_margin, margin, phase_crossing, dc_gain)


def unit_current(vdd, x, res_scale):
    """I0 from the drop across Ru, which the copies of the sink unit share."""
    if not (np.isfinite(res_scale) and res_scale > 0):
        raise MeasureError(f"res_scale must be positive, got {res_scale!r}")
    return (np.asarray(vdd, dtype=float) - np.asarray(x, dtype=float)) / (UNIT_COPIES * UNIT_OHMS * res_scale)


def tail_current(v_tail, res_scale):
    if not (np.isfinite(res_scale) and res_scale > 0):
        raise MeasureError(f"res_scale must be positive, got {res_scale!r}")
    return float(v_tail) / (TAIL_OHMS * res_scale)


def start_time(time, vdd, x, res_scale, settled, supply):
    """Seconds from VDD at 99% of supply until I0 stays within 1% of settled (the DC operating point's I0).

    On a slow ramp I0 follows VDD, so it can enter the band a little before VDD gets to 99% and the time
    comes out negative. The run must end inside the band and hold I0 within 0.1% of settled over its
    last 100 ns."""
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    x = np.asarray(x, dtype=float)
    if time.ndim != 1 or time.size < 2 or vdd.shape != time.shape or x.shape != time.shape:
        raise MeasureError("time, VDD and x must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdd)) and np.all(np.isfinite(x))):
        raise MeasureError("a waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not (np.isfinite(settled) and settled > 0 and np.isfinite(supply) and supply > 0):
        raise MeasureError(f"need a positive settled I0 and supply, got {settled!r} A and {supply!r} V")
    if abs(vdd[-1] - supply) > 1e-3 * supply:
        raise MeasureError(f"VDD ends at {vdd[-1]:.4f} V, not at the supply's {supply:.4f} V")
    if time[-1] - time[0] < DRIFT_WINDOW:
        raise MeasureError("the run is shorter than the drift window")

    threshold = SUPPLY_SHARE * supply
    if vdd[0] >= threshold:
        raise MeasureError("VDD starts above 99% of the supply: this is no ramp")
    k = int(np.argmax(vdd >= threshold))
    supply_up = _between(time[k - 1], time[k], (threshold - vdd[k - 1]) / (vdd[k] - vdd[k - 1]))

    current = unit_current(vdd, x, res_scale)
    last = time >= time[-1] - DRIFT_WINDOW
    drift = (current[last].max() - current[last].min()) / settled
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"I0 moves {100 * drift:.3f}% over the run's last {DRIFT_WINDOW * 1e9:.0f} ns: not settled")

    error = np.abs(current - settled) - BAND * settled
    if error[-1] > 0:
        raise MeasureError(f"I0 ends at {current[-1] * 1e6:.4f} uA, outside 1% of the operating point's "
                           f"{settled * 1e6:.4f} uA")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise MeasureError("I0 is inside its band from the first sample: the run did not start from power-off")
    j = outside[-1]
    entered = _between(time[j], time[j + 1], error[j] / (error[j] - error[j + 1]))
    return float(entered - supply_up)


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _number(token, where):
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is not finite")
    return value


def parse_prints(text, names):
    """{name: value} of ngspice's 'name = value' print lines; each name must appear exactly once."""
    found = {}
    wanted = {name.lower(): name for name in names}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = _number(match.group(2), name)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, names, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, the scale first.

    Complex vectors take two columns each (real, imaginary) under a repeated name."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    width = 2 if complex_values else 1
    vectors = header[1::width]
    if (len(header) - 1) % width or (complex_values and header[1::2] != header[2::2]):
        raise MeasureError(f"{path}: the header does not pair its complex columns")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(header)} columns")
        rows.append([_number(word, f"{path}, line {number}") for word in words])
    data = np.asarray(rows)
    columns = {"scale": data[:, 0]}
    for name in names:
        key = name.lower()
        if vectors.count(key) != 1:
            raise MeasureError(f"{path}: no single column {name}")
        first = 1 + width * vectors.index(key)
        columns[name] = data[:, first] + 1j * data[:, first + 1] if complex_values else data[:, first]
    return columns
