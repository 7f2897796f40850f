import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector  # noqa: E402
import snalp_sim  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 4e-9
VDD = 0.7
STEP = 1e-12
EDGE = 10e-12


def pulses(starts, width, stop):
    """A waveform that is high for width from each start, with short linear edges."""
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    for start in starts:
        value = np.maximum(value, np.interp(time, [start, start + EDGE, start + width, start + width + EDGE],
                                            [0.0, VDD, VDD, 0.0], left=0.0, right=0.0))
    return time, value


def spans(starts, width, stop):
    time, value = pulses(starts, width, stop)
    return detector.high_intervals(time, value, VDD / 2)


# Divider duty

def test_divider_duty_from_the_count():
    assert detector.divider_duty(20) == pytest.approx(8 / 20)
    assert detector.divider_duty(23) == pytest.approx(10 / 23)
    assert detector.divider_duty(24) == pytest.approx(12 / 24)
    assert detector.divider_duty(18) == pytest.approx(10 / 18)
    with pytest.raises(ValueError):
        detector.divider_duty(25)


def test_whole_slips():
    assert [detector.whole_slips(offset) for offset in (0.05, -0.12, 0.25, -0.30)] == [20, 17, 4, 10]


# Net drive

def test_net_drive_known_answer():
    starts = [k * PERIOD + 1e-9 for k in range(6)]
    up = spans(starts, 1.0e-9, 7 * PERIOD)
    dn = spans(starts, 0.25e-9, 7 * PERIOD)
    drive, up_duty, dn_duty = detector.net_drive(up, dn, 0.0, 6 * PERIOD, PERIOD)
    assert drive == pytest.approx(0.75e-9, abs=5e-12)
    assert up_duty == pytest.approx(0.25, abs=2e-3)
    assert dn_duty == pytest.approx(0.0625, abs=2e-3)

    # up and dn swapped
    assert detector.net_drive(dn, up, 0.0, 6 * PERIOD, PERIOD)[0] == pytest.approx(-0.75e-9, abs=5e-12)

    # rising and falling edges swapped: the low stretches are taken for the pulses
    time, value = pulses(starts, 1.0e-9, 7 * PERIOD)
    inverted = detector.high_intervals(time, VDD - value, VDD / 2)
    assert detector.net_drive(inverted, dn, 0.0, 6 * PERIOD, PERIOD)[1] == pytest.approx(0.75, abs=2e-3)


def test_open_pulse_counts_to_the_window():
    up = detector.intervals_from_edges([1e-9], [], False, 0.0, 10e-9)
    assert detector.high_time(up, 0.0, 5e-9) == pytest.approx(4e-9)


# Held states

def test_lost_states():
    ref_rises = [1e-9, 5e-9, 9e-9]
    up = np.array([[1.03e-9, 1.5e-9], [5.03e-9, 6.0e-9], [7.0e-9, 7.5e-9]])
    dn = np.array([[1.4e-9, 1.5e-9]])
    # the second pulse fell with dn low, the third rose with no reference edge
    assert detector.lost_states(up, dn, ref_rises, 0.0, 10e-9, 12e-9) == 2
    assert detector.lost_states(up[:1], dn, ref_rises, 0.0, 10e-9, 12e-9) == 0


def test_set_delay_and_reset_width():
    ref_rises = np.array([1e-9, 5e-9])
    up = np.array([[1.03e-9, 1.09e-9], [5.03e-9, 5.09e-9]])
    dn = np.array([[1.04e-9, 1.09e-9], [5.04e-9, 5.09e-9]])
    assert detector.set_delays(ref_rises, up) == pytest.approx([30e-12, 30e-12])
    assert detector.reset_width(up, dn, 0.0, 10e-9) == pytest.approx(55e-12)


# Against the model

def test_worst_case_in_both_orders():
    for errors in ({"-5%": 3.0, "+30%": 12.5, "+5%": 0.2}, {"+5%": 0.2, "+30%": 12.5, "-5%": 3.0}):
        assert detector.worst_case(errors) == ("+30%", 12.5)
    with pytest.raises(MeasureError):
        detector.worst_case({"+5%": float("nan")})


