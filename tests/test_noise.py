import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

import loop

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    # benches/noise.py and model/noise.py share a name, so each is loaded from its file
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


noise = load("noise_model", ROOT / "model" / "noise.py")
sys.modules.setdefault("noise", noise)
driver = load("noise_driver", ROOT / "benches" / "noise.py")

FREQ = np.logspace(4, 8, 2001)
GRID = np.arange(256) / 256


# ---- LTV model against closed forms


def test_white_noise_through_a_constant_isf():
    h0, white = 2e14, 3e-24
    thermal, flicker = noise.ring_phase_noise(FREQ, np.full(256, h0), np.full(256, white), np.zeros(256))
    assert np.allclose(thermal, 3 * h0**2 * white / (2 * np.pi * FREQ) ** 2, rtol=1e-12)
    assert np.all(flicker == 0)


def test_white_noise_takes_the_rms_of_a_sine_isf():
    a, white = 1e15, 1e-24
    isf = a * np.sin(2 * np.pi * GRID)
    thermal, _ = noise.ring_phase_noise(FREQ, isf, np.full(256, white), np.zeros(256), stages=1)
    # rms^2 of a sine is a^2 / 2
    assert thermal[0] == pytest.approx(a**2 / 2 * white / (2 * np.pi * FREQ[0]) ** 2, rel=1e-9)


def test_flicker_takes_the_dc_of_the_isf():
    c, a, k = 3e14, 1e15, 2e-18
    isf = c + a * np.sin(2 * np.pi * GRID)
    _, flicker = noise.ring_phase_noise(FREQ, isf, np.zeros(256), np.full(256, k), stages=1)
    assert np.allclose(flicker, c**2 * k / FREQ / (2 * np.pi * FREQ) ** 2, rtol=1e-9)


def test_noise_gated_to_half_the_cycle():
    # noise present only where the ISF is +h: rms^2 of the product is h^2 / 2
    h, white = 1e15, 1e-24
    isf = np.where(GRID < 0.5, h, -h)
    gate = np.where(GRID < 0.5, white, 0.0)
    thermal, _ = noise.ring_phase_noise(FREQ[:1], isf, gate, np.zeros(256), stages=1)
    assert thermal[0] == pytest.approx(h**2 * white / 2 / (2 * np.pi * FREQ[0]) ** 2, rel=1e-9)


def test_rms_jitter_of_a_known_spectrum():
    a = 1e-3
    s_phi = a / FREQ**2
    expected = np.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 5e9)
    assert noise.rms_jitter(FREQ, s_phi) == pytest.approx(expected, rel=1e-4)
    white = np.full(FREQ.size, 1e-14)
    assert noise.rms_jitter(FREQ, white) == pytest.approx(np.sqrt(1e-14 * (1e8 - 1e4)) / (2 * np.pi * 5e9), rel=1e-4)


def test_rms_jitter_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ[FREQ > 2e4], np.ones(np.count_nonzero(FREQ > 2e4)))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ, -np.ones(FREQ.size))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ, np.full(FREQ.size, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ[::-1], np.ones(FREQ.size))


# ---- loop transfer functions


LOOP = {"kvco": -9.6e9, "n": 20, "r": 7.5e3, "c1": 10.7e-12, "c2": 0.67e-12, "f_ref": 250e6}


def loop_params(icp):
    return dict(LOOP, icp=icp)


def test_open_loop_passes_the_ring_and_filter_noise():
    freq = np.array([1e4, 1e5])
    ring = {"ring": 1e-6 / freq**2}
    out = noise.loop_phase_noise(freq, ring, loop_params(1e-15), 0.0, 0.0, 100e-12, {})
    assert np.allclose(out["ring"], ring["ring"], rtol=1e-6)
    divider = LOOP["c1"] / (LOOP["c1"] + LOOP["c2"])
    thermal = 4 * noise.BOLTZMANN * 298.15 * LOOP["r"]
    assert out["filter R"][0] == pytest.approx((9.6e9 / 1e4) ** 2 * thermal * divider**2, rel=1e-3)


