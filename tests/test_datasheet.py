import importlib.util
import json
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

import crossings

ROOT = Path(__file__).resolve().parent.parent


def laid_out_cases():
    """The report folders as signoff lays them out. Logs are never committed, so each run's log is
    kept as command.txt and renamed to command.log in a copy."""
    folder = Path(tempfile.mkdtemp(prefix="datasheet_cases_")) / "datasheet"
    shutil.copytree(ROOT / "tests" / "cases" / "datasheet", folder)
    for text in folder.rglob("command.txt"):
        text.rename(text.with_name("command.log"))
    return folder


CASES = laid_out_cases()


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sheet = load("datasheet_generator", ROOT / "doc" / "datasheet.py")
STATE = "a" * 64


def copy(name, tmp_path):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def stamp(folder, state=STATE):
    (folder / "design_state.json").write_text(json.dumps({"design_state": state, "git_commit": "0" * 40,
                                                          "git_clean": True}))


def rows_by_name():
    return {row["name"]: row for row in sheet.limit_rows()}


class TestFigures:
    def test_known_log(self):
        text = ("fmin_ghz = 2.5\n# kvco taken at vctrl = 0.33 V\n* settle: t = 1 ns\n"
                "rj_ps = 2.14 (estimate from the ISF and .noise)\nFMAX_GHZ = 9\nfmax_ghz = 8\nwrote tuning.csv\n")
        figures = sheet.parse_figures(text)
        assert figures == {"fmin_ghz": [2.5], "rj_ps": [2.14], "fmax_ghz": [9.0, 8.0]}

    @pytest.mark.parametrize("line", ["fmin_ghz = 3.6x", "fmin_ghz = nan", "fmin_ghz ="])
    def test_garbled_figure_fails_when_read(self, tmp_path, line):
        log = tmp_path / "command.log"
        log.write_text(f"wall_s = 1\n{line}\n")
        figures = sheet.Figures(log)
        assert figures.get("wall_s") == [1.0]
        with pytest.raises(sheet.DatasheetError, match="not a number"):
            figures.get("fmin_ghz")


class TestMargins:
    def test_sign_for_max_and_min(self):
        rows = rows_by_name()
        assert sheet.margin(rows["fmin"], 3.5) == pytest.approx(0.5)
        assert sheet.margin(rows["fmin"], 4.5) == pytest.approx(-0.5)
        assert sheet.margin(rows["fmax"], 7.0) == pytest.approx(1.0)
        assert sheet.margin(rows["ref_spur"], -40) == pytest.approx(5.0)

    @pytest.mark.parametrize("values", [[3.9, 2.0], [2.0, 3.9]])
    def test_worst_in_either_order(self, values):
        assert sheet.worst(rows_by_name()["fmin"], values) == 3.9
        assert sheet.worst(rows_by_name()["fmax"], values) == 2.0

    def test_scale_of_a_zero_limit_is_one_unit(self):
        rows = rows_by_name()
        assert sheet.scale(rows["divider_count"]) == 1.0
        assert sheet.scale(rows["ref_spur"]) == 35

    def test_every_bench_of_the_configuration_has_a_source(self):
        benches = {row["figure"].rpartition(".")[0] for row in sheet.limit_rows()}
        assert "flow" in benches
        for bench in benches:
            figure = next(row["figure"] for row in sheet.limit_rows() if row["figure"].startswith(bench + "."))
            assert sheet.source_of(figure)
        with pytest.raises(sheet.DatasheetError, match="no source rule"):
            sheet.source_of("nobench.setup_slack_ps")


class TestRealReport:
    def test_report_of_a_short_real_run(self):
        run = sheet.SignoffRun(CASES / "real_1x", "snalp-1x")
        rows = rows_by_name()
        assert run.partial
        assert run.figure("osc.fmin_ghz", "tt") == [2.56432]
        assert sheet.row_value(run, rows["fmin"], "ff_cold")[0] == pytest.approx(3.72964)
        assert sheet.row_value(run, rows["lock_hold"], "tt") == sheet.NOT_IN_RUN
        assert run.items["fmin"]["status"] == "pass"

    def test_datasheet_from_it_is_marked_partial(self):
        text = sheet.datasheet(sheet.SignoffRun(CASES / "real_1x", "snalp-1x"))
        assert "**Partial.**" in text
        assert "| fmin | at most 4 | GHz | 2.564 (+1.44) |" in text
        line = next(line for line in text.splitlines() if line.startswith("| lock_hold |"))
        assert line.count(sheet.NOT_IN_RUN) == 5
        supply = next(line for line in text.splitlines() if "osc.kvdd_mhz_per_mv" in line)
        assert supply.count(sheet.NOT_IN_RUN) == 4

    def test_wrong_wire_load_is_refused(self):
        with pytest.raises(sheet.DatasheetError, match="not snalp-2x"):
            sheet.SignoffRun(CASES / "real_1x", "snalp-2x")


