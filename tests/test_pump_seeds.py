import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import pump_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402

POINTS = (0.2, 0.35, 0.5)
CODES = (0, 3)


def log_text(sink_ua, source_ua, idle_mv=0.0, drop=None):
    """Rows as the deck echoes them: the sink as a current out of vctrl, the source into it."""
    lines = ["Doing analysis at TEMP = 25.000000", "Note: Dynamic gmin stepping completed"]
    for code in CODES:
        for vctrl in POINTS:
            scale = code + 1
            rows = [f"park {code} {vctrl:g} 0.3 {vctrl + idle_mv * 1e-3:g}",
                    f"sink {code} {vctrl:g} {-sink_ua * scale * 1e-6:g}",
                    f"source {code} {vctrl:g} {source_ua * scale * 1e-6:g}"]
            lines += [row for row in rows if row.split()[0] != drop or (code, vctrl) != (3, 0.35)]
    return "\n".join(lines) + "\n"


def table(sink_ua, source_ua, idle_mv=0.0):
    return pump_seeds.parse_rows(log_text(sink_ua, source_ua, idle_mv), CODES, POINTS)


def test_parse_signs_and_idle():
    parsed = table(3.5, 3.6, idle_mv=-20.0)
    assert parsed["sink"][3] == pytest.approx([14e-6] * 3)
    assert parsed["source"][0] == pytest.approx([3.6e-6] * 3)
    assert parsed["park"][3] == pytest.approx([-0.02] * 3)


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        pump_seeds.parse_rows(log_text(3.5, 3.5, drop="source"), CODES, POINTS)


def test_garbled_or_reversed_current_fails():
    with pytest.raises(MeasureError):
        pump_seeds.parse_rows(log_text(3.5, 3.5).replace("sink 3 0.35 -1.4e-05", "sink 3 0.35 1.4e-05"),
                              CODES, POINTS)
    with pytest.raises(MeasureError):
        pump_seeds.parse_rows(log_text(3.5, 3.5).replace("source 3 0.35 1.4e-05", "source 3 0.35 nan"),
                              CODES, POINTS)


def test_steps_sweep_park_sink_and_source():
    text = pump_seeds.steps_text(0.7, 0.015, codes=[5], points=POINTS)
    assert ".param mm_sigma=0.015" in text
    assert "alter vc0 dc = 0.7" in text and "alter vc1 dc = 0\n" in text and "alter vc2 dc = 0.7" in text
    assert text.count("dc vctrl 0.2 ") == 3
    sweeps = text.split("dc vctrl")
    # parked, then up steering the sink, then dn steering the source
    assert sweeps[0].endswith("alter vup dc = 0\nalter vdn dc = 0\n")
    assert sweeps[1].endswith("alter vup dc = 0.7\nalter vdn dc = 0\n")
    assert sweeps[2].endswith("alter vup dc = 0\nalter vdn dc = 0.7\n")
    assert 'echo "source 5 0.5 $&current"' in sweeps[3]
    with pytest.raises(MeasureError):
        pump_seeds.steps_text(0.7, 0.015, points=(0.2, 0.3, 0.5))


def test_slow_steps_take_the_steered_end_of_each_pin_sweep():
    text = pump_seeds.slow_steps_text(0.7, 0.015, codes=[3], points=POINTS)
    inner = pump_seeds.STEER_STEPS + 1
    assert text.count("dc vup 0 ") == 1 and text.count("dc vdn 0 ") == 1
    assert f"let current = i(vctrl)[{2 * inner + pump_seeds.STEER_STEPS}]" in text
    assert f"let trim = v(xcp.vtrim)[{inner}]" in text
    assert text.index("dc vup") < text.index('echo "sink 3 0.2') < text.index("dc vdn")


def test_spread_in_both_orders():
    tables = {0: table(3.5, 3.5), 1: table(3.5 * 0.7, 3.5 * 0.72), 2: table(3.5 * 1.9, 3.5 * 1.85)}
    low, high = pump_seeds.spread(tables)
    assert low == pytest.approx(-30.0)
    assert high == pytest.approx(90.0)
    swapped = {0: tables[0], 1: tables[2], 2: tables[1]}
    assert pump_seeds.spread(swapped) == pytest.approx((low, high))
    assert pump_seeds.largest_magnitude(low, high) == pytest.approx(90.0)
    assert pump_seeds.largest_magnitude(-50.0, 20.0) == pytest.approx(-50.0)