def test_in_band_pump_and_edge_noise():
    icp, on, sigma, pump = 14e-6, 60e-12, 80e-15, 2e-23
    freq = np.array([1e4])
    out = noise.loop_phase_noise(freq, {}, loop_params(icp), pump, 0.0, on, {"detector": sigma})
    # in band the output follows N times the reference phase
    assert out["detector"][0] == pytest.approx((2 * np.pi * 5e9) ** 2 * 2 * sigma**2 / 250e6, rel=1e-3)
    assert out["pump"][0] == pytest.approx((20 * 2 * np.pi / icp) ** 2 * pump * on * 250e6, rel=1e-3)


def test_pump_flicker_is_gated_in_amplitude():
    icp, on, flicker = 14e-6, 60e-12, 2e-18
    freq = np.array([1e4])
    out = noise.loop_phase_noise(freq, {}, loop_params(icp), 0.0, flicker, on, {})
    duty = on * 250e6
    assert out["pump"][0] == pytest.approx((20 * 2 * np.pi / icp) ** 2 * duty**2 * flicker / 1e4, rel=1e-3)


def test_ring_noise_is_shaped_by_the_loop():
    freq = np.array([1e4, 1e8])
    icp = loop.icp_for_crossover(7.5e6, LOOP["kvco"], 20, LOOP["r"], LOOP["c1"], LOOP["c2"])
    out = noise.loop_phase_noise(freq, {"ring": np.ones(2)}, loop_params(icp), 0.0, 0.0, 100e-12, {})
    assert out["ring"][0] < 1e-6
    assert out["ring"][1] == pytest.approx(1.0, abs=0.05)


def test_loop_rejects_missing_parameters():
    params = loop_params(14e-6)
    del params["c2"]
    with pytest.raises(noise.NoiseError):
        noise.loop_phase_noise(FREQ, {}, params, 0.0, 0.0, 100e-12, {})
    with pytest.raises(noise.NoiseError):
        noise.loop_phase_noise(FREQ, {}, loop_params(14e-6), 0.0, 0.0, 5e-9, {})


# ---- measurement pieces


