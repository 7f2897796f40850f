import json

import pytest

import crossings
import fit_blocks
import snalp_sim
from crossings import Run

CORNERS = ["ss_cold", "ff_low_hot"]
ROWS = {
    "osc.fmin_ghz": [{"name": "fmin", "figure": "osc.fmin_ghz", "max": 4.0}],
    "osc.fmax_ghz": [{"name": "fmax", "figure": "osc.fmax_ghz", "min": 6.0}],
    "lock_tt.power_mw": [{"name": "power", "figure": "lock_tt.power_mw", "max": 15, "corners": ["tt"]}],
}


def table_line(text, start):
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, lines
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


class TestParser:
    def test_figures_and_notes(self):
        text = ("* ring_fast: 42 s\n# kvco taken in band 3 at vctrl = 0.35 V\n* fast: N = 16: counts 16 16\n"
                "fmin_ghz = 3.62\nfmax_ghz = 11.71\ncount_err = 0\nwall_s = 354.2\nwrote tuning.csv\n")
        figures, problems = crossings.parse_figures(text)
        assert figures == {"fmin_ghz": 3.62, "fmax_ghz": 11.71, "count_err": 0.0, "wall_s": 354.2}
        assert problems == []

    @pytest.mark.parametrize("line", [
        "fmin_ghz = 3.6x", "fmin_ghz = nan", "fmin_ghz =", "fmin ghz = 3.6", "fmin_ghz = 3.6 GHz",
        "relock_slowest = 16 to 20",
    ])
    def test_garbled_line_is_a_problem(self, line):
        figures, problems = crossings.parse_figures(f"wall_s = 1\n{line}\n")
        assert figures == {"wall_s": 1.0}
        assert problems == [f"garbled figure line: {line}"]

    def test_repeated_figure_is_a_problem(self):
        _, problems = crossings.parse_figures("count_err = 0\ncount_err = 2\n")
        assert problems == ["figure count_err printed twice"]


class TestMargin:
    def test_sign_for_max_and_min_rows(self):
        assert crossings.margin({"name": "fmin", "max": 4.0}, 3.5) == pytest.approx(0.5)
        assert crossings.margin({"name": "fmin", "max": 4.0}, 4.25) == pytest.approx(-0.25)
        assert crossings.margin({"name": "fmax", "min": 6.0}, 7.0) == pytest.approx(1.0)
        assert crossings.margin({"name": "fmax", "min": 6.0}, 5.5) == pytest.approx(-0.5)
        assert crossings.margin({"name": "band", "min": 1.0, "max": 2.0}, 1.8) == pytest.approx(0.2)
        with pytest.raises(ValueError):
            crossings.margin({"name": "none"}, 1.0)

    def test_rows_of_the_limits_by_figure(self):
        rows = crossings.limit_rows()
        assert rows["osc.fmin_ghz"][0]["max"] == 4.0
        assert rows["out.glitch_ratio_pct"][0]["min"] == 90
        assert len(rows["spur.spur_dbc"]) == 2


class TestTable:
    def runs(self):
        return [
            Run("ss_cold", "osc", 0, 300.0, {"fmin_ghz": 3.5, "fmax_ghz": 7.0, "wall_s": 299.0}),
            Run("ff_low_hot", "osc", 0, 310.0, {"fmin_ghz": 4.25, "fmax_ghz": 5.5, "wall_s": 309.0}),
            Run("ss_cold", "div", 1, 20.0, {}, [], "Traceback\ndiv: ss_cold: timestep too small\n"),
            Run("ff_low_hot", "div", 0, 900.0, {"count_err": 0.0}, ["garbled figure line: ring_ghz = x"],
                "stderr line\n"),
            Run("ss_cold", "out", 0, 50.0, {}, [], ""),
            Run("ff_low_hot", "out", 127, 0.0, {}, [], "no script benches/out.py"),
        ]

    def test_known_table_and_margins(self):
        text = crossings.results_table(self.runs(), CORNERS, ["osc", "div", "out"], ROWS,
                                       "python3 benches/crossings.py --jobs 3", 1234.4)
        assert text.splitlines()[0] == "# Crossing corners"
        assert "Made by `python3 benches/crossings.py --jobs 3` in 1234 s." in text
        assert table_line(text, "| figure |") == ["figure", "limit"] + CORNERS
        assert table_line(text, "| osc.fmin_ghz |") == ["osc.fmin_ghz", "max 4 (fmin)", "3.5 (+0.5)", "4.25 (-0.25)"]
        assert table_line(text, "| osc.fmax_ghz |") == ["osc.fmax_ghz", "min 6 (fmax)", "7 (+1)", "5.5 (-0.5)"]
        assert table_line(text, "| osc.wall_s |") == ["osc.wall_s", "", "299", "309"]
        assert table_line(text, "| osc |") == ["osc", "exit 0, 300 s", "exit 0, 310 s"]

    def test_failed_runs_are_shown_never_dropped(self):
        text = crossings.results_table(self.runs(), CORNERS, ["osc", "div", "out"], ROWS, "cmd")
        assert table_line(text, "| div.count_err |") == ["div.count_err", "", "failed", "0, run failed"]
        assert table_line(text, "| div |") == ["div", "failed, exit 1, 20 s", "failed, exit 0, 900 s"]
        assert table_line(text, "| out, no figures |") == ["out, no figures", "", "failed", "failed"]
        assert table_line(text, "| out |") == ["out", "failed, exit 0, 50 s", "failed, exit 127, 0 s"]
        failures = text.split("## Failed runs")[1]
        assert "### div at ss_cold (failed, exit 1, 20 s)" in failures
        assert "div: ss_cold: timestep too small" in failures
        assert "- garbled figure line: ring_ghz = x" in failures
        assert "### out at ss_cold" in failures and "- no figures printed" in failures
        assert "no script benches/out.py" in failures
        assert "### osc" not in failures

    def test_row_held_at_other_corners_is_not_judged(self):
        runs = [Run(corner, "lock_tt", 0, 1.0, {"power_mw": 0.6}) for corner in CORNERS]
        text = crossings.results_table(runs, CORNERS, ["lock_tt"], ROWS, "cmd")
        assert table_line(text, "| lock_tt.power_mw |")[2:] == ["0.6 (not judged here)"] * 2


