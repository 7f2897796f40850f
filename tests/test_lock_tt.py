import numpy as np
import pytest

import lock_tt
from measure import MeasureError
from snalp_sim import SimulationError

VDD = 0.7


def clock(t, period, first_edge, rise=10e-12):
    """0 to VDD square wave whose rising edges cross VDD/2 at first_edge + k period."""
    phase = np.mod(t - first_edge + rise / 2, period)
    high = period / 2
    up = np.clip(phase / rise, 0, 1)
    down = np.clip(1 - (phase - high) / rise, 0, 1)
    return VDD * np.where(phase < high, up, down)


def write_run(folder, fb_lag=50e-12, osc_hz=5e9, current=-1e-3, names=None, fb_dead=False, fb_walk=0.0):
    t = np.arange(0, 120e-9, 2e-12)
    ref = clock(t, 4e-9, 2e-9)
    # fb_walk: the feedback edge moves this much later every reference cycle
    period = 4e-9 + fb_walk
    fb = np.zeros(t.size) if fb_dead else clock(t, period, 2e-9 + fb_lag)
    osc = clock(t, 1 / osc_hz, 2e-9 - 3e-12)
    vctrl = np.full(t.size, 0.355)
    supply = np.full(t.size, current)
    names = names or ["time", "v(ref_clk)", "v(fb)", "v(xpll.vco)", "v(xpll.vctrl)", "i(vsup)"]
    data = np.column_stack((t, ref, fb, osc, vctrl, supply))
    np.savetxt(folder / "lock.txt", data, header=" ".join(names), comments="")


def test_known_lock(tmp_path):
    write_run(tmp_path)
    result = lock_tt.figures(tmp_path, VDD)
    assert result["start_err_ps"] == pytest.approx(50, abs=0.2)
    assert result["settled_err_ps"] == pytest.approx(50, abs=0.2)
    assert result["phase_hold_ps"] == pytest.approx(0, abs=0.2)
    assert result["drift_ps"] == pytest.approx(0, abs=0.2)
    assert result["count_err"] == 0
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["preset_freq_err_pct"] == pytest.approx(0, abs=0.05)
    assert (tmp_path / "lock_tt.csv").exists()


def test_early_feedback_reads_as_the_same_start_error(tmp_path):
    write_run(tmp_path, fb_lag=-120e-12)
    result = lock_tt.figures(tmp_path, VDD)
    assert result["start_err_ps"] == pytest.approx(120, abs=0.2)
    assert result["settled_err_ps"] == pytest.approx(-120, abs=0.2)


def test_off_frequency_oscillator_miscounts(tmp_path):
    # 1% fast: 161.6 cycles in eight reference periods against 160
    write_run(tmp_path, osc_hz=5.05e9)
    result = lock_tt.figures(tmp_path, VDD)
    assert result["count_err"] == 2
    assert result["preset_freq_err_pct"] == pytest.approx(1.0, abs=0.05)


def test_drifting_loop_reads_its_drift(tmp_path):
    # 1 ps a cycle: the last two groups of eight differ by 8 ps, while the hold is only 3.5 ps
    write_run(tmp_path, fb_lag=0.0, fb_walk=1e-12)
    result = lock_tt.figures(tmp_path, VDD)
    assert result["drift_ps"] == pytest.approx(8, abs=0.2)
    assert result["phase_hold_ps"] == pytest.approx(3.5, abs=0.2)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        lock_tt.figures(tmp_path, VDD)
    write_run(tmp_path, names=["time", "v(ref_clk)", "v(fb)", "v(vco)", "v(xpll.vctrl)", "i(vsup)"])
    with pytest.raises(SimulationError):
        lock_tt.figures(tmp_path, VDD)
    write_run(tmp_path, fb_dead=True)
    with pytest.raises(MeasureError):
        lock_tt.figures(tmp_path, VDD)