class TestBrokenReports:
    def test_missing_report_fails(self, tmp_path):
        folder = copy("real_1x", tmp_path)
        (folder / "report.json").unlink()
        with pytest.raises(sheet.DatasheetError, match="no signoff report"):
            sheet.SignoffRun(folder, "snalp-1x")

    def test_garbled_report_fails(self, tmp_path):
        folder = copy("real_1x", tmp_path)
        (folder / "report.json").write_text('{"name": "snalp-1x", "verdict": ')
        with pytest.raises(sheet.DatasheetError, match="unreadable"):
            sheet.SignoffRun(folder, "snalp-1x")

    def test_missing_spec_section_fails(self, tmp_path):
        folder = copy("real_1x", tmp_path)
        report = json.loads((folder / "report.json").read_text())
        del report["checks"]["spec"]
        (folder / "report.json").write_text(json.dumps(report))
        with pytest.raises(sheet.DatasheetError, match="no section"):
            sheet.SignoffRun(folder, "snalp-1x")

    def test_missing_stamp_fails(self, tmp_path):
        folder = copy("real_1x", tmp_path)
        (folder / "design_state.json").unlink()
        with pytest.raises(sheet.DatasheetError, match="no design-state stamp"):
            sheet.SignoffRun(folder, "snalp-1x")

    def test_values_csv_that_disagrees_with_the_log_fails(self, tmp_path):
        folder = copy("real_1x", tmp_path)
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfmin,tt,2.56432,GHz,configured\n")
        sheet.SignoffRun(folder, "snalp-1x")
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfmin,tt,2.5,GHz,configured\n")
        with pytest.raises(sheet.DatasheetError, match="does not print"):
            sheet.SignoffRun(folder, "snalp-1x")


class TestWireLoads:
    def runs(self, second="made_wires2x"):
        return sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x"), sheet.SignoffRun(CASES / second, "snalp-2x")

    def test_mixed_design_states_are_refused(self):
        one, two = self.runs("mixed_wires2x")
        with pytest.raises(sheet.DatasheetError, match="different designs"):
            sheet.datasheet(one, two)

    def test_same_design_state_is_accepted(self):
        text = sheet.datasheet(*self.runs())
        assert "### Rows that lose most" in text

    def test_rows_that_lose_most_come_first(self):
        one, two = self.runs()
        rows = [row for row in sheet.limit_rows() if not row.get("stretch")]
        changes = sheet.wire_changes(one, two, rows)
        assert [(row["name"], corner) for _, row, corner, _, _ in changes[:3]] == [
            ("band_overlap", "ss_hot"), ("fmax", "tt"), ("fmin", "tt")]
        assert changes[0][0] == pytest.approx(-9 / 30)

    def test_order_does_not_depend_on_the_rows_order(self):
        one, two = self.runs()
        rows = [row for row in sheet.limit_rows() if not row.get("stretch")]
        forward = sheet.wire_changes(one, two, rows)
        backward = sheet.wire_changes(one, two, rows[::-1])
        assert [(row["name"], corner) for _, row, corner, _, _ in forward] == \
               [(row["name"], corner) for _, row, corner, _, _ in backward]

    def test_notes_are_read_and_missing_ones_say_so(self):
        text = sheet.datasheet(*self.runs(), notes={"wires2x": {"fmax": "the output path's load"}})
        lines = [line for line in text.splitlines() if line.startswith("| fmax | tt |") or line.startswith("| band_overlap | ss_hot |")]
        assert any("the output path's load" in line for line in lines)
        assert any(sheet.NO_NOTE in line for line in lines)

    def test_note_for_an_unknown_row_fails(self):
        with pytest.raises(sheet.DatasheetError, match="rows that do not exist"):
            sheet.datasheet(*self.runs(), notes={"wires2x": {"no_such_row": "x"}})
        with pytest.raises(sheet.DatasheetError, match="rows that do not exist"):
            sheet.datasheet(*self.runs(), notes={"rows": {"no_such_row": "x"}})

    def test_row_note_stands_beside_its_row_only(self):
        text = sheet.datasheet(*self.runs(), notes={"rows": {"fmax": "worst of ten draws"}})
        fmax = next(line for line in text.splitlines() if line.startswith("| fmax | at least"))
        fmin = next(line for line in text.splitlines() if line.startswith("| fmin | at most"))
        assert fmax.endswith("| worst of ten draws |") and fmin.endswith("|  |")
        assert "| from | signoff | note |" in text

    def test_pipe_in_a_note_does_not_end_its_cell(self):
        text = sheet.datasheet(*self.runs(), notes={"rows": {"fmax": "|mean| + 3 sigma"}})
        fmax = next(line for line in text.splitlines() if line.startswith("| fmax | at least"))
        fmin = next(line for line in text.splitlines() if line.startswith("| fmin | at most"))
        assert fmax.endswith("| \\|mean\\| + 3 sigma |")
        assert fmax.replace("\\|", "").count("|") == fmin.count("|")

    def test_figure_outside_the_rows_is_shown_or_not_in_run(self):
        text = sheet.datasheet(*self.runs())
        line = next(line for line in text.splitlines() if "osc.kvdd_mhz_per_mv" in line)
        assert "| 12.5 | not in this run |" in line