def test_drive_error_and_sign():
    slow = detector.Case("slow", PERIOD / 0.95, 0.4, 20, True)
    fast = detector.Case("fast", PERIOD / 1.05, 0.4, 20, True)
    assert detector.drive_error_pct(1.8e-9, 2.0e-9) == pytest.approx(10.0)
    assert not detector.drive_short(slow, 1.8e-9, 2.0e-9)
    assert detector.drive_short(slow, 0.9e-9, 2.0e-9)
    assert detector.drive_short(fast, 1.8e-9, -2.0e-9)
    assert not detector.drive_short(fast, -1.9e-9, -2.0e-9)
    with pytest.raises(MeasureError):
        detector.drive_short(slow, 1.0e-9, -2.0e-9)


def test_model_log():
    text = "up 0.0000 0\ndn 0.0000 0\nup 1000.0000 1\ndn 1200.0000 1\nup 1264.4000 0\ndn 1264.4000 0\nedges = 4\n"
    up, dn = detector.parse_model_log(text, 0.0, 5e-9)
    assert up == pytest.approx(np.array([[1.0e-9, 1.2644e-9]]))
    assert dn == pytest.approx(np.array([[1.2e-9, 1.2644e-9]]))
    with pytest.raises(snalp_sim.SimulationError):
        detector.parse_model_log(text.replace("edges = 4\n", ""), 0.0, 5e-9)
    with pytest.raises(snalp_sim.SimulationError):
        detector.parse_model_log("FATAL: edges.txt line 2: garbled\n" + text, 0.0, 5e-9)


# Waveform files

def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(snalp_sim.SimulationError):
        detector.read_wave(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref) v(fb) v(up) v(dn)\n0 0 0 0 0\n1e-12 0.1 nope 0 0\n")
    with pytest.raises(snalp_sim.SimulationError):
        detector.read_wave(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(ref) v(fb) v(up)\n0 0 0 0\n1e-12 0 0 0\n")
    with pytest.raises(snalp_sim.SimulationError):
        detector.read_wave(short)


def test_ring_ends_and_detector_times_from_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(detector, "PARAMS", tmp_path)
    bands = {str(k): [[0.0, 4.0 + k], [0.7, 2.0 + k]] for k in range(8)}
    fit = {"bands": bands, "pfd": {"reset_ps": 60.0, "blind_ps": 130.0}}
    (tmp_path / "tt.json").write_text(json.dumps(fit))
    read = detector.committed_fit("tt")
    assert (read["slow_hz"], read["fast_hz"]) == pytest.approx((2.0e9, 11.0e9))
    assert (read["reset"], read["blind"]) == pytest.approx((60e-12, 130e-12))
    table = detector.cases(read["slow_hz"], read["fast_hz"])
    fastest = [case for case in table if case.name == "fastest N=16"][0]
    assert fastest.fb_period == pytest.approx(16 / 11.0e9)
    assert fastest.offset > 0

    # fastest below slowest, blind under the reset width, no blind time, a garbled file
    for broken in ({**fit, "bands": {**bands, "7": [[0.0, 1.0], [0.7, 0.5]]}},
                   {**fit, "pfd": {"reset_ps": 130.0, "blind_ps": 60.0}},
                   {**fit, "pfd": {"reset_ps": 60.0}}):
        (tmp_path / "tt.json").write_text(json.dumps(broken))
        with pytest.raises(snalp_sim.SimulationError):
            detector.committed_fit("tt")
    (tmp_path / "ff_hot.json").write_text("{")
    with pytest.raises(snalp_sim.SimulationError):
        detector.committed_fit("ff_hot")


def test_model_ignores_an_edge_inside_the_blind_time(tmp_path, monkeypatch):
    # fb resets an up set at 1 ns; a reference edge 100 ps later is lost, one 200 ps later is caught
    image = detector.build_model(tmp_path)
    case = detector.Case("probe", PERIOD, 0.4, 2, False)
    for late, caught in ((100e-12, False), (200e-12, True)):
        edges = [(1e-9, 0, 1), (1.5e-9, 0, 0), (2e-9, 1, 1), (2e-9 + late, 0, 1), (2.5e-9, 1, 0), (3e-9, 0, 0)]
        text = "".join(f"{at * 1e12:.4f} {which} {level}\n" for at, which, level in edges)
        monkeypatch.setattr(detector, "edge_file_text", lambda _case, text=text: text)
        up, _ = detector.run_model(image, case, 60e-12, 150e-12, tmp_path / f"late_{late * 1e12:.0f}")
        assert bool(np.isclose(up[-1, 0], 2e-9 + late, atol=1e-12)) is caught
