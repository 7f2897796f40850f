import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
POINTS = (0.2, 0.35, 0.5)


def pulses(widths, starts, step=1e-12, stop=None, current=-20e-6, extra=0.0):
    """A pin with clean pulses and a current of the given sign during each, plus extra charge after it."""
    stop = stop or starts[-1] + widths[-1] + 2e-9
    time = np.arange(0.0, stop, step)
    pin = np.zeros_like(time)
    flow = np.zeros_like(time)
    for start, width in zip(starts, widths):
        on = (time >= start) & (time < start + width)
        pin[on] = VDD
        flow[on] = current
        tail = (time >= start + width) & (time < start + width + 100e-12)
        flow[tail] = extra / 100e-12
    return time, pin, flow, time[-1]


def test_schedule_singles_then_trains():
    plan, stop = pump.schedule((50e-12, 4e-9), (0.25, 0.95), 2)
    assert [p.kind for p in plan] == ["single", "single", "train", "train", "train", "train"]
    assert plan[1].start - plan[0].start == pytest.approx(50e-12 + pump.SINGLE_GAP)
    assert plan[3].start - plan[2].start == pytest.approx(pump.PERIOD)
    assert [p.width for p in plan[2:]] == pytest.approx([1e-9, 1e-9, 3.8e-9, 3.8e-9])
    assert stop > plan[-1].start + plan[-1].width


