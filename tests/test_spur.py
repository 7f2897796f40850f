import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spe  # noqa: E402
import spur  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_spe import VDD, fake_simulate, synthetic_wave  # noqa: E402

KVCO = -3.0e9


def ripple_wave(cycles, amplitude_of):
    """vctrl at 0.33 V with a sine at the reference whose amplitude amplitude_of(k) changes by cycle."""
    wave = synthetic_wave(cycles, lambda k, c: 0.0)
    t = wave["time"]
    k = np.floor((t - spe.FIRST_EDGE + spe.PERIOD / 2) / spe.PERIOD).astype(int)
    amplitude = np.array([amplitude_of(n) for n in range(-1, len(cycles) + 1)])[np.clip(k + 1, 0, len(cycles) + 1)]
    wave["v(vctrl)"] = 0.33 + amplitude * np.sin(2 * np.pi * (t - spe.FIRST_EDGE) / spe.PERIOD)
    return wave


def spurs_of(cycles):
    return lambda wave, held: spur.window_spurs(wave, cycles[:held], VDD, KVCO)


def test_steady_plan_holds_its_offset_in_windows_a_cycle_apart():
    cycles = spur.steady_plan(0.33, "servo", 4e-12)
    # held from the first cycle, lead and settling cycles too
    assert {c.offset for c in cycles} == {4e-12}
    assert spe.plan(0.33, "servo", 3, 4, offsets=(4e-12,))[0].offset == 0.0
    count = spe.base_count(cycles)
    assert count == spe.START_CYCLES + spur.STEADY_SETTLE + 3
    groups = spe.windows(cycles[:count], spur.WINDOW_CYCLES)
    assert groups == [[count - 3, count - 2], [count - 2, count - 1]]
    assert len(spe.windows(cycles, spur.WINDOW_CYCLES)) == spe.WINDOWS + spe.EXTEND_CYCLES
    assert sum(not c.measured for c in spur.steady_plan(0.33, "debug", 0.0, 200)) == spe.START_CYCLES + 200


def test_window_ripples_known_amplitude():
    cycles = spur.steady_plan(0.33, "servo", 0.0)
    count = spe.base_count(cycles)
    wave = ripple_wave(cycles, lambda k: 20e-6 if k < count else 80e-6)
    got = spur.window_ripples(wave, cycles, VDD)
    assert got[0] == pytest.approx(20e-6, rel=1e-2) and got[1] == pytest.approx(20e-6, rel=1e-2)
    assert got[-1] == pytest.approx(80e-6, rel=1e-2)
    index = abs(KVCO) * 20e-6 * spe.PERIOD
    assert spur.window_spurs(wave, cycles, VDD, KVCO)[0] == pytest.approx(20 * np.log10(index / 2), abs=0.05)


def test_settled_spur_stops_at_its_checkpoint():
    cycles = spur.steady_plan(0.33, "servo", 0.0)
    count = spe.base_count(cycles)
    calls = []
    wave = ripple_wave(cycles, lambda k: 50e-6)
    _, held, result = spe.windowed_run(fake_simulate(wave, count, len(cycles), calls), spurs_of(cycles), count,
                                       spur.CHANGE_FLOOR_DB)
    assert calls == [False] and held == count and result.settled and not result.extended
    assert result.figure == pytest.approx(20 * np.log10(abs(KVCO) * 50e-6 * spe.PERIOD / 2), abs=0.05)


@pytest.mark.parametrize("growth", [1.1, 1 / 1.1])
def test_moving_spur_is_extended_and_then_fails(growth):
    cycles = spur.steady_plan(0.33, "servo", 0.0)
    count = spe.base_count(cycles)
    wave = ripple_wave(cycles, lambda k: 50e-6 * growth ** max(k, 0))
    _, held, result = spe.windowed_run(fake_simulate(wave, count, len(cycles)), spurs_of(cycles), count,
                                       spur.CHANGE_FLOOR_DB)
    assert held == len(cycles) and result.extended and not result.settled
    assert result.change == pytest.approx(20 * np.log10(growth), abs=0.05)
    assert spe.unsettled_runs([("seed 2", result)], "dB", 1.0) == [f"seed 2 ({result.change:+.3g} dB)"]


def test_spur_settling_in_its_extension_takes_the_extended_figure():
    cycles = spur.steady_plan(0.33, "servo", 0.0)
    count = spe.base_count(cycles)
    wave = ripple_wave(cycles, lambda k: 20e-6 if k < count - 1 else 40e-6)
    _, held, result = spe.windowed_run(fake_simulate(wave, count, len(cycles)), spurs_of(cycles), count,
                                       spur.CHANGE_FLOOR_DB)
    assert result.extended and result.settled
    assert result.figure == pytest.approx(20 * np.log10(abs(KVCO) * 40e-6 * spe.PERIOD / 2), abs=0.05)


def test_garbled_spur_fails():
    cycles = spur.steady_plan(0.33, "servo", 0.0)
    wave = ripple_wave(cycles, lambda k: 50e-6)
    flat = {name: values.copy() for name, values in wave.items()}
    flat["v(vctrl)"][:] = 0.33
    with pytest.raises(MeasureError):
        spur.window_spurs(flat, cycles, VDD, KVCO)
    wave["v(ref)"][:] = 0.0
    with pytest.raises(MeasureError):
        spur.window_spurs(wave, cycles, VDD, KVCO)
