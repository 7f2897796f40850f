from pathlib import Path

import pytest

import div
import out
from measure import MeasureError

CONTEXT = {"vdd": 0.7, "header": "* header\n", "cells": "* cells\n", "dir": Path("/nonexistent")}


def test_count_run_follows_the_period():
    assert out.count_stop_ns(100e-12) == pytest.approx(out.COUNT_START_NS + out.COUNT_CYCLES * 0.1)
    assert out.count_stop_ns(400e-12) - out.COUNT_START_NS == pytest.approx(4 * out.COUNT_CYCLES * 0.1)
    # enough /2 cycles to count after the first straddling one
    assert out.COUNT_CYCLES // 2 - 1 >= out.MIN_COUNTED
    for period in (0.0, -1e-12, float("nan")):
        with pytest.raises(MeasureError):
            out.count_stop_ns(period)


def test_vctrl_tie_or_source():
    assert out.vctrl_drive("hi") == "rvctrl hi vctrl 1000"
    lines = out.vctrl_drive([(0, 0), (0.1, 0.35)]).splitlines()
    assert lines == ["vvctrl vctrlsrc 0 pwl(0.0000n 0 0.1000n 0.35)", "rvctrl vctrlsrc vctrl 1000"]


def test_slow_deck_ties_vctrl_to_the_ramped_rail():
    text = out.deck(CONTEXT, "slow", div.SLOW.band, div.SLOW.rail, [], 30.0, "count_slow.txt", ["v(osc)"])
    assert "rvctrl hi vctrl 1000" in text
    assert "vvctrl" not in text
    assert all(f"rband{k} lo band{k}" in text for k in range(3))
    assert ".tran 1.000e-12 30n 0 2.000e-12" in text
