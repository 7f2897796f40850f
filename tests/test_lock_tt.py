import numpy as np
import pytest

import lock
import lock_tt
from measure import MeasureError
from snalp_sim import SimulationError

VDD = 0.7
PERIOD = 4e-9
TREF = 20e-9


def clock(t, period, first_edge, rise=10e-12):
    """0 to VDD square wave whose rising edges cross VDD/2 at first_edge + k period."""
    phase = np.mod(t - first_edge + rise / 2, period)
    high = period / 2
    up = np.clip(phase / rise, 0, 1)
    down = np.clip(1 - (phase - high) / rise, 0, 1)
    return VDD * np.where(phase < high, up, down)


def write_run(folder, fb_lag=5e-12, osc_hz=5e9, current=-1e-3, late_current=None, names=None, fb_dead=False):
    """Ten reference cycles from TREF in lock.sp's columns."""
    t = np.arange(0, TREF + 10.5 * PERIOD, 2e-12)
    ref = clock(t, PERIOD, TREF)
    fb = np.zeros(t.size) if fb_dead else clock(t, PERIOD, TREF + fb_lag)
    osc = clock(t, 1 / osc_hz, TREF - 3e-12)
    vctrl = np.full(t.size, 0.355)
    supply = np.full(t.size, current)
    if late_current is not None:
        # a different draw over the last eight cycles only
        supply[t >= TREF + 1.5 * PERIOD] = late_current
    zeros = np.zeros(t.size)
    data = np.column_stack((t, ref, fb, osc, vctrl, vctrl, zeros, zeros, supply))
    names = names or lock.COLUMNS
    np.savetxt(folder / "lock.txt", data, header=" ".join(names), comments="")


def test_known_lock(tmp_path):
    write_run(tmp_path)
    result = lock_tt.hold_figures(tmp_path, VDD, TREF)
    assert result["count_err"] == 0
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["lock_err_max_ps"] == pytest.approx(5, abs=0.2)
    assert (tmp_path / "hold.csv").exists()


def test_power_is_taken_over_the_last_eight_cycles(tmp_path):
    write_run(tmp_path, current=-1e-3, late_current=-2e-3)
    assert lock_tt.hold_figures(tmp_path, VDD, TREF)["power_mw"] == pytest.approx(1.4, rel=2e-3)


def test_off_frequency_oscillator_miscounts(tmp_path):
    # 1% fast: 161.6 cycles in eight reference periods against 160
    write_run(tmp_path, osc_hz=5.05e9)
    assert lock_tt.hold_figures(tmp_path, VDD, TREF)["count_err"] == 2


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        lock_tt.hold_figures(tmp_path, VDD, TREF)
    write_run(tmp_path, names=lock.COLUMNS[:3] + ["v(vco)"] + lock.COLUMNS[4:])
    with pytest.raises(SimulationError):
        lock_tt.hold_figures(tmp_path, VDD, TREF)
    write_run(tmp_path, fb_dead=True)
    with pytest.raises(MeasureError):
        lock_tt.hold_figures(tmp_path, VDD, TREF)
