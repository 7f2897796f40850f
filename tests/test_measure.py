import numpy as np
import pytest

from measure import (
    MeasureError, average_power, count_error, cycles_between, edge_times, net_charge, pair_edges, sample,
    settle_drift, settle_hold, sign_check,
)


def square(period, duty, stop, delay=0.0, step=1e-12, rise=10e-12):
    """A trapezoidal clock of 0 to 1 with linear edges."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / rise, 0, 1) * (phase < high) + np.clip(1 - (phase - high) / rise, 0, 1) * (phase >= high)
    return time, value


class TestEdgeTimes:
    def test_rising_edges_of_known_clock(self):
        time, value = square(200e-12, 0.5, 1.05e-9, delay=30e-12)
        edges = edge_times(time, value, 0.5)
        # the 0.5 crossing sits half a rise time after each period start
        expected = 30e-12 + 5e-12 + 200e-12 * np.arange(5)
        assert edges[:5] == pytest.approx(expected, abs=0.05e-12)

    def test_falling_edges_differ_from_rising(self):
        time, value = square(200e-12, 0.3, 1.0e-9)
        rising = edge_times(time, value, 0.5, rising=True)
        falling = edge_times(time, value, 0.5, rising=False)
        assert falling[0] - rising[0] == pytest.approx(60e-12, abs=0.1e-12)

    def test_interpolates_between_samples(self):
        edges = edge_times([0.0, 1.0, 2.0], [0.0, 0.0, 4.0], 1.0)
        assert edges == pytest.approx([1.25])

    def test_rejects_garbled_input(self):
        with pytest.raises(MeasureError):
            edge_times([0.0, 1.0], [0.0], 0.5)
        with pytest.raises(MeasureError):
            edge_times([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
        with pytest.raises(MeasureError):
            edge_times([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
        with pytest.raises(MeasureError):
            edge_times([], [], 0.5)


class TestPairEdges:
    def test_late_feedback_is_positive(self):
        ref = np.arange(10) * 4e-9
        times, error = pair_edges(ref, ref + 120e-12, 4e-9)
        assert error == pytest.approx(np.full(10, 120e-12))
        assert times == pytest.approx(ref)

    def test_early_feedback_is_negative(self):
        ref = np.arange(10) * 4e-9 + 1e-9
        _, error = pair_edges(ref, ref - 70e-12, 4e-9)
        assert error == pytest.approx(np.full(10, -70e-12))

    def test_nearest_edge_is_chosen(self):
        ref = np.array([4e-9, 8e-9])
        fb = np.array([3.95e-9, 4.5e-9, 7.7e-9, 8.1e-9])
        _, error = pair_edges(ref, fb, 4e-9)
        assert error == pytest.approx([-50e-12, 100e-12])

    def test_no_edges_fails(self):
        with pytest.raises(MeasureError):
            pair_edges([], [1e-9], 4e-9)
        with pytest.raises(MeasureError):
            pair_edges([1e-9], [1e-9], 0)


class TestSettleHold:
    def test_known_tail(self):
        errors = np.concatenate((np.full(20, 90e-12), [5, 7, 3, 5, 5, 9, 1, 5]))
        settled, hold = settle_hold(errors, 8)
        assert settled == pytest.approx(5.0)
        assert hold == pytest.approx(4.0)

    def test_worst_departure_either_sign_and_order(self):
        up = settle_hold([0, 0, 0, 0, 0, 0, 0, 16.0], 8)
        down = settle_hold([16.0, 0, 0, 0, 0, 0, 0, 0], 8)
        low = settle_hold([0, 0, 0, 0, 0, 0, 0, -16.0], 8)
        assert up[1] == pytest.approx(14.0)
        assert down[1] == pytest.approx(14.0)
        assert low[1] == pytest.approx(14.0)
        assert up[0] == pytest.approx(2.0)
        assert low[0] == pytest.approx(-2.0)

    def test_too_few_cycles_fails(self):
        with pytest.raises(MeasureError):
            settle_hold([1.0] * 7, 8)
        with pytest.raises(MeasureError):
            settle_hold([1.0] * 7 + [np.inf], 8)


class TestCycleCount:
    def test_fractional_cycles(self):
        edges = np.arange(100) * 200e-12
        assert cycles_between(edges, 100e-12, 1100e-12) == pytest.approx(5.0)
        assert cycles_between(edges, 150e-12, 400e-12) == pytest.approx(1.25)

    def test_locked_count_is_exact(self):
        edges = np.arange(2000) * 200e-12 + 37e-12
        ref = np.arange(0, 90) * 4e-9 + 1e-9
        assert count_error(edges, ref, 20) == 0

    def test_slow_oscillator_miscounts(self):
        # 1% slow: 158.4 cycles in eight reference periods, against 160
        edges = np.arange(2000) * 202e-12
        ref = np.arange(0, 90) * 4e-9 + 1e-9
        assert count_error(edges, ref, 20) == 2

    def test_ratio_matters(self):
        edges = np.arange(2000) * 200e-12
        ref = np.arange(0, 90) * 4e-9 + 1e-9
        assert count_error(edges, ref, 10) == 80

    def test_window_outside_edges_fails(self):
        edges = np.arange(10) * 200e-12
        with pytest.raises(MeasureError):
            cycles_between(edges, 0.0, 5e-9)
        with pytest.raises(MeasureError):
            count_error(edges, [1e-10, 2e-10], 20)


class TestAveragePower:
    def test_constant_supply(self):
        time = np.linspace(0, 10e-9, 101)
        power = average_power(time, np.full(101, 0.7), np.full(101, 2e-3), 2e-9, 8e-9)
        assert power == pytest.approx(1.4e-3)

    def test_pulsed_current_counts_its_share(self):
        time = np.linspace(0, 4e-9, 4001)
        current = np.where(time < 1e-9, 4e-3, 0.0)
        power = average_power(time, np.full(time.size, 0.5), current, 0.0, 4e-9)
        assert power == pytest.approx(0.5e-3, rel=2e-3)

    def test_window_outside_fails(self):
        time = np.linspace(0, 4e-9, 11)
        with pytest.raises(MeasureError):
            average_power(time, np.ones(11), np.ones(11), 1e-9, 5e-9)
        with pytest.raises(MeasureError):
            average_power(time, np.ones(11), np.ones(10), 1e-9, 2e-9)


class TestSettleDrift:
    def test_still_moving_loop(self):
        # 1 ps a cycle: the last two groups of eight differ by 8 ps
        errors = np.arange(30, dtype=float)
        assert settle_drift(errors, 8) == pytest.approx(8.0)

    def test_dither_about_a_settled_value_is_no_drift(self):
        errors = np.concatenate((np.full(10, 80.0), np.tile([3.0, -3.0], 8)))
        assert settle_drift(errors, 8) == pytest.approx(0.0)

    def test_either_direction(self):
        rising = np.concatenate((np.full(8, 0.0), np.full(8, 6.0)))
        falling = rising[::-1]
        assert settle_drift(rising, 8) == pytest.approx(6.0)
        assert settle_drift(falling, 8) == pytest.approx(6.0)

    def test_too_short_or_garbled_fails(self):
        with pytest.raises(MeasureError):
            settle_drift(np.zeros(15), 8)
        with pytest.raises(MeasureError):
            settle_drift(np.concatenate((np.zeros(15), [np.nan])), 8)


class TestNetCharge:
    def test_known_charge_into_both_capacitors(self):
        time = np.linspace(0, 8e-9, 801)
        ramp = np.clip((time - 3e-9) / 1e-9, 0, 1)
        zero = 0.35 + 1e-3 * ramp          # C1 gains 10 pF x 1 mV = 10 fC
        ctrl = 0.35 + 2e-3 * ramp          # C2 gains 0.5 pF x 2 mV = 1 fC
        charge = net_charge(time, zero, ctrl, 10e-12, 0.5e-12, [1e-9, 5e-9, 7e-9])
        assert charge == pytest.approx([11e-15, 0.0], abs=1e-18)

    def test_falling_voltage_is_negative_charge(self):
        time = np.linspace(0, 4e-9, 401)
        ctrl = 0.4 - 1e-3 * time / 4e-9
        charge = net_charge(time, ctrl, ctrl, 10e-12, 1e-12, [0.0, 4e-9])
        assert charge == pytest.approx([-11e-15], rel=1e-6)

    def test_truncated_waveform_or_bad_instants_fail(self):
        time = np.linspace(0, 4e-9, 401)
        flat = np.full(time.size, 0.35)
        with pytest.raises(MeasureError):
            net_charge(time, flat, flat, 10e-12, 1e-12, [1e-9, 6e-9])
        with pytest.raises(MeasureError):
            net_charge(time, flat[:-10], flat, 10e-12, 1e-12, [1e-9, 2e-9])
        with pytest.raises(MeasureError):
            net_charge(time, flat, flat, 10e-12, 1e-12, [2e-9, 1e-9])
        with pytest.raises(MeasureError):
            net_charge(time, flat, flat, 0.0, 1e-12, [1e-9, 2e-9])

    def test_sample_interpolates(self):
        assert sample([0.0, 1.0], [0.0, 2.0], [0.25]) == pytest.approx([0.5])
        with pytest.raises(MeasureError):
            sample([0.0, 1.0], [0.0, 2.0], [])


class TestSignCheck:
    def test_late_feedback_needs_negative_charge(self):
        errors = np.array([100e-12, 80e-12, 60e-12])
        assert sign_check(errors, np.array([-1e-15, -2e-15, -0.5e-15]), 0.0, 5e-12) == (0, 3)
        assert sign_check(errors, np.array([1e-15, 2e-15, 0.5e-15]), 0.0, 5e-12) == (3, 3)

    def test_early_feedback_needs_positive_charge(self):
        errors = np.array([-100e-12, -70e-12])
        assert sign_check(errors, np.array([1e-15, 1e-15]), 0.0, 5e-12) == (0, 2)
        assert sign_check(errors, np.array([-1e-15, 1e-15]), 0.0, 5e-12) == (1, 2)

    def test_judged_against_the_error_before_the_move(self):
        # settled at +20 ps: an error of +10 ps is early against it and needs positive charge
        errors = np.array([10e-12, 18e-12, 40e-12])
        wrong, judged = sign_check(errors, np.array([1e-15, -1e-15, -1e-15]), 20e-12, 5e-12)
        assert (wrong, judged) == (0, 2)
        wrong, judged = sign_check(errors, np.array([-1e-15, 1e-15, 1e-15]), 20e-12, 5e-12)
        assert (wrong, judged) == (2, 2)

    def test_zero_charge_on_a_judged_cycle_is_wrong(self):
        assert sign_check(np.array([50e-12]), np.array([0.0]), 0.0, 5e-12) == (1, 1)

    def test_garbled_input_fails(self):
        with pytest.raises(MeasureError):
            sign_check(np.array([1e-12, 2e-12]), np.array([1e-15]), 0.0, 5e-12)
        with pytest.raises(MeasureError):
            sign_check(np.array([np.nan]), np.array([1e-15]), 0.0, 5e-12)
        with pytest.raises(MeasureError):
            sign_check(np.array([]), np.array([]), 0.0, 5e-12)
