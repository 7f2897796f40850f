import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_measure as pm  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 4e-9


def pulse_train(charges, width=50e-12, step=1e-12):
    """A current that delivers each charge in a short pulse at the middle of its cycle."""
    time = np.arange(0, PERIOD * len(charges) + step / 2, step)
    current = np.zeros_like(time)
    for k, charge in enumerate(charges):
        centre = (k + 0.5) * PERIOD
        current[(time >= centre) & (time < centre + width)] = charge / width
    return time, current, (np.arange(len(charges)) + 0.5) * PERIOD


def test_cycle_charges_known_pulses():
    charges = [2e-15, -0.5e-15, 0.0, 1e-17]
    time, current, centres = pulse_train(charges)
    got = pm.cycle_charges(time, current, centres, PERIOD)
    assert got == pytest.approx(charges, abs=2e-19)


def test_cycle_charges_include_leakage_over_the_whole_cycle():
    time = np.linspace(0, 3 * PERIOD, 3001)
    current = np.full_like(time, 1e-9)
    got = pm.cycle_charges(time, current, [1.5 * PERIOD], PERIOD)
    assert got[0] == pytest.approx(4e-18, rel=1e-9)


def test_cycle_charges_outside_fails():
    time, current, centres = pulse_train([1e-15])
    with pytest.raises(MeasureError):
        pm.cycle_charges(time, current, [centres[0] + PERIOD / 4], PERIOD)
    with pytest.raises(MeasureError):
        pm.cycle_charges(time, current[:-1], centres, PERIOD)


def test_zero_offset_inside_the_bracket():
    # 30 uA sink for the extra up time, a 0.2 fC excess from the source at zero offset
    offsets = np.array([-30e-12, 0.0, 30e-12])
    charges = 0.2e-15 - 30e-6 * offsets
    assert pm.zero_offset(offsets, charges) == pytest.approx(6.667e-12, rel=1e-3)


def test_zero_offset_negative_side_and_order():
    offsets = [30e-12, -30e-12, 0.0]
    charges = [-1.1e-15, 0.7e-15, -0.2e-15]
    assert pm.zero_offset(offsets, charges) == pytest.approx(-30e-12 + 30e-12 * 0.7 / 0.9, rel=1e-9)


def test_zero_offset_extends_the_nearest_line():
    offsets = [-30e-12, 0.0, 30e-12]
    charges = [3e-15, 2e-15, 1e-15]
    assert pm.zero_offset(offsets, charges) == pytest.approx(60e-12, rel=1e-9)
    assert pm.zero_offset(offsets, [-1e-15, -2e-15, -3e-15]) == pytest.approx(-60e-12, rel=1e-9)


def test_zero_offset_wrong_sign_or_garbled_fails():
    with pytest.raises(MeasureError):
        pm.zero_offset([-30e-12, 0.0, 30e-12], [-1e-15, 0.0, 1e-15])
    with pytest.raises(MeasureError):
        pm.zero_offset([0.0], [0.0])
    with pytest.raises(MeasureError):
        pm.zero_offset([0.0, 1e-12], [0.0, np.nan])
    with pytest.raises(MeasureError):
        pm.zero_offset([0.0, 0.0], [1e-15, -1e-15])


def test_worst_magnitude_both_orders():
    assert pm.worst_magnitude([3e-12, -7e-12, 5e-12]) == -7e-12
    assert pm.worst_magnitude([5e-12, -7e-12, 3e-12][::-1]) == -7e-12
    assert pm.worst_magnitude([2.0, 9.0]) == 9.0
    assert pm.worst_magnitude([9.0, 2.0]) == 9.0
    with pytest.raises(MeasureError):
        pm.worst_magnitude([])


def test_ripple_amplitude_known_sine_on_a_ramp():
    time = np.linspace(0, 6 * PERIOD, 12001)
    value = 0.3 + 1e3 * time + 40e-6 * np.sin(2 * np.pi * time / PERIOD + 0.4) + 5e-6 * np.sin(4 * np.pi * time / PERIOD)
    assert pm.ripple_amplitude(time, value, PERIOD, PERIOD, 4) == pytest.approx(40e-6, rel=2e-3)
    assert pm.ripple_amplitude(time, 2 * value, PERIOD, PERIOD, 4) == pytest.approx(80e-6, rel=2e-3)


def test_ripple_amplitude_outside_or_garbled_fails():
    time = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasureError):
        pm.ripple_amplitude(time, np.zeros_like(time), PERIOD, PERIOD, 2)
    with pytest.raises(MeasureError):
        pm.ripple_amplitude(time, np.zeros_like(time), 0, PERIOD, 1.5)


def test_spur_known_answer():
    # 10 GHz/V and 25 uV at 250 MHz: index 1e-3, sideband -66.0 dBc; twice the ripple is 6 dB up
    assert pm.spur_dbc(25e-6, -10e9, 250e6) == pytest.approx(-66.02, abs=0.01)
    assert pm.spur_dbc(50e-6, -10e9, 250e6) - pm.spur_dbc(25e-6, -10e9, 250e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasureError):
        pm.spur_dbc(0.0, -10e9, 250e6)
    with pytest.raises(MeasureError):
        pm.spur_dbc(25e-6, 0.0, 250e6)


def test_highest_both_orders():
    assert pm.highest([-60.0, -41.5, -70.0]) == -41.5
    assert pm.highest([-70.0, -41.5, -60.0]) == -41.5
    with pytest.raises(MeasureError):
        pm.highest([])
    with pytest.raises(MeasureError):
        pm.highest([-50.0, float("nan")])
