import threading
from pathlib import Path

import numpy as np
import pytest

import div
from measure import MeasureError
from snalp_sim import Cancelled, SimulationError

PERIOD = 100e-12
CONTEXT = {"vdd": 0.7, "header": "* header\n", "cells": "* cells\n", "dir": Path("/nonexistent")}


def divider_edges(changes, stop, planted=None):
    """Ring and fb edges of a divider that takes the N in force at each fb edge.

    planted = (N, frame, count) makes that N's frame (0 = the first after the straddling one) count wrong."""
    osc = np.arange(0.3, stop / PERIOD + 40) * PERIOD
    fb = []
    k = 5
    seen = {}
    while osc[k] < stop:
        fb.append(osc[k] + 7e-12)
        position = np.searchsorted(changes, osc[k], side="right") - 1
        n = div.N_VALUES[position]
        frame = seen.get(n, 0)
        seen[n] = frame + 1
        k += planted[2] if planted and planted[:2] == (n, frame) else n
    return osc, np.array(fb)


class TestFrames:
    def test_every_n_counts_right(self):
        changes, stop = div.frame_plan(PERIOD)
        osc, fb = divider_edges(changes, stop)
        counts = div.frame_counts(osc, fb, changes, stop)
        assert list(counts) == div.N_VALUES
        for n, values in counts.items():
            assert values.size >= div.COUNTED_FRAMES
            assert set(values) == {n}

    @pytest.mark.parametrize("planted", [(20, 0, 21), (16, 1, 15), (24, 0, 25)])
    def test_planted_miscount_is_found(self, planted):
        n, _, wrong = planted
        changes, stop = div.frame_plan(PERIOD)
        osc, fb = divider_edges(changes, stop, planted=planted)
        counts = div.frame_counts(osc, fb, changes, stop)
        assert wrong in counts[n]
        errors = {n: div.div_measure.count_error(values, n) for n, values in counts.items()}
        assert errors[n] == 1
        assert max(errors.values()) == 1

    def test_plan_scales_with_the_period(self):
        fast, fast_stop = div.frame_plan(PERIOD)
        slow, slow_stop = div.frame_plan(4 * PERIOD)
        assert len(fast) == len(div.N_VALUES)
        start = div.START_NS * 1e-9
        assert slow_stop - start == pytest.approx(4 * (fast_stop - start))
        frames = div.FRAMES_PER_N * sum(div.N_VALUES) + div.FIRST_EXTRA_FRAMES * div.N_VALUES[0]
        assert fast_stop - start == pytest.approx(frames * PERIOD)

    def test_rejects_missing_or_garbled_input(self):
        changes, stop = div.frame_plan(PERIOD)
        osc, fb = divider_edges(changes, stop)
        with pytest.raises(MeasureError):
            div.frame_counts(osc, fb, changes[:-1], stop)
        with pytest.raises(MeasureError):
            div.frame_counts(osc, fb[fb < changes[4]], changes, stop)
        with pytest.raises(MeasureError):
            div.frame_plan(0.0)
        with pytest.raises(MeasureError):
            div.frame_plan(float("nan"))


class TestRingPeriod:
    def test_median_spacing_after_start_up(self):
        edges = np.concatenate(([0.1e-9, 0.5e-9], 1e-9 + np.arange(12) * 350e-12))
        assert div.ring_period(edges, 0.9e-9) == pytest.approx(350e-12)

    def test_too_few_or_garbled_edges(self):
        with pytest.raises(MeasureError):
            div.ring_period(np.arange(div.RING_EDGES - 1) * 1e-10 + 1e-9, 0.5e-9)
        with pytest.raises(MeasureError):
            div.ring_period(np.array([1e-9, np.nan] + [2e-9 + k * 1e-10 for k in range(12)]), 0.5e-9)
        with pytest.raises(MeasureError):
            div.ring_period(np.arange(12)[::-1] * 1e-10 + 1e-9, 0.5e-9)


class TestWorst:
    def test_picks_the_larger_in_both_orders(self):
        assert div.worst({"fast": 0, "slow": 3}) == 3
        assert div.worst({"fast": 3, "slow": 0}) == 3
        assert div.worst({"slow": 1, "fast": 2}) == 2
        assert div.worst({"fast": np.int64(0), "slow": 0}) == 0
        assert div.worst({"fast": 2}, ["fast"]) == 2

    @pytest.mark.parametrize("errors", [
        {"fast": 0},
        {"slow": 0},
        {},
        {"fast": 0, "slow": 0, "mid": 0},
        {"fast": 0, "slow": None},
        {"fast": -1, "slow": 0},
        {"fast": 0, "slow": float("nan")},
        {"fast": 0, "slow": 1.5},
        {"fast": "2", "slow": 0},
        {"fast": True, "slow": 0},
    ])
    def test_rejects_missing_or_garbled_input(self, errors):
        with pytest.raises(MeasureError):
            div.worst(errors)


class TestSideBySide:
    def test_results_come_back_in_end_order(self):
        def task(end, cancel):
            if end is div.FAST:
                threading.Event().wait(0.05)
            return end.name

        assert div.side_by_side(task, div.ENDS) == ["fast", "slow"]

    def test_a_failure_cancels_the_other_end_and_is_raised(self):
        cancelled = []

        def task(end, cancel):
            if end is div.SLOW:
                raise SimulationError("slow: timestep too small")
            if not cancel.wait(5.0):
                return "finished"
            cancelled.append(end.name)
            raise Cancelled("fast: cancelled")

        with pytest.raises(SimulationError, match="timestep too small") as caught:
            div.side_by_side(task, div.ENDS)
        assert not isinstance(caught.value, Cancelled)
        assert cancelled == ["fast"]


class TestDeck:
    def test_ends_set_band_and_vctrl_rail(self):
        fast = div.deck(CONTEXT, div.FAST, [0.0], 3e-9, "ring.txt")
        slow = div.deck(CONTEXT, div.SLOW, [0.0], 3e-9, "ring.txt")
        assert "rvctrl vctrl 0 1000" in fast
        assert all(f"rband{k} hi band{k}" in fast for k in range(3))
        assert "rvctrl vctrl hi 1000" in slow
        assert all(f"rband{k} lo band{k}" in slow for k in range(3))
        assert "vhi hi 0 pwl(0 0 100p 0.7)" in slow
        for text in (fast, slow):
            assert "xpfd ref fb" in text and "cload clk_out 0 20f" in text