def crossings_folder(tmp_path, state=STATE, figures=None):
    folder = tmp_path / "crossings"
    folder.mkdir()
    runs = [crossings.Run("ss_cold", "osc", status=0, figures=figures or {"fmin_ghz": 1.66, "fmax_ghz": 7.44}),
            crossings.Run("ff_low_hot", "osc", status=1, problems=["exit 1"], figures={})]
    record = crossings.results_record(runs, ["ss_cold", "ff_low_hot"], ["osc"], "python3 benches/crossings.py")
    (folder / "results.json").write_text(json.dumps(record))
    stamp(folder, state)
    return folder


class TestCrossings:
    def test_results_record(self):
        run = crossings.Run("ss_cold", "osc", status=0, figures={"fmin_ghz": 1.5}, wall_s=3.0)
        record = crossings.results_record([run], ["ss_cold"], ["osc"], "cmd", 4.0)
        assert record["runs"] == [{"bench": "osc", "corner": "ss_cold", "status": 0, "wall_s": 3.0, "failed": False,
                                   "reasons": [], "figures": {"fmin_ghz": 1.5}}]

    def test_section(self, tmp_path):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, crossings=sheet.CrossingsRun(crossings_folder(tmp_path)))
        line = next(line for line in text.splitlines() if line.startswith("| osc.fmin_ghz |"))
        assert "1.66 (+2.34)" in line and "not printed" in line
        assert "Runs that failed: osc at ff_low_hot" in text

    def test_note_follows_its_cell_only(self, tmp_path):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        notes = {"crossings": {"ss_cold": {"osc.fmax_ghz": "other draws fail"}}}
        text = sheet.datasheet(one, crossings=sheet.CrossingsRun(crossings_folder(tmp_path)), notes=notes)
        fmax = next(line for line in text.splitlines() if line.startswith("| osc.fmax_ghz |"))
        fmin = next(line for line in text.splitlines() if line.startswith("| osc.fmin_ghz |"))
        assert "7.44 (+1.44); other draws fail |" in fmax and "other draws fail" not in fmin

    @pytest.mark.parametrize("corner, figure", [("ff_low_hot", "osc.fmax_ghz"), ("ss_cold", "osc.no_such"),
                                                ("no_corner", "osc.fmax_ghz")])
    def test_note_for_a_cell_not_printed_fails(self, tmp_path, corner, figure):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        with pytest.raises(sheet.DatasheetError, match="crossing cells that the table does not print"):
            sheet.datasheet(one, crossings=sheet.CrossingsRun(crossings_folder(tmp_path)),
                            notes={"crossings": {corner: {figure: "x"}}})

    def test_mixed_crossings_are_refused(self, tmp_path):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        with pytest.raises(sheet.DatasheetError, match="different designs"):
            sheet.datasheet(one, crossings=sheet.CrossingsRun(crossings_folder(tmp_path, "c" * 64)))

    def test_garbled_results_fail(self, tmp_path):
        folder = crossings_folder(tmp_path)
        record = json.loads((folder / "results.json").read_text())
        record["runs"][0]["figures"]["fmin_ghz"] = "1.6x"
        (folder / "results.json").write_text(json.dumps(record))
        with pytest.raises(sheet.DatasheetError, match="garbled"):
            sheet.CrossingsRun(folder)


