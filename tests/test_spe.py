import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spe  # noqa: E402
import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def rising(times, values):
    return np.array([(t0 + t1) / 2 for t0, t1, v0, v1 in zip(times[:-1], times[1:], values[:-1], values[1:])
                     if v0 < VDD / 2 <= v1])


def test_plan_counts_and_order():
    offsets = {"servo": (-15e-12, 15e-12, -15e-12), "debug": (-15e-12, 15e-12)}
    cycles = spe.plan((0.2, 0.5), offsets, {"servo": 3, "debug": 1}, start=1, switch=2)
    servo = [c for c in cycles if c.mode == "servo"]
    debug = [c for c in cycles if c.mode == "debug"]
    assert len(servo) == (1 + 3 + 3) + (3 + 3)
    assert len(debug) == (2 + 1 + 2) + (1 + 2)
    assert cycles.index(debug[0]) == len(servo)
    assert [c.offset for c in servo if c.measured][:3] == [-15e-12, 15e-12, -15e-12]
    assert [c.vctrl for c in servo if c.measured] == [0.2] * 3 + [0.5] * 3
    assert not any(c.measured for c in servo[:4])


def test_case_places_edges_hold_steps_and_seed():
    both = {"servo": (-15e-12, 15e-12), "debug": (-15e-12, 15e-12)}
    cycles = spe.plan((0.2, 0.3), both, {"servo": 1, "debug": 1}, start=1, switch=1)
    text = spe.case_text(cycles, VDD, code=5)
    assert "mm_sigma=0.015" in text
    assert ".param code0=1 code1=0 code2=1" in text
    ref = rising(*pwl_points(text, "vref"))
    fb = rising(*pwl_points(text, "vfb"))
    assert ref.size == fb.size == len(cycles)
    assert np.allclose(np.diff(ref), spe.PERIOD)
    assert np.allclose(fb - ref, [c.offset for c in cycles], atol=1e-15)
    # vhold steps in the middle of the cycle before the first cycle at the new voltage
    times, levels = pwl_points(text, "vhold")
    first = next(k for k, c in enumerate(cycles) if c.vctrl == 0.3)
    middle = ref[first] - spe.PERIOD / 2
    assert np.interp(middle - spe.HOLD_RAMP, times, levels) == pytest.approx(0.2)
    assert np.interp(middle + spe.HOLD_RAMP, times, levels) == pytest.approx(0.3)
    # amp_en falls before the first debug cycle
    times, levels = pwl_points(text, "vamp")
    switch = ref[next(k for k, c in enumerate(cycles) if c.mode == "debug")]
    assert np.interp(switch - spe.PERIOD, times, levels) == pytest.approx(VDD)
    assert np.interp(switch, times, levels) == pytest.approx(0.0)


def test_seeded_header_replaces_the_seed(tmp_path):
    header = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n"
    text = spe.seeded_header(header, 7)
    assert text.count("seed") == 1 and text.startswith(".option seed=7\n")
    assert ".temp 25" in text and ".param vdd=0.7" in text
    path = tmp_path / "header.spice"
    path.write_text(header)
    text = spe.seeded_header(f'.include "{path}"\n', 3)
    assert text.count("seed") == 1 and ".option seed=3" in text and ".temp 25" in text


def test_grid_is_dense_near_edges_only():
    grid = np.array(spe.grid_times([5e-9], [7e-9], 10e-9))
    near = grid[(grid > 5e-9 - 25e-12) & (grid < 5e-9 + 95e-12)]
    tail = grid[(grid > 5e-9 + 105e-12) & (grid < 5e-9 + 290e-12)]
    fall = grid[(grid > 7e-9 - 25e-12) & (grid < 7e-9 + 95e-12)]
    assert near.size >= 23 and np.all(np.diff(near) <= 5.01e-12)
    assert tail.size >= 8 and np.all(np.diff(tail) <= 20.01e-12)
    assert fall.size >= 11 and np.all(np.diff(fall) <= 10.01e-12)
    assert not np.any((grid > 1.01e-9) & (grid < 4.9e-9))
    assert not np.any((grid > 5.31e-9) & (grid < 6.96e-9))
    text = spe.case_text(spe.plan((0.2,), {"servo": (0.0,), "debug": (0.0,)}, {"servo": 1, "debug": 1}), VDD, grid=False)
    assert "vgrid grid 0 0\n" in text and f"tmax={spe.FALLBACK_STEP:.3e}" in text


def synthetic_wave(cycles, charge_of, step=0.5e-12):
    """Edges as planned and a current that delivers each cycle's charge just after its edge."""
    ref = spe.FIRST_EDGE + spe.PERIOD * np.arange(len(cycles))
    time = np.arange(0, ref[-1] + spe.PERIOD, step)
    waves = {"v(ref)": [(0.0, 0.0)], "v(fb)": [(0.0, 0.0)], "i(vhold)": [(0.0, 0.0)]}
    for k, (c, t) in enumerate(zip(cycles, ref)):
        for name, at in (("v(ref)", t), ("v(fb)", t + c.offset)):
            waves[name] += [(at - 10e-12, 0.0), (at + 10e-12, VDD), (at + 1.99e-9, VDD), (at + 2.01e-9, 0.0)]
        height = charge_of(k, c) / 40e-12
        waves["i(vhold)"] += [(t + 100e-12, 0.0), (t + 110e-12, height), (t + 140e-12, height), (t + 150e-12, 0.0)]
    result = {"time": time}
    for name, points in waves.items():
        at, level = np.array(points).T
        result[name] = np.interp(time, at, level)
    return result


