import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "rnm"))
import fittext  # noqa: E402
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
PARAMS = ROOT / "model" / "params"
SLOWEST_N = 16


def case(name):
    return (CASES / name).read_text()


def sdc_value(name):
    found = re.findall(rf"^set {name} (\S+)\s*$", flow.SDC.read_text(), re.M)
    assert len(found) == 1, f"the SDC sets {name} {len(found)} times"
    return float(found[0])


# fb in the SDC against the committed tuning fits

def test_fb_period_is_no_longer_than_the_fastest_fit():
    fastest = 0.0
    for path in sorted(PARAMS.glob("*.json")):
        fit = fittext.load(path)
        fastest = max(fastest, max(f for points in fit["bands"].values() for _, f in points))
    assert fastest > 1.0, "no tuning fit in model/params"
    # bands are in GHz, so the period comes out in ns
    period_ps = SLOWEST_N / fastest * 1e3
    assert sdc_value("fb_period") <= period_ps
    # a period far under the ring's reach would only hide slack
    assert sdc_value("fb_period") > 0.95 * period_ps


def test_crossing_bound_follows_fb_and_has_no_clock_groups():
    text = flow.SDC.read_text()
    assert "set_clock_groups" not in text
    assert re.search(r"set_max_delay -ignore_clock_latency \[expr \{0\.9 \* \$fb_period\}\]", text)
    assert re.search(r"set_false_path -hold -from \[get_clocks fb\] -to \$gray_capture", text)


def test_sdc_derate_on_cells_and_nets():
    text = flow.SDC.read_text()
    assert re.search(r"^set_timing_derate -early 0\.95 -cell_delay -net_delay$", text, re.M)
    assert re.search(r"^set_timing_derate -late 1\.05 -cell_delay -net_delay$", text, re.M)


# detailed route

def test_route_violations_take_the_last_iteration():
    assert flow.parse_route_violations(case("route.rpt")) == 3


@pytest.mark.parametrize("name", ["route_unfinished.rpt", "route_garbled.rpt"])
def test_route_log_unfinished_or_garbled_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(case(name))


def test_route_log_empty_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations("")


# slack

def test_worst_slack_setup_and_hold_not_swapped():
    text = case("timing_slow.rpt")
    assert flow.parse_worst_slack(text, "setup") == pytest.approx(74.421)
    assert flow.parse_worst_slack(text, "hold") == pytest.approx(50.261)


def test_negative_slack_keeps_its_sign():
    text = case("timing_slow.rpt").replace("worst slack min 50.261", "worst slack min -50.261")
    assert flow.parse_worst_slack(text, "hold") == pytest.approx(-50.261)


def test_worst_picks_the_lower_slack_in_both_orders():
    assert flow.worst({"slow": 74.4, "fast": 556.0}) == (74.4, "slow")
    assert flow.worst({"slow": 50.3, "fast": 20.3}) == (20.3, "fast")
    assert flow.worst({"slow": -3.0, "fast": 2.0}) == (-3.0, "slow")


def test_worst_over_corner_logs():
    slow = flow.read_timing(case("timing_slow.rpt"))
    fast = flow.read_timing(case("timing_fast.rpt"))
    assert flow.worst({"slow": slow["setup_ps"], "fast": fast["setup_ps"]}) == (pytest.approx(74.421), "slow")
    assert flow.worst({"slow": slow["hold_ps"], "fast": fast["hold_ps"]}) == (pytest.approx(20.324), "fast")


def test_truncated_timing_log_fails():
    with pytest.raises(flow.BenchError):
        flow.read_timing(case("timing_truncated.rpt"))


def test_garbled_slack_fails():
    text = case("timing_slow.rpt").replace("worst slack max 74.421", "worst slack max INF")
    with pytest.raises(flow.BenchError):
        flow.parse_worst_slack(text, "setup")


# derate read back

def test_derate_known_answer():
    derate = flow.read_timing(case("timing_slow.rpt"))["derate"]
    for when in ("late", "early"):
        for part in ("total", "cell", "net"):
            assert derate[when][part] == pytest.approx(5.0, abs=1e-6), (when, part)


def test_derate_absent_reads_zero():
    derate = flow.read_timing(case("timing_no_derate.rpt"))["derate"]
    assert derate["late"]["total"] == pytest.approx(0.0, abs=1e-9)
    assert derate["early"]["total"] == pytest.approx(0.0, abs=1e-9)


def test_derate_early_and_late_swapped_reads_negative():
    text = case("timing_slow.rpt")
    derated = flow.marked_block(text, "path_max_derated")
    bare = flow.marked_block(text, "path_max_bare")
    assert flow.derate_from_paths(derated, bare, early=True)["total"] == pytest.approx(-5.0, abs=1e-6)


def test_derate_leaves_out_input_delay_and_port_driver():
    pins, cell, net = flow.path_delays(flow.marked_block(case("timing_slow.rpt"), "path_min_bare"))
    assert pins[0] == "reg_addr[1]"
    assert cell == pytest.approx(50.0)
    assert net == pytest.approx(2.0)


def test_derate_on_another_path_fails():
    text = case("timing_slow.rpt")
    with pytest.raises(flow.BenchError):
        flow.derate_from_paths(flow.marked_block(text, "path_max_derated"),
                               flow.marked_block(text, "path_min_bare"), early=False)


def test_path_report_with_two_paths_fails():
    text = case("timing_slow.rpt")
    two = flow.marked_block(text, "path_max_bare") + flow.marked_block(text, "path_min_bare")
    with pytest.raises(flow.BenchError):
        flow.path_delays(two)


# crossing