def debug_folder(root, name, summary, state=STATE):
    folder = root / name
    folder.mkdir(parents=True)
    if summary is not None:
        (folder / "summary.json").write_text(json.dumps(summary))
    stamp(folder, state)
    return folder


class TestDebug:
    def test_section(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"corner": "tt", "hold_cycles": 100, "debug_spe_ps": 63.6,
                                                         "debug_idle_error_mv": 310.0})
        debug_folder(tmp_path / "debug", "spur-tt-h100", {"figures": {"debug_spur_dbc": -56.2}})
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))
        assert "| spe | tt | 100 | static phase error, worst of the seeds (ps): 63.6 | 310 |" in text
        assert f"| spur | tt | 100 | reference spur, worst of the seeds (dBc): -56.2 | {sheet.NOT_IN_RUN} |" in text
        assert "spe has no debug run at ss_hot, ff_cold, ff_hot in this run set." in text

    def test_every_corner_run_names_no_missing_corner(self, tmp_path):
        for corner in ("ff_hot", "tt", "ss_hot", "ff_cold"):
            debug_folder(tmp_path / "debug", f"spe-{corner}-h100", {"corner": corner, "debug_spe_ps": 20.0})
        debug_folder(tmp_path / "debug", "spur-ss_hot-h100", {"debug_spur_dbc": -60.0})
        text = sheet.datasheet(sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x"),
                               debug=sheet.debug_runs(tmp_path / "debug"))
        assert "spe has no debug run" not in text
        assert "spur has no debug run at tt, ff_cold, ff_hot in this run set." in text

    def test_hold_spread_of_a_spur_is_of_its_amplitude(self):
        # 0.85 dB is 10.3% of the amplitude either way round; 6.02 dB is a factor of 2
        assert sheet.hold_spread("spur", -58.50, -57.65) == pytest.approx(0.1026, abs=1e-3)
        assert sheet.hold_spread("spur", -57.65, -58.50) == pytest.approx(0.1026, abs=1e-3)
        assert sheet.hold_spread("spur", -60.0, -53.98) == pytest.approx(1.0, abs=1e-3)

    def test_hold_spread_of_spe_is_of_the_shorter_hold(self):
        assert sheet.hold_spread("spe", 67.2, 64.6) == pytest.approx(2.6 / 67.2)
        assert sheet.hold_spread("spe", 30.0, 60.0) == pytest.approx(1.0)
        with pytest.raises(sheet.DatasheetError, match="cannot be compared"):
            sheet.hold_spread("spe", 0.0, 1.0)

    @pytest.mark.parametrize("short, long", [(-58.5, -57.6), (-57.6, -58.5)])
    def test_two_holds_apart_say_the_figures_follow_the_hold(self, tmp_path, short, long):
        debug_folder(tmp_path / "debug", "spur-tt-h100", {"debug_spur_dbc": short})
        debug_folder(tmp_path / "debug", "spur-tt-h200", {"debug_spur_dbc": long})
        debug_folder(tmp_path / "debug", "spur-ff_hot-h100", {"debug_spur_dbc": -50.0})
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))
        assert "- spur at tt, 100 and 200 cycles: 10.9% apart, over the 10%." in text
        assert "these figures follow the bench's hold" in text
        assert "ff_hot, 100 and" not in text

    def test_two_holds_that_agree(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h200", {"debug_spe_ps": 64.6, "debug_spe_change_ps": 0.42,
                                                         "debug_extended_runs": 0})
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"debug_spe_ps": 67.2, "debug_spe_change_ps": 5.2,
                                                         "debug_extended_runs": 10})
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))
        assert "- spe at tt, 100 and 200 cycles: 3.9% apart, within the 10%." in text
        assert "do not follow the hold" in text
        assert "| 5.2 ps, 10 extended (still moving) |" in text
        assert "| 0.42 ps, 0 extended |" in text

    def test_a_run_without_its_figure_is_not_compared(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"debug_spe_ps": 67.2})
        debug_folder(tmp_path / "debug", "spe-tt-h200", {"debug_idle_error_mv": 300.0})
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))
        assert "not compared, a run lacks the figure" in text
        assert "does not decide whether the debug figures follow the hold" in text
        assert "these figures follow the bench's hold" not in text
        assert "do not follow the hold" not in text

    def test_one_hold_alone_shows_nothing_of_the_hold(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"debug_spe_ps": 67.2})
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        text = sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))
        assert "does not show whether the debug figures follow the hold" in text

    def test_settle_floors_are_the_benches(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import spe
        import spur
        assert sheet.DEBUG_SETTLE["spe"][1] == pytest.approx(spe.CHANGE_FLOOR * 1e12)
        assert sheet.DEBUG_SETTLE["spur"][1] == pytest.approx(spur.CHANGE_FLOOR_DB)

    def test_missing_summary_fails(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", None)
        with pytest.raises(sheet.DatasheetError, match="no debug summary"):
            sheet.debug_runs(tmp_path / "debug")

    def test_summary_of_another_hold_fails(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"hold_cycles": 50, "debug_spe_ps": 1.0})
        with pytest.raises(sheet.DatasheetError, match="hold_cycles"):
            sheet.debug_runs(tmp_path / "debug")

    def test_empty_debug_folder_fails(self, tmp_path):
        (tmp_path / "debug").mkdir()
        with pytest.raises(sheet.DatasheetError, match="no debug runs"):
            sheet.debug_runs(tmp_path / "debug")

    def test_mixed_debug_run_is_refused(self, tmp_path):
        debug_folder(tmp_path / "debug", "spe-tt-h100", {"debug_spe_ps": 63.6}, state="d" * 64)
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        with pytest.raises(sheet.DatasheetError, match="different designs"):
            sheet.datasheet(one, debug=sheet.debug_runs(tmp_path / "debug"))


class TestSources:
    def test_pins_and_registers_come_from_the_project(self):
        pins = sheet.analog_pins(ROOT / "netlists" / "snalp_analog.sp")
        assert pins[0] == "ref_clk" and pins[-2:] == ["vdd", "vss"]
        logic = dict((name, (direction, width)) for name, direction, width in sheet.logic_pins(ROOT / "rtl" / "snalp_ctrl.sv"))
        assert logic["reg_addr"] == ("input", "[2:0]")
        _, diagram, registers = sheet.readme_parts(ROOT / "README.md")
        assert diagram.startswith("```") and "| 4 | COMMAND |" in registers

    def test_committed_notes_parse(self):
        notes = sheet.read_notes(ROOT / "doc" / "datasheet" / "notes.toml")
        assert set(notes) <= set(sheet.NOTE_SECTIONS)
        assert all(name in rows_by_name() for section in ("rows", "wires2x") for name in notes.get(section, {}))

    @pytest.mark.parametrize("text", ['fmax = "a note outside a section"\n', '[rows]\nfmax = 3\n',
                                      '[crossings]\nss_cold = "a note with no figure"\n',
                                      '[crossings.ss_cold]\n"osc.fmax_ghz" = 3\n', '[rows\nfmax = "x"\n'])
    def test_garbled_notes_fail(self, tmp_path, text):
        path = tmp_path / "notes.toml"
        path.write_text(text)
        with pytest.raises((sheet.DatasheetError, sheet.tomllib.TOMLDecodeError)):
            sheet.read_notes(path)

    def test_missing_notes_file_fails(self, tmp_path):
        with pytest.raises(sheet.DatasheetError, match="no notes file"):
            sheet.read_notes(tmp_path / "notes.toml")


class TestPower:
    def folder(self, tmp_path, blocks, state=STATE, corner="tt"):
        folder = tmp_path / "power"
        folder.mkdir()
        (folder / "power.json").write_text(json.dumps({"corner": corner, "cycles": 4, "blocks": blocks,
                                                       "supply_w": 5.0e-4}))
        stamp(folder, state)
        return folder

    def test_section_sorted_by_power(self, tmp_path):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        power = sheet.PowerRun(self.folder(tmp_path, {"pump": 2e-5, "oscillator": 4.5e-4}))
        text = sheet.datasheet(one, power=power)
        assert "| oscillator | 450.0 |\n| pump | 20.0 |\n| sum of the blocks | 470.0 |\n| whole supply | 500.0 |" in text

    @pytest.mark.parametrize("blocks", [{}, {"pump": "1e-5"}, {"pump": float("nan")}])
    def test_garbled_power_fails(self, tmp_path, blocks):
        with pytest.raises(sheet.DatasheetError, match="no power by block"):
            sheet.PowerRun(self.folder(tmp_path, blocks))

    def test_power_of_another_design_is_refused(self, tmp_path):
        one = sheet.SignoffRun(CASES / "made_wires1x", "snalp-1x")
        power = sheet.PowerRun(self.folder(tmp_path, {"pump": 2e-5}, state="e" * 64))
        with pytest.raises(sheet.DatasheetError, match="different designs"):
            sheet.datasheet(one, power=power)


class TestFlow:
    LOG = ("slow: setup 74.420 ps, hold 50.260 ps\nroute_violations = 0\nsetup_slack_ps = 74.42\nhold_slack_ps = 20.32\n"
           "setup_slack_slow_ps = 74.42\nhold_slack_slow_ps = 50.26\nsetup_slack_fast_ps = 556.02\n"
           "hold_slack_fast_ps = 20.32\nderate_late_pct = 5.0\nderate_early_pct = 5.01\nderate_pct = 5.0\n"
           "cells = 11195\ncell_area_um2 = 1365.77\nutilization_pct = 32.74\ncpu_s = 2301\nwall_s = 1310\n")

    def run(self, tmp_path, log):
        folder = copy("made_wires1x", tmp_path)
        if log is not None:
            (folder / "spec" / "flow" / "tt").mkdir(parents=True)
            (folder / "spec" / "flow" / "tt" / "command.log").write_text(log)
        return sheet.SignoffRun(folder, "snalp-1x")

    def test_figures_each_at_its_own_line(self, tmp_path):
        lines = sheet.flow_section(self.run(tmp_path, self.LOG), picture=tmp_path / "none.png")
        assert "| setup slack, slow corner (`flow.setup_slack_slow_ps`) | 74.42 | ps |" in lines
        assert "| setup slack, fast corner (`flow.setup_slack_fast_ps`) | 556 | ps |" in lines
        assert "| hold slack, fast corner (`flow.hold_slack_fast_ps`) | 20.32 | ps |" in lines
        assert "| cells, taps and ties counted (`flow.cells`) | 11,195 |  |" in lines
        assert "| violations after detailed routing (`flow.route_violations`) | 0 |  |" in lines
        assert any("not drawn" in line for line in lines)

    def test_without_the_flow_bench(self, tmp_path):
        lines = sheet.flow_section(self.run(tmp_path, None), picture=tmp_path / "none.png")
        assert any("not in this run set" in line for line in lines)
        assert not any(line.startswith("| cells") for line in lines)

    def test_a_figure_missing_from_the_log_says_so(self, tmp_path):
        log = self.LOG.replace("cells = 11195\n", "")
        lines = sheet.flow_section(self.run(tmp_path, log), picture=tmp_path / "none.png")
        assert "| cells, taps and ties counted (`flow.cells`) | not printed (run failed) |  |" in lines

    def test_garbled_figure_fails(self, tmp_path):
        log = self.LOG.replace("cell_area_um2 = 1365.77", "cell_area_um2 = 1365.77x")
        with pytest.raises(sheet.DatasheetError, match="not a number"):
            sheet.flow_section(self.run(tmp_path, log), picture=tmp_path / "none.png")

    def test_picture_is_linked_when_drawn(self, tmp_path):
        picture = tmp_path / "layout.png"
        picture.write_bytes(b"png")
        lines = sheet.flow_section(self.run(tmp_path, self.LOG), picture=picture)
        assert f"![The routed control logic]({picture})" in lines