class TestRunner:
    def test_missing_script_fails_the_run(self, tmp_path, monkeypatch):
        monkeypatch.setattr(crossings, "OUT", tmp_path)
        runs = crossings.run_all(["ss_cold"], ["nosuchbench"], 3, log=lambda line: None)
        assert [(run.bench, run.status, run.failed) for run in runs] == [("nosuchbench", 127, True)]
        assert "no script benches/nosuchbench.py" in runs[0].stderr
        assert (tmp_path / "ss_cold" / "nosuchbench" / "stderr.txt").exists()

    def test_two_process_benches_count_twice(self, tmp_path, monkeypatch):
        script = tmp_path / "fake.py"
        script.write_text("import json, os, sys, time\n"
                          "start = time.time()\ntime.sleep(0.3)\n"
                          "open(os.path.join(os.environ['SIGNOFF_DIR'], 'span.json'), 'w')"
                          ".write(json.dumps([start, time.time()]))\n"
                          "print('wall_s = 0.3')\n")
        monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
        monkeypatch.setattr(crossings, "SCRIPTS", {"pair": str(script), "single": str(script)})
        monkeypatch.setattr(crossings, "PROCESSES", {"pair": 2})
        monkeypatch.setattr(snalp_sim, "POLL_S", 0.02)
        corners = ["ss_cold", "ff_low_hot", "ss_hot_rc_low"]
        runs = crossings.run_all(corners, ["single", "pair"], 3, log=lambda line: None)
        assert not any(run.failed for run in runs)
        spans = {(run.bench, run.corner): json.loads((tmp_path / "out" / run.corner / run.bench / "span.json").read_text())
                 for run in runs}
        for instant in [begin + 0.05 for begin, _ in spans.values()]:
            load = sum(2 if bench == "pair" else 1 for (bench, _), (begin, end) in spans.items() if begin <= instant < end)
            assert load <= 3

    def test_commands_and_environment(self, tmp_path):
        argv = crossings.command("fit", "ss_cold", tmp_path)
        assert argv[1:] == ["model/fit.py", "--corner", "ss_cold", "--out", f"{tmp_path}/fit.json"]
        assert crossings.command("osc", "ss_cold", tmp_path)[1:] == ["benches/osc.py"]
        env = crossings.environment("ss_cold", snalp_sim.corners()["ss_cold"], tmp_path)
        assert env["SIGNOFF_CORNER"] == "ss_cold" and env["SIGNOFF_VDD"] == "0.665"
        assert env["SIGNOFF_TEMP"] == "-40" and env["SIGNOFF_RES_SCALE"] == "1.2"
        assert env["SIGNOFF_DIR"] == str(tmp_path)


class TestCorners:
    def test_crossings_follow_the_limits(self):
        names = list(snalp_sim.corners())
        assert names == ["tt", "ss_hot", "ff_cold", "ff_hot", "ss_cold", "ff_low_hot", "ss_hot_rc_low",
                         "ff_cold_rc_high"]
        assert crossings.crossing_corners() == names[4:]
        corner = snalp_sim.corners()["ff_low_hot"]
        assert (corner["process"], corner["vdd"], corner["temp"]) == ("ff", 0.665, 125)
        assert corner["params"] == {"res_scale": 1.2, "cap_scale": 0.8, "bank_scale": 0.9}

    def test_a_name_in_both_files_is_an_error(self, tmp_path):
        clash = tmp_path / "crossings.toml"
        clash.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 0.665\ntemp = 125\n')
        with pytest.raises(snalp_sim.SimulationError, match="ss_hot"):
            snalp_sim.corners(crossings=clash)

    def test_header_and_fit_setup_at_a_crossing(self, tmp_path, monkeypatch):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            monkeypatch.delenv(name, raising=False)
        header = snalp_sim.corner_header("ss_hot_rc_low")
        assert "7nm_SS.pm" in header and ".temp 125" in header and ".param res_scale=0.8" in header
        setup = fit_blocks.setup("ss_cold", tmp_path)
        assert (setup.vdd, setup.temp, setup.res_scale, setup.cap_scale) == (0.665, -40.0, 1.2, 1.2)
        assert setup.folder == tmp_path