def test_zero_offsets_cancel_a_steady_drift():
    cycles = spe.plan((0.2, 0.4), spe.OFFSETS, {"servo": 2, "debug": 1})
    zeros = {("servo", 0.2): 6e-12, ("servo", 0.4): -3e-12, ("debug", 0.2): 40e-12, ("debug", 0.4): -20e-12}
    slope, drift = 10e-6, 0.02e-15

    # only the servo drifts; debug mode has nothing to settle
    def charge(k, c):
        return slope * (zeros[(c.mode, c.vctrl)] - c.offset) + (drift * k if c.mode == "servo" else 0.0)

    wave = synthetic_wave(cycles, charge)
    _, offsets, charges = spe.cycle_table(wave, cycles, VDD)
    found = spe.zero_offsets(cycles, offsets, charges)
    # the bracket's two sides see the same drift, so the answer is the zero as it stood at the middle cycle
    for key, value in zeros.items():
        middle = [k for k, c in enumerate(cycles) if c.measured and (c.mode, c.vctrl) == key][1]
        shift = drift * middle / slope if key[0] == "servo" else 0.0
        assert found[key] == pytest.approx(value + shift, abs=0.2e-12)


def test_cycle_table_missing_edge_fails():
    cycles = spe.plan((0.2,), {"servo": (-15e-12, 15e-12), "debug": (-15e-12, 15e-12)}, {"servo": 1, "debug": 1})
    wave = synthetic_wave(cycles, lambda k, c: 0.0)
    wave["v(fb)"][wave["time"] > spe.FIRST_EDGE + 1.5 * spe.PERIOD] = 0.0
    with pytest.raises(MeasureError):
        spe.cycle_table(wave, cycles, VDD)


def test_steady_plan_holds_each_mode_at_its_offset():
    cycles = spur.steady_plan(0.33, {"servo": 4e-12, "debug": -60e-12})
    servo = [c for c in cycles if c.mode == "servo"]
    debug = [c for c in cycles if c.mode == "debug"]
    assert {c.offset for c in servo} == {4e-12} and {c.offset for c in debug} == {-60e-12}
    assert sum(c.measured for c in servo) == sum(c.measured for c in debug) == spur.MEASURE_CYCLES
    assert [c.measured for c in servo][-spur.MEASURE_CYCLES:] == [True] * spur.MEASURE_CYCLES


def test_ripples_known_amplitude_per_mode():
    cycles = spur.steady_plan(0.33, {"servo": 0.0, "debug": 0.0})
    wave = synthetic_wave(cycles, lambda k, c: 0.0)
    t = wave["time"]
    debug_start = spe.FIRST_EDGE + spe.PERIOD * next(k for k, c in enumerate(cycles) if c.mode == "debug")
    amplitude = np.where(t < debug_start - spe.PERIOD / 2, 20e-6, 80e-6)
    wave["v(vctrl)"] = 0.33 + amplitude * np.sin(2 * np.pi * (t - spe.FIRST_EDGE) / spe.PERIOD)
    got = spur.ripples(wave, cycles, VDD)
    assert got["servo"] == pytest.approx(20e-6, rel=1e-2)
    assert got["debug"] == pytest.approx(80e-6, rel=1e-2)


def test_point_plan_is_one_mode_at_one_voltage():
    servo = spe.point_plan(0.35, "servo")
    assert {c.mode for c in servo} == {"servo"} and {c.vctrl for c in servo} == {0.35}
    assert [c.offset for c in servo if c.measured] == list(spe.OFFSETS["servo"])
    debug = spe.point_plan(0.2, "debug")
    assert {c.mode for c in debug} == {"debug"}
    assert sum(not c.measured for c in debug) >= 100


def test_idle_error_over_the_measured_cycles_only():
    cycles = spe.point_plan(0.35, "servo")
    ref = spe.FIRST_EDGE + spe.PERIOD * np.arange(len(cycles))
    time = np.linspace(0.0, ref[-1] + spe.PERIOD, 20001)
    first = ref[next(k for k, c in enumerate(cycles) if c.measured)] - spe.PERIOD / 2
    idle = np.where(time < first, 0.35 + 0.2, 0.35 - 0.012)
    wave = {"time": time, "v(xcp.idle)": idle, "v(vctrl)": np.full_like(time, 0.35)}
    assert spe.idle_error(wave, cycles, ref) == pytest.approx(-0.012, abs=1e-3)
    with pytest.raises(MeasureError):
        spe.idle_error({"time": time[:10], "v(xcp.idle)": idle[:10], "v(vctrl)": idle[:10]}, cycles, ref)