def test_device_spectrum_fit():
    freq = np.logspace(3, 10, 22)
    thermal, flicker = 3e-24, 2e-18
    got = noise.fit_device_spectrum(freq, thermal + flicker / freq)
    assert got[0] == pytest.approx(thermal, rel=1e-6)
    assert got[1] == pytest.approx(flicker, rel=1e-6)
    assert noise.flicker_slope(freq, flicker / freq) == pytest.approx(-1.0, abs=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.fit_device_spectrum(freq[:3], np.ones(3))
    with pytest.raises(noise.NoiseError):
        noise.fit_device_spectrum(freq, np.zeros(freq.size))


def test_fourier_fit_recovers_a_series():
    phase = np.random.default_rng(1).random(32)
    values = 0.3 + np.cos(2 * np.pi * phase) - 0.5 * np.sin(6 * np.pi * phase)
    fit = noise.fourier_fit(phase, values, 4)
    grid = np.linspace(0, 1, 9)
    assert np.allclose(fit(grid), 0.3 + np.cos(2 * np.pi * grid) - 0.5 * np.sin(6 * np.pi * grid), atol=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phase[:5], values[:5], 4)


def test_kick_shifts_recover_known_steps():
    period = 200e-12
    base = np.arange(200) * period / 2
    kicks = np.array([5e-9, 8e-9, 11e-9])
    steps = np.array([1e-12, -0.5e-12, 2e-12])
    kicked = base + np.sum([(base > t) * s for t, s in zip(kicks, steps)], axis=0)
    assert np.allclose(noise.kick_shifts([base], [kicked], kicks, period), steps, atol=1e-18)
    # one edge more at the very end of a run is allowed
    assert np.allclose(noise.kick_shifts([base], [np.append(kicked, 1e-7)], kicks, period), steps, atol=1e-18)


def test_kick_shifts_reject_garbled_runs():
    period = 200e-12
    base = np.arange(200) * period / 2
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([base], [base[:-5]], np.array([5e-9]), period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([base], [base + (base > 5e-9) * 60e-12], np.array([5e-9]), period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([base], [], np.array([5e-9]), period)


def test_kick_phases():
    rising = np.arange(10) * 200e-12
    kicks = np.array([1e-9 + 50e-12, 1.4e-9 + 150e-12]) - noise.KICK_WIDTH / 2
    assert np.allclose(noise.kick_phases(rising, kicks), [0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(rising, np.array([5e-9]))


def test_kick_plan_alternates_and_spreads():
    plan, stop = noise.kick_plan(200e-12, {"n1": 20})
    signs = [sign for _, _, sign in plan]
    assert signs[:4] == [1, -1, 1, -1]
    phases = np.mod([t / 200e-12 for _, t, _ in plan], 1.0)
    assert np.max(np.diff(np.sort(phases))) < 0.15
    assert stop > plan[-1][1]
    with pytest.raises(noise.NoiseError):
        noise.kick_plan(0)


def test_linearity_of_a_linear_ring_is_one():
    phase = np.linspace(0, 1, 32, endpoint=False)
    isf = {"n1": {"phase": phase, "rad_per_c": 1e15 * np.sin(2 * np.pi * phase)}}
    shifted = {"n1": {"phase": phase + 0.01, "rad_per_c": 1e15 * np.sin(2 * np.pi * (phase + 0.01))}}
    assert np.allclose(noise.linearity_ratios(isf, shifted), 1.0, atol=1e-6)


def test_worst_in_both_orders():
    assert noise.worst({"tt": 2.0, "ss_hot": 3.1}) == ("ss_hot", 3.1)
    assert noise.worst({"ss_hot": 3.1, "tt": 2.0}) == ("ss_hot", 3.1)
    with pytest.raises(noise.NoiseError):
        noise.worst({"tt": 2.0, "ss_hot": float("nan")})
    with pytest.raises(noise.NoiseError):
        noise.worst({})


SUBCKT = """.subckt vco vctrl band0 band1 band2 ibias out vdd vss
Nd ibias ibias vdd vdd pmos_rvt l=40n nfin=16 delvtrand={agauss(0,mm_sigma,1)}    ; diode
Nh1 vs1 vctrl vdd vdd pmos_slvt l=40n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nn1 n1 n3 vss vss nmos_rvt l=40n nfin=48 delvtrand={agauss(0,mm_sigma,1)}
Nn2 n2 n1 vss vss nmos_rvt l=40n nfin=48 delvtrand={agauss(0,mm_sigma,1)}
.ends
"""


def test_stage_devices_and_diode_from_a_subcircuit(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text("* ring\n" + SUBCKT)
    text = noise.vco_subckt(f'.include "{path}"\n')
    names = [dev["name"] for dev in noise.stage_devices(text)]
    assert names == ["Nh1", "Nn1"]
    assert noise.mirror_diodes(text)[0][0] == "Nd"
    (tmp_path / "empty.sp").write_text("* nothing\n")
    assert noise.vco_subckt(f'.include "{tmp_path / "empty.sp"}"\n') is None
    with pytest.raises(noise.NoiseError):
        noise.stage_devices(".subckt vco a b\n.ends\n")


def test_estimate_rejects_a_partial_measurement():
    with pytest.raises(noise.NoiseError):
        noise.estimate({"isf": {}}, 14e-6, -9.6e9, 20, 7.5e3, 10.7e-12, 0.67e-12)


# ---- the driver's lock point


def band(points):
    return [[v, f] for v, f in points]


def test_lock_point_prefers_the_crossing_nearest_mid_window():
    grid = np.round(np.arange(0.2, 0.5001, 0.0125), 6)
    early = band(zip(grid, 5.5 - 10 * (grid - 0.2)))      # meets 5.0 GHz at 0.25 V
    central = band(zip(grid, 5.4 - 10 * (grid - 0.3)))    # meets 5.0 GHz at 0.34 V
    for bands in ({"3": early, "4": central}, {"4": central, "3": early}):
        chosen, vctrl, gain = driver.lock_point(bands)
        assert chosen == 4
        assert vctrl == pytest.approx(0.34)
        assert gain == pytest.approx(-10e9)
    with pytest.raises(noise.NoiseError):
        driver.lock_point({"0": band(zip(grid, 3.0 - grid))})


def test_pump_units_add_own_noise_in_power_and_shared_in_amplitude():
    freq = np.logspace(3, 10, 22)
    side = {"own": 1e-24 + 1e-18 / freq, "shared": 2e-24 + 0 * freq}
    measured = {"devices": {"freq": freq, "pump": {"sink": side, "source": side}}}
    white, flicker = noise.pump_noise(measured, 4e-6, 1e-6)
    assert white == pytest.approx(2 * (4 * 1e-24 + 16 * 2e-24), rel=1e-6)
    assert flicker == pytest.approx(2 * 4 * 1e-18, rel=1e-6)