def test_recovered_log_keeps_unrecovered_failures():
    good = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 1\n")
    assert "failed" not in pump_seeds.recovered(good)
    bad = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNo. of Data Rows : 1\n")
    assert "failed" in pump_seeds.recovered(bad)


def test_recovered_log_drops_a_singular_warning_only_where_the_stepping_completed():
    good = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xbias.n1\n"
            "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 3\n")
    assert "singular" not in pump_seeds.recovered(good)
    bad = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xbias.n1\n"
           "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 3\n")
    assert "singular" in pump_seeds.recovered(bad)
    assert "singular" in pump_seeds.recovered("Warning: singular matrix:  check node x\n")
    # a completion of the next point does not clear this point's warning
    later = ("Warning: singular matrix:  check node x\nDoing analysis at TEMP = 27\n"
             "Note: Dynamic gmin stepping completed\n")
    assert "singular" in pump_seeds.recovered(later)


def rows_at(icp, kvco, n):
    return loop.loop_rows(icp, kvco, n, 7.5e3, 10.7e-12, 0.27e-12)


def test_side_rows_take_the_weaker_side_low_and_the_stronger_high():
    kvco = -9.6e9
    at = lambda icp: rows_at(icp, kvco, 20)  # noqa: E731
    sink_weak = pump_seeds.side_rows(10e-6, 14e-6, at)
    source_weak = pump_seeds.side_rows(14e-6, 10e-6, at)
    for rows, weak_side in ((sink_weak, "sink"), (source_weak, "source")):
        assert rows["weak_side"] == weak_side
        assert rows["icp"] == pytest.approx(10e-6) and rows["icp_strong"] == pytest.approx(14e-6)
        assert rows["bw_low"] == pytest.approx(at(10e-6)["bw_low"], rel=1e-9)
        assert rows["pm"] == pytest.approx(at(10e-6)["pm"], rel=1e-9)
        assert rows["bw_high"] == pytest.approx(at(14e-6)["bw_high"], rel=1e-9)
    # the mean would read the low bandwidth about 10% high and the high one about 8% low
    assert sink_weak["bw_low"] < 0.93 * at(12e-6)["bw_low"]
    assert sink_weak["bw_high"] > 1.05 * at(12e-6)["bw_high"]
    assert sink_weak["sink"] == pytest.approx(10e-6) and source_weak["source"] == pytest.approx(10e-6)


def test_side_rows_bad_current_fails():
    at = lambda icp: rows_at(icp, -9.6e9, 20)  # noqa: E731
    with pytest.raises(MeasureError):
        pump_seeds.side_rows(0.0, 14e-6, at)
    with pytest.raises(MeasureError):
        pump_seeds.side_rows(14e-6, float("nan"), at)


def test_seed_rows_follow_each_seed_sides():
    kvco = -9.6e9
    per_n = {20: {"code": 3, "vctrl": 0.35, "kvco": kvco}, 24: {"code": 0, "vctrl": 0.2, "kvco": kvco}}
    # seed 1 has the weak sink, seed 2 the weak source
    tables = {0: table(3.5, 3.5), 1: table(1.75, 2.5), 2: table(7.0, 5.0)}
    rows = pump_seeds.seed_rows(tables, per_n, rows_at)
    assert rows[1][20]["weak_side"] == "sink" and rows[2][20]["weak_side"] == "source"
    assert rows[1][20]["icp"] == pytest.approx(7e-6) and rows[1][20]["icp_strong"] == pytest.approx(10e-6)
    assert rows[2][20]["icp"] == pytest.approx(20e-6) and rows[2][20]["icp_strong"] == pytest.approx(28e-6)
    assert rows[1][24]["bw_low"] == pytest.approx(rows_at(1.75e-6, kvco, 24)["bw_low"], rel=1e-9)
    assert rows[2][20]["bw_high"] == pytest.approx(rows_at(28e-6, kvco, 20)["bw_high"], rel=1e-9)
    assert rows[2][20]["pm"] == pytest.approx(rows_at(20e-6, kvco, 20)["pm"], rel=1e-9)
    worst = pump_seeds.worst_over_seeds(rows)
    assert worst["bw_max"][1:] == (2, 20)
    assert worst["bw_min"][1:] == (1, 24)
    assert worst["bw_min"][0] == pytest.approx(rows_at(1.75e-6, kvco, 24)["bw_low"], rel=1e-9)
    swapped = pump_seeds.worst_over_seeds({1: rows[2], 2: rows[1]})
    assert swapped["bw_max"][1:] == (1, 20) and swapped["bw_min"][1:] == (2, 24)


