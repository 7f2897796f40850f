import numpy as np
import pytest

import osc_measure
from measure import MeasureError


def square_wave(freq, stop=10e-9, step=1e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    return time, np.where(np.sin(2 * np.pi * freq * time + 0.3) > 0, vdd, 0.0)


def test_period_frequencies_of_a_known_clock():
    time, value = square_wave(5e9)
    mid, freq = osc_measure.period_frequencies(time, value, 0.35)
    assert np.allclose(freq, 5e9, rtol=1e-3)
    assert np.all(np.diff(mid) > 0)


def test_mean_frequency_window():
    time, value = square_wave(4e9)
    assert osc_measure.mean_frequency(time, value, 0.35, 2e-9, 9e-9) == pytest.approx(4e9, rel=1e-3)


def test_too_few_edges_raise():
    time, value = square_wave(1e8, stop=5e-9)
    with pytest.raises(MeasureError):
        osc_measure.period_frequencies(time, value, 0.35)
    with pytest.raises(MeasureError):
        osc_measure.mean_frequency(time, value, 0.35, 0, 5e-9)


def test_resample_recovers_a_quadratic():
    vctrl = np.linspace(0.19, 0.51, 200)
    freq = 6.0 - 4.0 * (vctrl - 0.2) + 3.0 * (vctrl - 0.2) ** 2
    grid = np.array([0.2, 0.35, 0.5])
    expected = 6.0 - 4.0 * (grid - 0.2) + 3.0 * (grid - 0.2) ** 2
    assert np.allclose(osc_measure.resample(vctrl, freq, grid, 0.0125), expected, atol=1e-9)


def test_resample_needs_samples_near_each_point():
    with pytest.raises(MeasureError):
        osc_measure.resample([0.2, 0.3, 0.4], [5.0, 4.5, 4.0], [0.35], 0.01)


def test_overlap_share_of_narrower_band():
    low = np.array([4.0, 5.0])
    high = np.array([4.8, 6.8])
    # shared 0.2 GHz of a 1.0 GHz narrower span
    assert osc_measure.band_overlap_pct(low, high) == pytest.approx(20.0)
    assert osc_measure.band_overlap_pct(high, low) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    assert osc_measure.band_overlap_pct([4.0, 4.5], [4.75, 5.25]) == pytest.approx(-50.0)


def test_overlap_min_picks_the_worst_pair_in_either_order():
    bands = [np.array([4.0, 5.0]), np.array([4.5, 5.5]), np.array([5.4, 6.4])]
    assert osc_measure.overlap_min_pct(bands) == pytest.approx(10.0)
    bands = [np.array([4.0, 5.0]), np.array([4.9, 5.9]), np.array([5.4, 6.4])]
    assert osc_measure.overlap_min_pct(bands) == pytest.approx(10.0)


def test_overlap_rejects_garbled_bands():
    with pytest.raises(MeasureError):
        osc_measure.band_overlap_pct([4.0], [4.5, 5.0])
    with pytest.raises(MeasureError):
        osc_measure.band_overlap_pct([4.0, np.nan], [4.5, 5.0])
    with pytest.raises(MeasureError):
        osc_measure.band_overlap_pct([4.0, 4.0], [4.5, 5.0])
    with pytest.raises(MeasureError):
        osc_measure.overlap_min_pct([np.array([4.0, 5.0])])


def test_local_gain_sign_and_size_on_a_line():
    vctrl = np.arange(0.2, 0.5001, 0.0125)
    freq = 6.0 - 4.0 * (vctrl - 0.2)
    gain = osc_measure.local_gain(vctrl, freq)
    assert np.allclose(gain, -4.0)


def test_local_gain_on_a_cubic_is_exact_inside():
    vctrl = np.arange(0.2, 0.5001, 0.0125)
    freq = 5.0 - 4.0 * (vctrl - 0.35) + 20.0 * (vctrl - 0.35) ** 3
    gain = osc_measure.local_gain(vctrl, freq)
    assert np.allclose(gain[2:-2], -4.0 + 60.0 * (vctrl[2:-2] - 0.35) ** 2)


def test_gain_ratio_of_a_cubic_has_a_known_answer():
    vctrl = np.arange(0.2, 0.5001, 0.0125)
    freq = 5.0 - 4.0 * (vctrl - 0.35) + 20.0 * (vctrl - 0.35) ** 3
    centre, ratios = osc_measure.gain_ratios(vctrl, freq, 0.05)
    k = int(np.argmin(np.abs(centre - 0.35)))
    # chord of a cubic over +-h adds 20 h^2 to the local slope
    assert ratios[k] == pytest.approx(-4.0 / (-4.0 + 20.0 * 0.025 ** 2), rel=1e-6)
    assert centre[0] == pytest.approx(0.225) and centre[-1] == pytest.approx(0.475)


def test_gain_ratio_worst_in_both_orders():
    assert osc_measure.gain_ratio_worst([1.1, 0.5]) == pytest.approx(2.0)
    assert osc_measure.gain_ratio_worst([0.5, 1.1]) == pytest.approx(2.0)
    assert osc_measure.gain_ratio_worst([1.5, 0.9]) == pytest.approx(1.5)
    assert osc_measure.gain_ratio_worst([0.9, 1.5]) == pytest.approx(1.5)


def test_gain_ratio_rejects_a_fold_or_bad_grid():
    with pytest.raises(MeasureError):
        osc_measure.gain_ratio_worst([1.0, -1.2])
    with pytest.raises(MeasureError):
        osc_measure.gain_ratio_worst([])
    with pytest.raises(MeasureError):
        osc_measure.gain_ratios([0.2, 0.23, 0.25, 0.3, 0.35], [5, 4.9, 4.8, 4.7, 4.6], 0.05)
    with pytest.raises(MeasureError):
        osc_measure.local_gain([0.2, 0.3, 0.25, 0.4, 0.5], [5, 4.9, 4.8, 4.7, 4.6])


def test_gain_at_frequency_is_signed():
    vctrl = np.arange(0.2, 0.5001, 0.0125)
    freq = 6.0 - 4.0 * (vctrl - 0.2)
    point, gain = osc_measure.gain_at_frequency(vctrl, freq, 5.0)
    assert point == pytest.approx(0.45)
    assert gain == pytest.approx(-4.0)


def test_gain_at_unreached_frequency_raises():
    vctrl = np.arange(0.2, 0.5001, 0.0125)
    with pytest.raises(MeasureError):
        osc_measure.gain_at_frequency(vctrl, 6.0 - 4.0 * (vctrl - 0.2), 7.0)


def test_supply_slope_in_either_order():
    assert osc_measure.supply_slope([0.705, 0.695], [5.1e9, 4.9e9]) == pytest.approx(20e9)
    assert osc_measure.supply_slope([0.695, 0.705], [4.9e9, 5.1e9]) == pytest.approx(20e9)
    assert osc_measure.supply_slope([0.695, 0.705], [5.1e9, 4.9e9]) == pytest.approx(-20e9)
    assert osc_measure.supply_slope([0.7, 0.705, 0.695], [5.0e9, 5.05e9, 4.98e9]) == pytest.approx(7e9)


def test_supply_slope_bad_input_fails():
    with pytest.raises(MeasureError):
        osc_measure.supply_slope([0.7, 0.7], [5.0e9, 5.1e9])
    with pytest.raises(MeasureError):
        osc_measure.supply_slope([0.705, 0.695], [5.1e9, float("nan")])
    with pytest.raises(MeasureError):
        osc_measure.supply_slope([0.705], [5.1e9])
    with pytest.raises(MeasureError):
        osc_measure.supply_slope([0.705, 0.695], [5.1e9, 0.0])
