import re

import numpy as np
import pytest

import osc
import snalp_sim
from measure import MeasureError


def supply_wave(deck_text):
    """Time and level of the deck's supply PWL."""
    match = re.search(r"^vdd vdd 0 pwl\(([^)]*)\)", deck_text, re.M)
    values = np.array(match.group(1).split(), dtype=float)
    return values[0::2], values[1::2]


def fake_ring(monkeypatch, slope_hz_per_v, vdd=0.7, f0=5e9, file_missing=False):
    """Replace ngspice by a ring whose frequency follows the deck's supply at the given slope."""
    seen = {}

    def run(make_deck, folder, name, max_step=osc.MAX_STEP):
        seen["deck"] = make_deck(max_step)
        seen["name"] = name

    def read(path, names):
        if file_missing:
            raise snalp_sim.SimulationError(f"missing waveform file {path}")
        instants, levels = supply_wave(seen["deck"])
        time = np.arange(0.0, instants[-1], 0.25e-12)
        supply = np.interp(time, instants, levels)
        phase = np.cumsum(f0 + slope_hz_per_v * (supply - vdd)) * 0.25e-12
        return {"time": time, "v(out)": np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)}

    monkeypatch.setattr(osc, "run_with_retry", run)
    monkeypatch.setattr(osc.snalp_sim, "read_wrdata", read)
    return seen


@pytest.mark.parametrize("slope", [19e9, -8e9])
def test_pushing_of_a_known_ring(monkeypatch, tmp_path, slope):
    seen = fake_ring(monkeypatch, slope)
    ctx = {"header": "* corner\n", "cells": "* cells\n", "vdd": 0.7, "dir": tmp_path}
    kvdd, nominal = osc.measure_pushing(ctx, 4, 0.3324, 5e9)
    assert kvdd == pytest.approx(slope, rel=0.02)
    assert nominal == pytest.approx(5e9, rel=1e-3)
    # vctrl held, and one supply that steps both ways around VDD
    assert "vc vctrl 0 pwl(0 0 100p 0.3324)" in seen["deck"]
    assert len(re.findall(r"^vdd ", seen["deck"], re.M)) == 1
    _, levels = supply_wave(seen["deck"])
    assert levels.max() == pytest.approx(0.705) and levels.min() == pytest.approx(0.0)
    assert np.min(levels[2:]) == pytest.approx(0.695)
    assert f"wrdata {seen['name']}.txt" in seen["deck"]


def test_pushing_without_a_wave_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 19e9, file_missing=True)
    ctx = {"header": "", "cells": "", "vdd": 0.7, "dir": tmp_path}
    with pytest.raises(snalp_sim.SimulationError):
        osc.measure_pushing(ctx, 4, 0.33, 5e9)


def test_pushing_of_a_stopped_ring_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 19e9, f0=1e8)
    ctx = {"header": "", "cells": "", "vdd": 0.7, "dir": tmp_path}
    with pytest.raises(MeasureError):
        osc.measure_pushing(ctx, 4, 0.33, 5e9)
