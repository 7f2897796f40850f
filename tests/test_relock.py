import numpy as np
import pytest

import lock
import relock
from measure import MeasureError
from snalp_sim import SimulationError

VDD = 0.7
PERIOD = 4e-9
TWRITE = 3.5e-9
N = 21


def relocking(settled=-20e-12, cycles=100):
    """Errors falling from 1000 to 300 ps up to cycle 30, a run of three within the window broken at
    cycle 33, then settled at settled with +-3 ps of alternating ripple, so the relock starts at cycle 34."""
    errors = np.full(cycles, 300e-12)
    errors[:30] = np.linspace(1000e-12, 300e-12, 30)
    errors[30:33] = settled + 25e-12
    errors[33] = settled + 35e-12
    errors[34:] = settled + 3e-12 * (-1) ** np.arange(cycles - 34)
    return errors


def test_phase_error_is_fb_minus_ref_wrapped():
    ref = np.arange(6) * PERIOD
    assert relock.phase_errors(ref, ref + 30e-12, PERIOD) == pytest.approx(np.full(6, 30e-12), abs=1e-15)
    assert relock.phase_errors(ref, ref - 50e-12, PERIOD)[1:] == pytest.approx(np.full(5, -50e-12), abs=1e-15)
    # a fb edge 0.6 periods after its reference reads 0.4 periods early
    late = np.concatenate(([0.0], ref + 0.6 * PERIOD))
    assert relock.phase_errors(ref, late, PERIOD)[1:] == pytest.approx(np.full(5, -0.4 * PERIOD))


def test_phase_error_reads_the_later_of_two_fb_edges():
    ref = np.arange(4) * PERIOD
    fb = np.array([0.0, PERIOD + 100e-12, PERIOD + 400e-12, 2 * PERIOD + 900e-12, 3 * PERIOD + 1.5e-9])
    assert relock.phase_errors(ref, fb, PERIOD) * 1e12 == pytest.approx([0.0, 400.0, 900.0, 1500.0])


def test_phase_error_needs_an_fb_edge():
    with pytest.raises(MeasureError):
        relock.phase_errors(np.arange(4) * PERIOD, np.array([20e-9]), PERIOD)


def test_count_errors_find_a_slip():
    ring = N * np.arange(30, dtype=float)
    assert not np.any(relock.count_errors(ring, N))
    ring[20:] += 1.0
    counts = relock.count_errors(ring, N)
    assert np.all(counts[20:28] == 1) and counts[19] == 0 and counts[28] == 0


def test_relock_time_has_the_known_answer():
    errors = relocking()
    result = relock.relock_time(errors, np.zeros(errors.size, dtype=int), PERIOD)
    assert result["settled"]
    assert result["start"] == 34
    assert result["relock_s"] == pytest.approx(35 * PERIOD)
    assert result["settled_err"] == pytest.approx(-20e-12, abs=1e-15)


def test_relock_is_timed_about_the_settled_error():
    # cycles 20 to 39 lie within 30 ps of zero, and 35 ps from the settled -20 ps
    errors = np.linspace(1000e-12, 300e-12, 100)
    errors[20:40] = 15e-12
    errors[40:] = -20e-12 + 3e-12 * (-1) ** np.arange(60)
    result = relock.relock_time(errors, np.zeros(100, dtype=int), PERIOD)
    assert result["start"] == 40 and result["relock_s"] == pytest.approx(41 * PERIOD)


def test_drifting_run_never_settles():
    errors = -20e-12 + 0.2e-12 * np.arange(120)
    result = relock.relock_time(errors, np.zeros(120, dtype=int), PERIOD)
    assert not result["settled"] and "relock_s" not in result and "settle_cycle" not in result


