import numpy as np
import pytest

from div_measure import (
    MeasureError, count_error, counts_between, divided_counts, glitch_ratio_pct, pulse_widths,
    shortest_pulse,
)


def square(period, duty, stop, delay=0.0, step=1e-12, rise=10e-12):
    """A trapezoidal clock of 0 to 1 with linear edges."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / rise, 0, 1) * (phase < high) + np.clip(1 - (phase - high) / rise, 0, 1) * (phase >= high)
    return time, value


class TestCounts:
    def test_divide_by_20(self):
        time, clock = square(200e-12, 0.5, 30e-9)
        _, output = square(20 * 200e-12, 0.4, 30e-9, delay=50e-12)
        counts = divided_counts(time, clock, output, 0.5, settle=1e-9)
        assert list(counts) == [20] * counts.size
        assert counts.size >= 5
        assert count_error(counts, 20) == 0

    def test_factor_of_two_is_caught(self):
        time, clock = square(200e-12, 0.5, 30e-9)
        _, output = square(10 * 200e-12, 0.5, 30e-9, delay=50e-12)
        counts = divided_counts(time, clock, output, 0.5, settle=1e-9)
        assert count_error(counts, 20) == 10

    def test_counts_from_rising_output_edges(self):
        # rises every 20 clock periods, falls 5 or 12 periods later in turn: falling edges would read 27 and 13
        step = 1e-12
        time, clock = square(200e-12, 0.5, 40e-9, step=step)
        output = np.zeros_like(time)
        for k, start in enumerate(np.arange(60e-12, 39e-9, 4e-9)):
            output[(time >= start) & (time < start + (5 if k % 2 else 12) * 200e-12)] = 1.0
        counts = divided_counts(time, clock, output, 0.5, settle=1e-9)
        assert count_error(counts, 20) == 0
        falling = divided_counts(time, clock, 1.0 - output, 0.5, settle=1e-9)
        assert count_error(falling, 20) == 7

    def test_extra_output_pulse_is_a_miscount(self):
        time, clock = square(200e-12, 0.5, 20e-9)
        _, output = square(17 * 200e-12, 0.3, 20e-9, delay=50e-12)
        _, extra = square(17 * 200e-12, 0.05, 20e-9, delay=50e-12 + 0.6 * 17 * 200e-12)
        counts = divided_counts(time, clock, np.maximum(output, extra), 0.5, settle=1e-9)
        assert count_error(counts, 17) == 10

    def test_interval_counts(self):
        clock = np.arange(0, 100) * 1.0
        markers = np.array([2.5, 22.5, 41.5, 66.5])
        assert list(counts_between(clock, markers)) == [20, 19, 25]

    def test_worst_miscount_in_both_orders(self):
        assert count_error([20, 23, 20, 19], 20) == 3
        assert count_error([19, 20, 23, 20], 20) == 3
        assert count_error([17, 21], 20) == 3
        assert count_error([21, 17], 20) == 3

    def test_rejects_missing_or_garbled_input(self):
        with pytest.raises(MeasureError):
            counts_between(np.arange(10.0), [3.5])
        with pytest.raises(MeasureError):
            counts_between(np.arange(10.0), [3.5, 12.0])
        with pytest.raises(MeasureError):
            counts_between(np.arange(10.0), [5.5, 3.5])
        with pytest.raises(MeasureError):
            counts_between([0.0, np.nan, 2.0], [0.5, 1.5])
        with pytest.raises(MeasureError):
            count_error([], 20)
        time, clock = square(200e-12, 0.5, 5e-9)
        with pytest.raises(MeasureError):
            divided_counts(time, clock, np.zeros_like(time), 0.5, settle=0.0)
        with pytest.raises(MeasureError):
            divided_counts(time, clock[:-1], clock, 0.5, settle=0.0)


class TestPulses:
    def test_widths_of_known_clock(self):
        time, value = square(200e-12, 0.3, 2.05e-9, delay=30e-12)
        high, low = pulse_widths(time, value, 0.5)
        assert high == pytest.approx(np.full(high.size, 60e-12), abs=0.05e-12)
        assert low == pytest.approx(np.full(low.size, 140e-12), abs=0.05e-12)

    def test_shortest_pulse_finds_a_runt_high_or_low(self):
        time, value = square(200e-12, 0.5, 4e-9)
        runt_high = value.copy()
        runt_high[(time > 2.35e-9) & (time < 2.37e-9)] = 1.0
        assert shortest_pulse(time, runt_high, 0.5, 2.0e-9, 3.0e-9) == pytest.approx(20e-12, abs=2e-12)
        runt_low = value.copy()
        runt_low[(time > 2.25e-9) & (time < 2.27e-9)] = 0.0
        assert shortest_pulse(time, runt_low, 0.5, 2.0e-9, 3.0e-9) == pytest.approx(20e-12, abs=2e-12)
        assert shortest_pulse(time, value, 0.5, 2.0e-9, 3.0e-9) == pytest.approx(100e-12, abs=1e-12)

    def test_ratio_takes_the_shortest_in_both_orders(self):
        assert glitch_ratio_pct([80e-12, 40e-12], [100e-12, 160e-12]) == pytest.approx(40.0)
        assert glitch_ratio_pct([40e-12, 80e-12], [160e-12, 100e-12]) == pytest.approx(40.0)
        assert glitch_ratio_pct([100e-12], [80e-12, 200e-12]) == pytest.approx(125.0)

    def test_rejects_missing_or_garbled_input(self):
        with pytest.raises(MeasureError):
            glitch_ratio_pct([], [100e-12])
        with pytest.raises(MeasureError):
            glitch_ratio_pct([50e-12], [0.0])
        with pytest.raises(MeasureError):
            glitch_ratio_pct([np.nan], [100e-12])
        time = np.linspace(0, 1e-9, 100)
        with pytest.raises(MeasureError):
            pulse_widths(time, np.zeros_like(time), 0.5)
        with pytest.raises(MeasureError):
            shortest_pulse(time, np.zeros_like(time), 0.5, 0.0, 1e-9)
        with pytest.raises(MeasureError):
            shortest_pulse(time, np.zeros_like(time), 0.5, 1e-9, 0.0)
