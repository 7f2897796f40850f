"""Phase-noise budget of the loop at 5.0 GHz, an estimate from the ring's ISF and .noise device noise.

We kick small charges into the ring's first stage at its lock point and take the impulse sensitivity
function (ISF) from the edge shifts against an unkicked run. `.noise` at bias points across the
cycle gives each device's thermal and flicker drain noise, which the linear time-variant model of
Hajimiri and Lee turns into phase noise before the loop shapes it with the pump, filter, detector
and divider terms.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

import loop

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ISF_DECK = BENCHES / "noise_isf.sp"
DEVICE_DECK = BENCHES / "noise_devices.sp"
BIAS_DECK = BENCHES / "noise_bias.sp"

BOLTZMANN = 1.380649e-23
F0 = 5.0e9
N_LOCK = 20
BAND_HZ = (1e4, 1e8)
CROSSOVER_HZ = 7.5e6
STAGES = 3

# kicked nodes of stage 1 and kicks each; the other stages are the same cells shifted by T/3
KICKS = {"n1": 32, "vs1": 24, "ca1": 8, "cb1": 8, "cc1": 8}
HARMONICS = {"n1": 8, "vs1": 8, "ca1": 3, "cb1": 3, "cc1": 3}
KICK_FRACTION = 0.005          # of the charge one stage moves each cycle
KICK_WIDTH = 3e-12
KICK_SPACING = 3.382           # cycles; the fraction walks the kicks' phase round the cycle
KICK_START = 4e-9              # after the supply ramp and the bias start-up
MEASURE_CYCLES = 1.0           # edges averaged just before each kick
STEPS_PER_CYCLE = 200
NOISE_PHASES = 16
NOISE_FREQ = (1e3, 1e10, 3)    # start, stop, points a decade
GM_STEP = 1e-3
NOISY_LOAD = 1.0               # ohm, noiseless, between each drain and its bias source

# assumed, not measured: edge jitter of a few CMOS gates (kT/C of about 1 fF over a 50 V/ns edge)
EDGE_JITTER = {"detector": 50e-15, "divider": 100e-15}
PUMP_ON_DEFAULT = 100e-12      # pump pulse in lock when no fit gives the detector's reset width

WAVE_VECTORS = ["v(xvco.n1)", "v(xvco.n2)", "v(xvco.n3)", "v(xvco.vs1)", "v(xvco.ca1)", "v(xvco.cb1)",
                "v(xvco.cc1)", "v(xvco.bn0)", "v(xvco.bn1)", "v(xvco.bn2)", "v(vctrl)", "v(ibias_vco)",
                "v(vdd)", "i(vdd)"]
RING_NODES = ["n1", "n2", "n3"]
VCO_PORTS = {"vctrl": "v(vctrl)", "ibias": "v(ibias_vco)", "vdd": "v(vdd)", "vss": None,
             "band0": None, "band1": None, "band2": None, "out": None}


class NoiseError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a non-finite value")
    return values


# ---- impulse sensitivity


def kick_plan(period, kicks=None, start=KICK_START, spacing=KICK_SPACING):
    """(node, time, sign) for every kick, node after node, spaced by a non-integer number of cycles.

    Signs alternate so that the shifts do not pile up into a large phase drift.
    """
    if period <= 0:
        raise NoiseError("period must be positive")
    kicks = KICKS if kicks is None else kicks
    plan = []
    time = start
    for node, count in kicks.items():
        for k in range(count):
            plan.append((node, time, 1 if k % 2 == 0 else -1))
            time += spacing * period
    return plan, time + 2 * period


def kick_sources(plan, charge, width=KICK_WIDTH):
    """Current sources into the ring's nodes: one trapezoid a kick, each holding `charge` times kick_scale."""
    if charge <= 0 or width <= 0:
        raise NoiseError("kick charge and width must be positive")
    peak = charge / (2 * width / 3)
    lines = []
    for node in dict.fromkeys(node for node, _, _ in plan):
        points = ["0 0"]
        for kick_node, start, sign in plan:
            if kick_node != node:
                continue
            edge = width / 3
            level = f"{{kick_scale*{sign * peak:.6e}}}"
            points += [f"{start:.6e} 0", f"{start + edge:.6e} {level}",
                       f"{start + 2 * edge:.6e} {level}", f"{start + width:.6e} 0"]
        lines.append(f"ik_{node} 0 xvco.{node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def ring_edges(time, waves, threshold):
    """Crossings of each ring node, rising and falling apart, as a list of edge series."""
    from measure import edge_times
    return [edge_times(time, waves[node], threshold, rising) for node in waves for rising in (True, False)]


def kick_shifts(base_series, kicked_series, kick_times, period, window=MEASURE_CYCLES):
    """Edge-time shift caused by each kick: the mean offset just before the next kick less that before this one.

    Each series (one node, one direction) is paired edge by edge with its unkicked twin.
    """
    kick_times = _finite("kick times", kick_times)
    if len(base_series) != len(kicked_series) or not base_series:
        raise NoiseError("kicked and unkicked runs differ in their edge series")
    times, offsets = [], []
    for base, kicked in zip(base_series, kicked_series):
        base = _finite("unkicked edges", base)
        kicked = _finite("kicked edges", kicked)
        # an edge at the very end of a run can fall either side of the stop time
        if abs(base.size - kicked.size) > 1:
            raise NoiseError(f"kicked run has {kicked.size} edges, unkicked {base.size}")
        count = min(base.size, kicked.size)
        offset = kicked[:count] - base[:count]
        if np.max(np.abs(offset)) > period / 2 or np.max(np.abs(np.diff(offset))) > period / 8:
            raise NoiseError("kicked edges do not pair with the unkicked ones: kicks too large")
        times.append(base[:count])
        offsets.append(offset)
    times = np.concatenate(times)
    offsets = np.concatenate(offsets)
    marks = np.append(kick_times, times.max() + 1e-15)
    means = []
    for mark in marks:
        near = (times < mark) & (times >= mark - window * period)
        if np.count_nonzero(near) < 2:
            raise NoiseError(f"fewer than two edges before t = {mark:.4e} s")
        means.append(np.mean(offsets[near]))
    return np.diff(means)


def kick_phases(reference_rising, kick_times, width=KICK_WIDTH):
    """Phase (0 to 1) of each kick's centre after the last rising edge of the reference node."""
    reference_rising = _finite("reference edges", reference_rising)
    centre = _finite("kick times", kick_times) + width / 2
    index = np.searchsorted(reference_rising, centre) - 1
    if np.any(index < 0) or np.any(index + 1 >= reference_rising.size):
        raise NoiseError("a kick falls outside the reference node's edges")
    start = reference_rising[index]
    return (centre - start) / (reference_rising[index + 1] - start)


def linearity_ratios(single, double, share=0.3):
    """Sensitivity at double charge over the single-charge fit at the same phase, where the ISF is large.

    Both are per coulomb, so a linear ring gives 1.
    """
    ratios = []
    for node, data in single.items():
        fit = fourier_fit(data["phase"], data["rad_per_c"], HARMONICS[node])
        peak = np.max(np.abs(data["rad_per_c"]))
        predicted = fit(double[node]["phase"])
        big = np.abs(predicted) > share * peak
        ratios.append(double[node]["rad_per_c"][big] / predicted[big])
    return np.concatenate(ratios)


def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series over one cycle; returns a function of phase."""
    phase = _finite("phase", phase)
    values = _finite("values", values)
    if phase.shape != values.shape:
        raise NoiseError("phase and values differ in length")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} samples cannot fit {harmonics} harmonics")

    def basis(x):
        x = np.asarray(x, dtype=float)
        columns = [np.ones_like(x)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(phase), values, rcond=None)
    return lambda x: basis(x) @ coefficients


# ---- device noise


def fit_device_spectrum(freq, psd):
    """Thermal floor (A^2/Hz) and flicker coefficient (A^2, PSD = K/f) from a drain-current noise spectrum."""
    freq = _finite("frequency", freq)
    psd = _finite("noise spectrum", psd)
    if freq.shape != psd.shape or freq.size < 4:
        raise NoiseError("a spectrum needs at least four points of frequency and PSD")
    if np.any(psd <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("spectrum must be positive on rising frequencies")
    design = np.stack([np.ones_like(freq), 1 / freq], axis=1) / psd[:, None]
    (thermal, flicker), *_ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)
    return max(thermal, 0.0), max(flicker, 0.0)


def flicker_slope(freq, psd):
    """Log-log slope of the PSD over its lowest decade."""
    freq = _finite("frequency", freq)
    psd = _finite("noise spectrum", psd)
    low = freq <= freq[0] * 10 * (1 + 1e-9)
    if np.count_nonzero(low) < 2:
        raise NoiseError("need two points in the lowest decade")
    return float(np.polyfit(np.log10(freq[low]), np.log10(psd[low]), 1)[0])


def periodic_interp(phase_grid, phase, values):
    """Linear interpolation of samples over one cycle, wrapping at the ends."""
    phase = np.mod(_finite("phase", phase), 1.0)
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(phase_grid, 1.0), phase, values, period=1.0)


# ---- the ring's phase noise (LTV model)


def ring_phase_noise(freq, isf_grid, white, flicker, stages=STAGES):
    """One-sided phase PSD (rad^2/Hz) of one source repeated in every stage.

    isf_grid: the device's effective sensitivity (rad/C) on a uniform phase grid over one cycle.
    white: its thermal drain-noise PSD (A^2/Hz) on the same grid; flicker: its 1/f coefficient (A^2).
    White noise goes through the rms of the ISF, flicker through the dc value of ISF times its
    noise modulation. Both give S_phi = k / (2 pi f)^2 with k the noise that drives the phase.
    """
    freq = _finite("frequency", freq)
    isf_grid = _finite("ISF", isf_grid)
    white = _finite("white noise", white)
    flicker = _finite("flicker noise", flicker)
    if not (isf_grid.shape == white.shape == flicker.shape):
        raise NoiseError("ISF and noise grids differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise PSD must not be negative")
    omega2 = (2 * np.pi * freq) ** 2
    white_part = stages * np.mean(isf_grid**2 * white) / omega2
    flicker_part = stages * np.mean(isf_grid * np.sqrt(flicker)) ** 2 / freq / omega2
    return white_part, flicker_part


# ---- the loop


def filter_transfer(freq, r, c1, c2):
    """vctrl per volt of the filter resistor's noise source, with the pump open."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))


def loop_phase_noise(freq, vco_sources, loop_params, pump_white, pump_flicker, pump_on, edge_jitter=None,
                     temp_c=25.0):
    """One-sided output phase PSD (rad^2/Hz) of every source, in the closed loop.

    vco_sources: name -> open-loop ring phase PSD. loop_params: icp, kvco (Hz/V), n, r, c1, c2, f_ref.
    pump_white (A^2/Hz) and pump_flicker (A^2, PSD = K/f): the pump's output noise while it conducts.
    pump_on: its conduction time each reference cycle.
    """
    freq = _finite("frequency", freq)
    p = loop_params
    for key in ("icp", "kvco", "n", "r", "c1", "c2", "f_ref"):
        if key not in p or not np.isfinite(p[key]):
            raise NoiseError(f"loop parameter {key} missing or not a number")
    if not 0 < pump_on * p["f_ref"] < 1:
        raise NoiseError("pump conduction must be a positive share of the reference period")
    edge_jitter = EDGE_JITTER if edge_jitter is None else edge_jitter
    gain = loop.open_loop(freq, p["icp"], p["kvco"], p["n"], p["r"], p["c1"], p["c2"])
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    vco_gain = (abs(p["kvco"]) / freq) ** 2

    out = {name: _finite(name, psd) * high_pass for name, psd in vco_sources.items()}
    thermal_r = 4 * BOLTZMANN * (temp_c + 273.15) * p["r"]
    out["filter R"] = vco_gain * thermal_r * np.abs(filter_transfer(freq, p["r"], p["c1"], p["c2"])) ** 2 * high_pass
    impedance = np.abs(loop.filter_impedance(2j * np.pi * freq, p["r"], p["c1"], p["c2"])) ** 2
    # Gating white noise to a duty d keeps d of its PSD, but noise far slower than the reference
    # passes as its mean, d times its amplitude, so flicker keeps only d^2.
    duty = pump_on * p["f_ref"]
    gated = duty * _finite("pump white noise", pump_white) + duty**2 * _finite("pump flicker", pump_flicker) / freq
    out["pump"] = vco_gain * impedance * gated * high_pass
    f_out = p["n"] * p["f_ref"]
    for name, sigma in edge_jitter.items():
        # white edge jitter sampled at f_ref; time error passes to the output unchanged in band
        out[name] = (2 * np.pi * f_out) ** 2 * 2 * sigma**2 / p["f_ref"] * low_pass
    return out


def rms_jitter(freq, s_phi, f0=F0, band=BAND_HZ):
    """sqrt(integral of S_phi df) / (2 pi f0) over the band, trapezoid in log frequency; S_phi = 2 L."""
    freq = _finite("frequency", freq)
    s_phi = _finite("phase PSD", s_phi)
    if freq.shape != s_phi.shape or np.any(np.diff(freq) <= 0):
        raise NoiseError("phase PSD must be given on rising frequencies")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the frequency grid does not cover the band")
    if np.any(s_phi < 0):
        raise NoiseError("phase PSD must not be negative")
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    x = np.log(freq[keep])
    return math.sqrt(np.trapezoid(s_phi[keep] * freq[keep], x)) / (2 * np.pi * f0)


def worst(values):
    """(key, value) of the largest value; a missing or non-finite value fails."""
    if not values:
        raise NoiseError("no values to pick the worst from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise NoiseError(f"{key}: value is not a number")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


# ---- decks


def _sim():
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    import snalp_sim
    return snalp_sim


def vco_subckt(cells):
    """Text of the vco subcircuit from the files that the cells text includes."""
    for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', cells, re.M | re.I):
        text = Path(path).read_text()
        match = re.search(r"^\.subckt\s+vco\s+(.*?)^\.ends", text, re.M | re.S | re.I)
        if match:
            return match.group(0)
        nested = re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I)
        if nested:
            found = vco_subckt("".join(f'.include "{Path(path).parent / n}"\n' for n in nested))
            if found:
                return found
    return None


def stage_devices(subckt, nodes=tuple(KICKS)):
    """Transistors of the vco subcircuit whose drain or source is on one of the kicked nodes."""
    devices = []
    for line in subckt.splitlines():
        body = line.split(";")[0].strip()
        if not re.match(r"^N\w+\s", body):
            continue
        fields = body.split()
        name, drain, gate, source, bulk, model = fields[:6]
        if drain in nodes or source in nodes:
            devices.append({"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
                            "model": model, "params": " ".join(fields[6:])})
    if not devices:
        raise NoiseError("no stage transistors found in the vco subcircuit")
    return devices


def mirror_diodes(subckt):
    """Transistors with gate and drain on ibias: the ring's copy of the bias current."""
    diodes = []
    for line in subckt.splitlines():
        fields = line.split(";")[0].split()
        if fields and re.match(r"^N\w+$", fields[0]) and fields[1] == "ibias" and fields[2] == "ibias":
            diodes.append(fields)
    if not diodes:
        raise NoiseError("no mirror diode on ibias in the vco subcircuit")
    return diodes


def _node_vector(node):
    if node in VCO_PORTS:
        return VCO_PORTS[node]
    return f"v(xvco.{node})"


def _write_common(folder, ctx, point):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_header.sp").write_text(ctx["header"])
    (folder / "noise_cells.sp").write_text(ctx["cells"])
    (folder / "noise_point.sp").write_text("".join(f".param {k}={v}\n" for k, v in point.items()))


def _run_isf(folder, ctx, point, plan, stop, charge, scale, period):
    sim = _sim()
    folder.mkdir(parents=True, exist_ok=True)
    _write_common(folder, ctx, dict(point, kick_scale=scale, tstop=f"{stop:.6e}",
                                     tmax=f"{period / STEPS_PER_CYCLE:.4e}"))
    (folder / "noise_kicks.sp").write_text(kick_sources(plan, charge))
    sim.run_deck(ISF_DECK.read_text(), folder, "noise_isf")
    return sim.read_wrdata(folder / "isf_wave.txt", ["time"] + WAVE_VECTORS)


def measure_ring(ctx, band, vctrl, f_target=F0, linearity=False, folder=None, workers=2):
    """Run the ISF and device-noise decks at a lock point; return the sensitivities and device noise.

    ctx: header, cells, vdd, corner and dir, as snalp_sim.bench_context gives them.
    """
    from concurrent.futures import ThreadPoolExecutor

    if not 0 <= band <= 7:
        raise NoiseError(f"band {band} out of range")
    vdd = float(ctx["vdd"])
    folder = Path(folder or ctx["dir"]) / "noise"
    period = 1 / f_target
    bits = [(band >> k) & 1 for k in range(3)]
    point = {"vctrl_lock": f"{vctrl:.5f}", **{f"band{k}_v": bits[k] * vdd for k in range(3)}}
    plan, stop = kick_plan(period)
    kick_times = np.array([t for _, t, _ in plan])
    signs = np.array([sign for _, _, sign in plan])
    nodes = np.array([node for node, _, _ in plan])

    base = _run_isf(folder / "isf_base", ctx, point, plan, stop, 1e-18, 0, period)
    time = base["time"]
    from measure import edge_times
    rising = edge_times(time, base["v(xvco.n1)"], vdd / 2, True)
    settled = rising[rising > KICK_START - 10 * period]
    measured_period = float(np.mean(np.diff(settled)))
    steady = time > KICK_START - 10 * period
    supply = float(-np.mean(base["i(vdd)"][steady]))
    charge = KICK_FRACTION * supply * measured_period / STAGES

    scales = [1, 2] if linearity else [1]
    with ThreadPoolExecutor(min(len(scales), workers)) as pool:
        kicked = list(pool.map(lambda s: _run_isf(folder / f"isf_kick{s}", ctx, point, plan, stop, charge, s, period),
                               scales))
    base_edges = ring_edges(time, {n: base[f"v(xvco.{n})"] for n in RING_NODES}, vdd / 2)
    isf = {}
    for scale, wave in zip(scales, kicked):
        edges = ring_edges(wave["time"], {n: wave[f"v(xvco.{n})"] for n in RING_NODES}, vdd / 2)
        shift = kick_shifts(base_edges, edges, kick_times, measured_period)
        # phase from the kicked run's own edges, which earlier kicks have moved
        phase = kick_phases(edge_times(wave["time"], wave["v(xvco.n1)"], vdd / 2, True), kick_times)
        # a kick that makes edges early advances the phase
        sensitivity = -2 * np.pi * shift / measured_period / (scale * charge * signs)
        isf[scale] = {node: {"phase": phase[nodes == node], "rad_per_c": sensitivity[nodes == node]}
                      for node in KICKS}
    result = {
        "corner": ctx["corner"], "band": band, "vctrl": vctrl, "vdd": vdd,
        "period": measured_period, "supply_a": supply, "kick_charge": charge, "isf": isf[1],
    }
    if linearity:
        result["linearity"] = linearity_ratios(isf[1], isf[2])

    # bias points across one cycle, well after the last kick's settling in the unkicked run
    last = settled[settled < stop - 3 * measured_period][-2]
    sample_times = last + measured_period * np.arange(NOISE_PHASES) / NOISE_PHASES
    voltages = {vector: np.interp(sample_times, time, base[vector]) for vector in WAVE_VECTORS[:-1]}
    subckt = vco_subckt(ctx["cells"])
    if subckt is None:
        raise NoiseError("no vco subcircuit in the cells")
    result["devices"] = device_noise(folder / "devices", ctx, point, subckt, voltages, vdd, workers=workers)
    result["phase_grid"] = np.arange(NOISE_PHASES) / NOISE_PHASES
    return result


def _terminal(node, voltages, p, vdd):
    if node == "vss":
        return 0.0
    if node == "vdd":
        return vdd
    return float(voltages[_node_vector(node)][p])


def _noise_control(outputs, extra=()):
    start, stop, per_decade = NOISE_FREQ
    control = [".control", "op", "set wr_vecnames", *extra]
    for k, node in enumerate(outputs):
        control += [f"noise v({node}) vn dec {per_decade} {start:g} {stop:g}", "setplot previous",
                    f"wrdata noise_{k}.txt onoise_spectrum", "destroy all"]
    return "\n".join(control + [".endc"]) + "\n"


def _read_spectra(folder, count, load=NOISY_LOAD):
    spectra = []
    for k in range(count):
        path = folder / f"noise_{k}.txt"
        if not path.exists():
            raise NoiseError(f"missing noise spectrum {path}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 4 or data.shape[1] < 2:
            raise NoiseError(f"{path}: too few noise points")
        spectra.append((data[:, 0], data[:, 1] ** 2 / load**2))
    return spectra


def _read_row(path, names):
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        row = np.loadtxt(handle, ndmin=2)[0]
    try:
        return {name: float(row[header.index(name.lower())]) for name in names}
    except ValueError as exc:
        raise NoiseError(f"{path}: {exc}") from exc


def _device_run(folder, ctx, point, dev, voltages, vdd):
    """One deck: a device copied at every bias point, with a twin at gate + 1 mV where the gate is a tuning input."""
    sim = _sim()
    _write_common(folder, ctx, point)
    lines, outputs, pairs = [], [], []
    for p in range(NOISE_PHASES):
        tag = f"{dev['name']}_{p}"
        volts = {t: _terminal(dev[t], voltages, p, vdd) for t in ("d", "g", "s", "b")}
        for t in ("g", "s", "b"):
            lines.append(f"v{t}_{tag} {t}_{tag} 0 dc {volts[t]:.6f}")
        lines.append(f"vd_{tag} dd_{tag} 0 dc {volts['d']:.6f}")
        lines.append(f"rl_{tag} d_{tag} dd_{tag} {NOISY_LOAD} noisy=0")
        lines.append(f"{dev['name']}_{p} d_{tag} g_{tag} s_{tag} b_{tag} {dev['model']} {dev['params']}")
        outputs.append(f"d_{tag}")
        if dev["g"] in ("ibias", "vctrl"):
            lines.append(f"vgm_{tag} gm_{tag} 0 dc {volts['g'] + GM_STEP:.6f}")
            lines.append(f"vdm_{tag} ddm_{tag} 0 dc {volts['d']:.6f}")
            lines.append(f"rm_{tag} dm_{tag} ddm_{tag} {NOISY_LOAD} noisy=0")
            lines.append(f"{dev['name']}m_{p} dm_{tag} gm_{tag} s_{tag} b_{tag} {dev['model']} {dev['params']}")
            pairs.append((f"i(vd_{tag})", f"i(vdm_{tag})"))
    (folder / "noise_instances.sp").write_text("\n".join(lines) + "\n")
    extra = ["wrdata gm_op.txt " + " ".join(f"{a} {b}" for a, b in pairs)] if pairs else []
    (folder / "noise_analyses.sp").write_text(_noise_control(outputs, extra))
    sim.run_deck(DEVICE_DECK.read_text(), folder, "noise_devices")
    spectra = _read_spectra(folder, len(outputs))
    freq = spectra[0][0]
    white, flicker = np.zeros(NOISE_PHASES), np.zeros(NOISE_PHASES)
    for p, (f, psd) in enumerate(spectra):
        if not np.allclose(f, freq):
            raise NoiseError(f"{folder}: noise frequencies differ between outputs")
        white[p], flicker[p] = fit_device_spectrum(f, psd)
    gm = None
    if pairs:
        row = _read_row(folder / "gm_op.txt", [name for pair in pairs for name in pair])
        # the drain current into the device is minus its bias source's current
        gm = np.array([-(row[b] - row[a]) / GM_STEP for a, b in pairs])
    return dict(dev, white=white, flicker=flicker, gm=gm, freq=freq,
                spectrum=spectra[int(np.argmax(flicker))][1])


def _bias_run(folder, ctx, point, subckt):
    """The ibias node's voltage noise, and one sink and one source unit of the pump, with and without shared gates."""
    sim = _sim()
    _write_common(folder, ctx, point)
    diodes = [" ".join(["Ncopy_" + f[0][1:], "ibias_vco", "ibias_vco"] + f[3:]) for f in mirror_diodes(subckt)]
    gates = ["iunit", "xcp.vbnc", "xcp.vbp", "xcp.vtrim", "xcp.vbpc"]
    (folder / "noise_instances.sp").write_text("\n".join(diodes) + "\n")
    (folder / "noise_analyses.sp").write_text(
        ".control\nop\nset wr_vecnames\nwrdata pump_op.txt " + " ".join(f"v({n})" for n in gates) + "\n.endc\n")
    sim.run_deck(BIAS_DECK.read_text(), folder, "noise_bias_op")
    level = _read_row(folder / "pump_op.txt", [f"v({n})" for n in gates])

    lines = diodes + [
        "xunit_sink dsk iunit xcp.vbnc 0 cp_sink_unit",
        "rl_sink dsk ddsk 1 noisy=0",
        "vd_sink ddsk 0 dc {vctrl_lock}",
        "xunit_source dsr xcp.vbp xcp.vtrim xcp.vbpc vdd cp_source_unit",
        "rl_source dsr ddsr 1 noisy=0",
        "vd_source ddsr 0 dc {vctrl_lock}",
        f"vown_n own_n 0 dc {level['v(iunit)']:.6f}",
        f"vown_nc own_nc 0 dc {level['v(xcp.vbnc)']:.6f}",
        f"vown_p own_p 0 dc {level['v(xcp.vbp)']:.6f}",
        f"vown_t own_t 0 dc {level['v(xcp.vtrim)']:.6f}",
        f"vown_pc own_pc 0 dc {level['v(xcp.vbpc)']:.6f}",
        "xown_sink dosk own_n own_nc 0 cp_sink_unit",
        "rl_own_sink dosk ddosk 1 noisy=0",
        "vd_own_sink ddosk 0 dc {vctrl_lock}",
        "xown_source dosr own_p own_t own_pc vdd cp_source_unit",
        "rl_own_source dosr ddosr 1 noisy=0",
        "vd_own_source ddosr 0 dc {vctrl_lock}",
    ]
    outputs = ["dsk", "dsr", "dosk", "dosr", "ibias_vco"]
    (folder / "noise_instances.sp").write_text("\n".join(lines) + "\n")
    (folder / "noise_analyses.sp").write_text(_noise_control(outputs))
    sim.run_deck(BIAS_DECK.read_text(), folder, "noise_bias")
    spectra = _read_spectra(folder, len(outputs))
    pump = {}
    for k, side in enumerate(("sink", "source")):
        total, own = spectra[k][1], spectra[k + 2][1]
        pump[side] = {"total": total, "own": own, "shared": np.maximum(total - own, 0.0)}
    # the ibias output is a node voltage, not a current through the 1 ohm load
    return {"freq": spectra[0][0], "pump": pump, "ibias_v2": spectra[4][1] * NOISY_LOAD**2}


def device_noise(folder, ctx, point, subckt, voltages, vdd, icp_code=3, workers=2):
    """.noise of every stage-1 device at each sampled bias point, of the ibias node, and of one pump unit."""
    from concurrent.futures import ThreadPoolExecutor

    folder.mkdir(parents=True, exist_ok=True)
    bits = [(icp_code >> k) & 1 for k in range(3)]
    point = dict(point, **{f"icp{k}_v": bits[k] * vdd for k in range(3)})
    devices = stage_devices(subckt)
    with ThreadPoolExecutor(workers) as pool:
        bias = pool.submit(_bias_run, folder / "bias", ctx, point, subckt)
        runs = [pool.submit(_device_run, folder / dev["name"], ctx, point, dev, voltages, vdd) for dev in devices]
        table = {dev["name"]: run.result() for dev, run in zip(devices, runs)}
        bias = bias.result()
    freq = next(iter(table.values()))["freq"]
    if not np.allclose(freq, bias["freq"]):
        raise NoiseError("device and bias noise frequencies differ")
    return {"freq": freq, "devices": table, "pump": bias["pump"], "ibias_v2": bias["ibias_v2"]}


# ---- the estimate


def ring_sources(measured, freq):
    """Open-loop ring phase PSD by source group, with the gain checks from the ISF."""
    grid = np.arange(256) / 256
    isf = {node: fourier_fit(d["phase"], d["rad_per_c"], HARMONICS[node])(grid) for node, d in measured["isf"].items()}
    phases = measured["phase_grid"]
    noise = measured["devices"]
    sources = {}
    gains = {}
    for name, dev in noise["devices"].items():
        drain = isf.get(dev["d"], np.zeros_like(grid))
        source = isf.get(dev["s"], np.zeros_like(grid))
        effective = source - drain
        white = np.maximum(periodic_interp(grid, phases, dev["white"]), 0)
        flick = np.maximum(periodic_interp(grid, phases, dev["flicker"]), 0)
        white_part, flicker_part = ring_phase_noise(freq, effective, white, flick)
        group = _group(dev)
        sources.setdefault(f"{group} thermal", np.zeros_like(freq))
        sources.setdefault(f"{group} flicker", np.zeros_like(freq))
        sources[f"{group} thermal"] += white_part
        sources[f"{group} flicker"] += flicker_part
        if dev["gm"] is not None:
            gm = periodic_interp(grid, phases, dev["gm"])
            gains[dev["g"]] = gains.get(dev["g"], 0.0) + STAGES * np.mean(effective * gm)
    if "ibias" in gains:
        s_v = np.interp(freq, noise["freq"], noise["ibias_v2"])
        sources["ring bias"] = gains["ibias"] ** 2 * s_v / (2 * np.pi * freq) ** 2
    return sources, {k: v / (2 * np.pi) for k, v in gains.items()}


def _group(dev):
    if dev["g"] == "vctrl":
        return "ring header"
    if dev["g"] == "ibias":
        return "ring fixed source"
    if dev["d"].startswith("c") or dev["s"].startswith("c"):
        return "ring bank switch"
    return "ring inverter"


def pump_noise(measured, icp, unit):
    """The pump's output noise while on, as (white A^2/Hz, flicker A^2).

    Each unit's own noise adds in power over the units, and the noise of the bias they share in amplitude.
    """
    units = icp / unit
    white = flicker = 0.0
    freq = measured["devices"]["freq"]
    for side in measured["devices"]["pump"].values():
        own = fit_device_spectrum(freq, side["own"])
        shared = fit_device_spectrum(freq, np.maximum(side["shared"], 1e-40))
        white += units * own[0] + units**2 * shared[0]
        flicker += units * own[1] + units**2 * shared[1]
    return white, flicker


def estimate(measured, icp, kvco, n, r, c1, c2, f_ref=1 / loop.REF_PERIOD, pump_on=PUMP_ON_DEFAULT,
             unit=None, temp_c=25.0, edge_jitter=None, points=400):
    """Integrated random jitter estimate (ps rms, 10 kHz to 100 MHz) and the curve of every source."""
    for key in ("isf", "devices", "phase_grid", "vdd"):
        if key not in measured:
            raise NoiseError(f"measurement lacks {key}")
    freq = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), points)
    ring, gains = ring_sources(measured, freq)
    unit = loop.unit_current(measured["vdd"]) if unit is None else unit
    params = {"icp": icp, "kvco": kvco, "n": n, "r": r, "c1": c1, "c2": c2, "f_ref": f_ref}
    white, flicker = pump_noise(measured, icp, unit)
    curves = loop_phase_noise(freq, ring, params, white, flicker, pump_on, edge_jitter, temp_c)
    f0 = n * f_ref
    jitter = {name: rms_jitter(freq, psd, f0) * 1e12 for name, psd in curves.items()}
    total = np.sum(list(curves.values()), axis=0)
    return {
        "rj_ps": rms_jitter(freq, total, f0) * 1e12,
        "freq": freq,
        "l_dbc": {name: 10 * np.log10(psd / 2) for name, psd in curves.items()},
        "jitter_ps": jitter,
        "open_loop_ring_l_dbc": 10 * np.log10(np.sum(list(ring.values()), axis=0) / 2),
        "isf_gain_hz_per_v": gains,
        "loop": params, "pump_on": pump_on,
        "note": "estimate from the ISF and .noise, not a simulated jitter",
    }