def test_slipping_ring_never_settles():
    errors = relocking()
    # one ring cycle gained every ten reference cycles
    counts = relock.count_errors(N * np.arange(errors.size) + np.arange(errors.size) // 10, N)
    assert not relock.relock_time(errors, counts, PERIOD)["settled"]


def test_run_too_short_for_the_settle_check():
    result = relock.relock_time(relocking()[:60], np.zeros(60, dtype=int), PERIOD)
    assert result["settle_cycle"] == 49 and not result["settled"]


def pulses(t, edges, width, rise=20e-12):
    value = np.zeros(t.size)
    for edge in edges:
        value = np.maximum(value, VDD * (np.clip((t - edge) / rise + 0.5, 0, 1)
                                         - np.clip((t - edge - width) / rise + 0.5, 0, 1)))
    return value


def write_run(folder, errors, cut=None):
    cycles = len(errors)
    t = np.arange(0, TWRITE + (cycles + 0.5) * PERIOD, 5e-12)
    ref = pulses(t, TWRITE + PERIOD * np.arange(cycles), PERIOD / 2)
    fb = pulses(t, TWRITE + PERIOD * np.arange(cycles) + errors, 9 / 21 * PERIOD)
    ring = N * (t - TWRITE) / PERIOD
    vctrl = 0.38 - 0.01 * np.exp(-t / 50e-9)
    zero = np.zeros(t.size)
    data = np.column_stack((t, ref, fb, ring, vctrl, vctrl, zero, zero, zero))[:cut]
    np.savetxt(folder / "lock.txt", data, header=" ".join(lock.COLUMNS), comments="")


def test_run_figures_from_a_waveform(tmp_path):
    errors = relocking(cycles=80)
    write_run(tmp_path, errors)
    result = relock.run_figures(tmp_path, VDD, TWRITE, N)
    assert result["errors"] == pytest.approx(errors[:result["errors"].size], abs=0.2e-12)
    assert result["settled"] and result["relock_s"] == pytest.approx(35 * PERIOD)
    assert result["fb_gained"] == 0 and not np.any(result["counts"])
    assert result["ring_ghz"][0] == pytest.approx(5.25, rel=1e-6)


def test_report_prints_no_relock_for_an_unsettled_run(tmp_path, capsys):
    errors = -20e-12 + 0.2e-12 * np.arange(60)
    write_run(tmp_path, errors)
    result = relock.run_figures(tmp_path, VDD, TWRITE, N)
    result.update(twrite=TWRITE, tstop=TWRITE + 60.5 * PERIOD, step=5e-12, start_ghz=5.25, log="")
    relock.report("fast_start", 24, N, result, (0.175, 0.525))
    out = capsys.readouterr().out
    assert "relock" not in "".join(line.split("=")[0] for line in out.splitlines() if not line.startswith("*"))
    assert "no relock in" in out


def test_report_withholds_a_run_outside_the_fit(tmp_path, capsys):
    write_run(tmp_path, relocking(cycles=80))
    result = relock.run_figures(tmp_path, VDD, TWRITE, N)
    result.update(twrite=TWRITE, tstop=TWRITE + 80.5 * PERIOD, step=5e-12, start_ghz=5.25, log="")
    relock.report("fast_start", 24, N, result, (0.375, 0.525))
    assert "relock_fast_start_ns" not in capsys.readouterr().out


def test_garbled_or_missing_waveforms_fail(tmp_path):
    with pytest.raises(SimulationError):
        relock.run_figures(tmp_path, VDD, TWRITE, N)
    (tmp_path / "lock.txt").write_text(" ".join(lock.COLUMNS) + "\n0 0.1 0.2\nnot numbers at all\n")
    with pytest.raises(ValueError):
        relock.run_figures(tmp_path, VDD, TWRITE, N)
    write_run(tmp_path, relocking(cycles=80), cut=100)
    with pytest.raises(MeasureError):
        relock.run_figures(tmp_path, VDD, TWRITE, N)


def test_divider_keeps_the_measured_high_time():
    expression = lock.divider_expression(21, relock.HIGH_CYCLES[21])
    phase = np.linspace(0.5, 3 * 21, 200001)
    value = eval(expression.replace("v(vdd)", "0.7").replace("v(vco)", "phase"),
                 {"tanh": np.tanh, "cos": np.cos, "sin": np.sin, "pi": np.pi, "phase": phase})
    high = value > 0.35
    rising = phase[1:][~high[:-1] & high[1:]]
    falling = phase[1:][high[:-1] & ~high[1:]]
    assert rising == pytest.approx([21, 42, 63][:rising.size], abs=1e-3)
    assert falling - np.floor(falling / 21) * 21 == pytest.approx(np.full(falling.size, 9.0), abs=1e-3)
    assert lock.divider_expression(20) == "v(vdd)/2*(1+tanh(60*sin(2*pi*v(vco)/20)))"