def test_sides_outside_points_fails():
    with pytest.raises(MeasureError):
        pump_seeds.sides(table(3.5, 3.5), 3, 0.55, POINTS)
    assert pump_seeds.sides(table(3.5, 3.7), 3, 0.3, POINTS) == pytest.approx((14e-6, 14.8e-6))


def test_transient_operating_point_recovers_a_failed_stepping():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 1\n")
    assert "failed" not in pump_seeds.recovered(text)
    assert "failed" in pump_seeds.recovered(text.replace("finished successfully", "stopped"))


class TestRunSeedFallback:
    """A deck whose sweep finds no operating point and makes ngspice exit goes to the slow form once."""

    CONTEXT = {"header": "* tt\n.param vdd=0.7\n", "cells": "* cells\n", "vdd": 0.7}
    OP_FAIL_LOG = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                   "Error: The operating point could not be simulated successfully.\n")

    def fake_runs(self, monkeypatch, outcomes):
        """Each run takes the next outcome: a log text to fail with (ngspice exit 1), or rows to return."""
        calls = []

        def run_deck(deck, folder, name, timeout=None):
            steps = (Path(folder) / "steps.sp").read_text()
            calls.append("slow" if "dc vup" in steps or "dc vdn" in steps else "fast")
            kind, text = outcomes[len(calls) - 1]
            (Path(folder) / "pump_dc.log").write_text(text)
            if kind == "exit":
                raise pump_seeds.snalp_sim.SimulationError(f"{name}: ngspice exit 1, see log")
            return text
        monkeypatch.setattr(pump_seeds.snalp_sim, "run_deck", run_deck)
        return calls

    def test_an_op_failure_with_exit_repeats_with_the_pins_swept(self, tmp_path, monkeypatch, capsys):
        calls = self.fake_runs(monkeypatch, [("exit", self.OP_FAIL_LOG), ("rows", log_text(14.0, 15.0))])
        result = pump_seeds.run_seed(self.CONTEXT, 5, 0.015, tmp_path, codes=CODES, points=POINTS)
        assert calls == ["fast", "slow"]
        assert result["sink"][3][1] == pytest.approx(4 * 14e-6)
        assert result["source"][3][1] == pytest.approx(4 * 15e-6)
        assert "repeated with the pins swept" in capsys.readouterr().out

    def test_an_op_failure_in_the_slow_form_too_fails(self, tmp_path, monkeypatch):
        self.fake_runs(monkeypatch, [("exit", self.OP_FAIL_LOG), ("exit", self.OP_FAIL_LOG)])
        with pytest.raises(pump_seeds.snalp_sim.SimulationError):
            pump_seeds.run_seed(self.CONTEXT, 5, 0.015, tmp_path, codes=CODES, points=POINTS)

    def test_another_exit_is_not_repeated(self, tmp_path, monkeypatch):
        calls = self.fake_runs(monkeypatch, [("exit", "Error: unknown subckt: cp\n"), ("rows", log_text(14.0, 15.0))])
        with pytest.raises(pump_seeds.snalp_sim.SimulationError):
            pump_seeds.run_seed(self.CONTEXT, 5, 0.015, tmp_path, codes=CODES, points=POINTS)
        assert calls == ["fast"]