def test_crossing_bounded_on_every_gray_bit():
    text = case("timing_slow.rpt")
    assert flow.check_crossing(text, 2) == 2


@pytest.mark.parametrize("name", ["timing_untimed_crossing.rpt", "timing_one_bounded.rpt"])
def test_crossing_without_max_delay_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_timing(case(name))


def test_crossing_with_fewer_paths_than_registers_fails():
    with pytest.raises(flow.BenchError):
        flow.check_crossing(case("timing_slow.rpt"), 3)


# size

def test_metrics_known_answer():
    size = flow.parse_metrics(case("metrics.json"))
    assert size["cells"] == 11195
    assert size["cell_area_um2"] == pytest.approx(1365.77)
    assert size["utilization_pct"] == pytest.approx(32.7436)


@pytest.mark.parametrize("text", ["", "{", "[]"])
def test_metrics_garbled_text_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_metrics(text)


def test_metrics_wrong_types_fail():
    with pytest.raises(flow.BenchError):
        flow.parse_metrics(case("metrics_garbled.json"))


def test_library_lists_from_the_flow():
    text = "SLOW_LIB_FILES: a_SS.lib b_SS.lib\nFAST_LIB_FILES: a_FF.lib\n"
    assert flow.flow_variable(text, "SLOW_LIB_FILES") == ["a_SS.lib", "b_SS.lib"]
    with pytest.raises(flow.BenchError):
        flow.flow_variable("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")


# the derate limit and the check before placement

def test_derate_limit_is_the_specifications():
    assert flow.derate_limit() == 5.0


@pytest.mark.parametrize("text", ["[[spec]]\nname = 'flow_derate'\nmin = 'five'\n",
                                  "[[spec]]\nname = 'flow_setup_slack'\nmin = 0\n",
                                  "[[spec]]\nname = 'flow_derate'\nmin = 5\n[[spec]]\nname = 'flow_derate'\nmin = 5\n",
                                  "[[spec]\nname = 'flow_derate'\n"])
def test_derate_limit_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(flow.BenchError):
        flow.derate_limit(path)
    with pytest.raises(flow.BenchError):
        flow.derate_limit(tmp_path / "none.toml")


def fake_timing(late, early):
    return {"derate": {"late": {"total": late}, "early": {"total": early}}}


def test_applied_derate_takes_the_least_in_both_orders():
    assert flow.applied_derate({"slow": fake_timing(5.0, 4.0), "fast": fake_timing(3.0, 6.0)}) == (3.0, 4.0, 3.0)
    assert flow.applied_derate({"fast": fake_timing(3.0, 6.0), "slow": fake_timing(5.0, 4.0)}) == (3.0, 4.0, 3.0)
    assert flow.applied_derate({"slow": fake_timing(5.0, 2.0)})[2] == 2.0


def test_applied_derate_reads_to_the_printed_hundredth():
    assert flow.applied_derate({"slow": fake_timing(4.99998, 5.00001)}) == (5.0, 5.0, 5.0)
    assert flow.applied_derate({"slow": fake_timing(4.994, 5.0)})[2] == 4.99


def test_unknown_timing_stage_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="no timing stage"):
        flow.time_corner("slow", [], flow.stage_paths(tmp_path), tmp_path, stage="placed")


def test_routed_timing_without_the_routed_design_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="6_final.odb is missing"):
        flow.time_corner("slow", [], flow.stage_paths(tmp_path), tmp_path)


class FakeFlow:
    """The bench's main with the flow and OpenSTA replaced: records the flow targets it runs."""

    def __init__(self, monkeypatch, tmp_path, derate):
        self.targets = []
        (tmp_path / "orfs").mkdir()
        (tmp_path / "orfs" / "Makefile").write_text("")
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
        monkeypatch.setattr(flow, "WORK", tmp_path / "work")
        monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/" + tool)

        class Printed:
            returncode = 0
            stdout = "SLOW_LIB_FILES: a_SS.lib\nFAST_LIB_FILES: a_FF.lib\n"
            stderr = ""

        monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Printed())
        monkeypatch.setattr(flow, "run_logged", lambda command, log, **kwargs: self.targets.append(command[2:]))
        monkeypatch.setattr(flow, "time_corner",
                            lambda corner, libs, paths, folder, stage="routed": fake_timing(*derate[stage]))


def test_missing_derate_stops_the_flow_before_placement(monkeypatch, tmp_path, capsys):
    fake = FakeFlow(monkeypatch, tmp_path, {"synthesised": (0.0, 0.0)})
    assert flow.main([]) == 0
    assert fake.targets == [["synth"]]
    out = capsys.readouterr().out
    assert re.search(r"^derate_pct = 0(\.0)?\s*$", out, re.M)
    assert "setup_slack_ps" not in out and "route_violations" not in out


def test_late_derate_alone_under_the_limit_stops_the_flow(monkeypatch, tmp_path, capsys):
    fake = FakeFlow(monkeypatch, tmp_path, {"synthesised": (4.0, 5.0)})
    assert flow.main([]) == 0
    assert fake.targets == [["synth"]]
    assert re.search(r"^derate_late_pct = 4(\.0)?\s*$", capsys.readouterr().out, re.M)


def test_derate_in_place_runs_the_whole_flow(monkeypatch, tmp_path, capsys):
    fake = FakeFlow(monkeypatch, tmp_path, {"synthesised": (4.99998, 5.00001), "routed": (5.0, 5.0)})
    # no detailed route log in the fake work folder, so the bench fails after the flow
    assert flow.main([]) == 1
    assert fake.targets == [["synth"], []]
    assert "detailed route log missing" in capsys.readouterr().err