def test_case_drives_only_its_side():
    plan, stop = pump.schedule((100e-12,), (0.5,), 1)
    text = pump.case_text("source", plan, stop, VDD, code=5, vstart=0.25)
    assert ".param code0=1 code1=0 code2=1" in text
    assert "vstart=0.25" in text
    dn = re.search(r"^vdn dn_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    up = re.search(r"^vup up_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    dnb = re.search(r"^vdnb dnb_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert max(float(v) for v in dn[1::2]) == pytest.approx(VDD)
    assert max(float(v) for v in up[1::2]) == 0.0
    assert min(float(v) for v in dnb[1::2]) == 0.0
    with pytest.raises(ValueError):
        pump.case_text("both", plan, stop, VDD)


def test_charge_matches_dc_times_width():
    time, pin, flow, stop = pulses([200e-12, 3e-9], [1e-9, 5e-9])
    rises, falls, charges = pump.pulse_charges(time, pin, flow, VDD, 2, stop)
    assert falls - rises == pytest.approx([200e-12, 3e-9], abs=2e-12)
    vctrl = np.full_like(time, 0.35)
    expected = pump.expected_charges(time, vctrl, rises, falls, POINTS, [20e-6] * 3)
    errors = pump.charge_errors("sink", charges, expected)
    assert np.all(np.abs(errors) < 1.0)


def test_extra_charge_after_the_pulse_counts():
    # 2 fC more than 20 uA x 100 ps (2 fC) is +100%
    time, pin, flow, stop = pulses([100e-12], [1e-9], current=20e-6, extra=2e-15)
    rises, falls, charges = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    expected = pump.expected_charges(time, np.full_like(time, 0.35), rises, falls, POINTS, [20e-6] * 3)
    assert pump.charge_errors("source", charges, expected)[0] == pytest.approx(100.0, abs=3.0)


def test_wrong_sign_and_half_current_show():
    time, pin, flow, stop = pulses([1e-9], [1e-9], current=20e-6)
    rises, falls, charges = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    expected = pump.expected_charges(time, np.full_like(time, 0.35), rises, falls, POINTS, [20e-6] * 3)
    assert pump.charge_errors("sink", charges, expected)[0] == pytest.approx(-200.0, abs=1.0)
    half = pump.expected_charges(time, np.full_like(time, 0.35), rises, falls, POINTS, [40e-6] * 3)
    assert pump.charge_errors("source", charges, half)[0] == pytest.approx(-50.0, abs=1.0)


def test_expected_follows_vctrl_through_the_table():
    time, pin, flow, stop = pulses([1e-9], [1e-9])
    rises, falls, _ = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    low = pump.expected_charges(time, np.full_like(time, 0.2), rises, falls, POINTS, [10e-6, 20e-6, 20e-6])
    high = pump.expected_charges(time, np.full_like(time, 0.5), rises, falls, POINTS, [10e-6, 20e-6, 20e-6])
    assert low[0] == pytest.approx(10e-15, rel=0.01)
    assert high[0] == pytest.approx(20e-15, rel=0.01)


def test_vctrl_outside_the_table_fails():
    time, pin, flow, stop = pulses([1e-9], [1e-9])
    rises, falls, _ = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    with pytest.raises(MeasureError):
        pump.expected_charges(time, np.full_like(time, 0.6), rises, falls, POINTS, [20e-6] * 3)


def test_missing_pulse_fails():
    time, pin, flow, stop = pulses([100e-12, 200e-12], [1e-9, 3e-9])
    with pytest.raises(MeasureError):
        pump.pulse_charges(time, pin, flow, VDD, 3, stop)


def test_garbled_wave_fails():
    time, pin, flow, stop = pulses([100e-12], [1e-9])
    flow[10] = np.nan
    with pytest.raises(MeasureError):
        pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    with pytest.raises(MeasureError):
        pump.charge_errors("sink", [1e-15], [0.0])


def ramp(start_v, stop_v, width=2e-9, step=1e-12):
    """A sink pulse at 1 ns whose vctrl runs linearly from start_v to stop_v while it is on."""
    time, pin, flow, stop = pulses([width], [1e-9], step=step)
    vctrl = np.interp(time, [1e-9, 1e-9 + width], [start_v, stop_v])
    return time, pin, flow, stop, vctrl


def test_expected_along_a_linear_ramp():
    # I(v) = 100 uA/V x v, vctrl from 0.20 to 0.10 V over 2 ns: the mean current is 15 uA, so 30 fC
    time, pin, _, stop, vctrl = ramp(0.20, 0.10)
    rises, falls, _ = pump.pulse_charges(time, pin, np.zeros_like(time), VDD, 1, stop)
    table = [0.0, 0.1, 0.2, 0.3]
    expected = pump.expected_charges(time, vctrl, rises, falls, table, [1e-9, 10e-6, 20e-6, 30e-6])
    assert expected[0] == pytest.approx(30e-15, rel=0.01)


def test_a_charge_that_follows_the_dc_curve_reads_no_error():
    # the pump gives exactly I(vctrl) as vctrl falls: judged along vctrl it reads 0%, where the
    # current at the pulse's start would read it 25% short
    time, pin, _, stop, vctrl = ramp(0.20, 0.10)
    table, currents = [0.0, 0.1, 0.2, 0.3], [1e-9, 10e-6, 20e-6, 30e-6]
    on = (time >= 1e-9) & (time < 3e-9)
    flow = np.where(on, -np.interp(vctrl, table, currents), 0.0)
    rises, falls, charges = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    expected = pump.expected_charges(time, vctrl, rises, falls, table, currents)
    assert pump.charge_errors("sink", charges, expected)[0] == pytest.approx(0.0, abs=0.5)
    at_start = np.interp(vctrl[np.searchsorted(time, rises[0])], table, currents) * (falls - rises)
    assert pump.charge_errors("sink", charges, at_start)[0] == pytest.approx(-25.0, abs=1.0)


def test_garbled_or_missing_vctrl_fails():
    time, pin, flow, stop, vctrl = ramp(0.20, 0.10)
    rises, falls, _ = pump.pulse_charges(time, pin, flow, VDD, 1, stop)
    table, currents = [0.0, 0.1, 0.2, 0.3], [1e-9, 10e-6, 20e-6, 30e-6]
    garbled = vctrl.copy()
    garbled[len(garbled) // 2] = np.nan
    for bad in (garbled, vctrl[:-10], []):
        with pytest.raises(MeasureError):
            pump.expected_charges(time, bad, rises, falls, table, currents)
    with pytest.raises(MeasureError):
        pump.expected_charges(time, vctrl, rises, falls, table, currents[:-1])
    with pytest.raises(MeasureError):
        pump.expected_charges(time, vctrl, rises, falls, table[::-1], currents)


def test_prediction_and_restore_bring_vctrl_back():
    plan, stop = pump.schedule((1e-9,), (0.5,), 2, train_gap=True)
    assert [p.last for p in plan] == [True, False, True]
    assert stop >= plan[-1].start + plan[-1].width + pump.SINGLE_GAP
    filter_rc = (7.5e3, 10.7e-12, 0.27e-12)
    # a flat 20 uA table: each pulse carries 20 uA times its width
    charges = pump.predicted_charges("source", plan, 0.5, POINTS, [20e-6] * 3, filter_rc)
    assert charges == pytest.approx([20e-15, 40e-15, 40e-15], rel=1e-6)
    sink = pump.predicted_charges("sink", plan, 0.5, POINTS, [20e-6] * 3, filter_rc)
    assert sink == pytest.approx(-charges, rel=1e-6)
    levels = [float(v) for v in re.findall(r"\S+", pump.hold_wave(plan, 0.5, charges, 11e-12)[4:-1])[1::2]]
    assert levels[-1] == pytest.approx(0.5 - 100e-15 / 11e-12)
    assert levels[2] == pytest.approx(0.5 - 20e-15 / 11e-12)


def test_highest_code_from_the_committed_table():
    params = Path(__file__).resolve().parent.parent / "model" / "params"
    assert pump.highest_code(params / "ss_hot.json") == (7, 21, 6)
    assert pump.highest_code(params / "tt.json")[0] == 3
    with pytest.raises(MeasureError):
        pump.highest_code(params / "no_such_corner.json")


def test_only_a_resolved_singular_matrix_is_dropped():
    resolved = "Warning: singular matrix:  check node a\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert "singular" not in pump.without_resolved_singular(resolved)
    unresolved = "Warning: singular matrix:  check node a\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert "singular" in pump.without_resolved_singular(unresolved)
    alone = "Warning: singular matrix:  check node a\nsource 3 0.05 1e-6\n"
    assert "singular" in pump.without_resolved_singular(alone)
