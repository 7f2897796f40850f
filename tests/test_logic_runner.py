import json
from pathlib import Path

import pytest

import logic
from rnm import run

ROOT = Path(__file__).resolve().parent.parent

GOOD = """fit x.txt loaded (corner tt, 0.700 V, 25 C)
case startup_tt: pass  calibrated after 270000 cycles
case lock_n16_out0: MISS  N 16 out_sel 0: lock after 10000 cycles
case assertions_main_tt: pass  0 assertion failures
failures = 1
cases = 3
"""


def test_parse_good_log():
    figures = run.parse(GOOD)
    assert figures["failures"] == 1 and figures["cases"] == 3
    assert [name for name, _, _ in figures["case_lines"]] == ["startup_tt", "lock_n16_out0", "assertions_main_tt"]
    assert figures["case_lines"][1][1] == "MISS"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("failures = 1\n", ""), "0 'failures = ' lines"),
    (GOOD.replace("cases = 3\n", "cases = 3\ncases = 3\n"), "2 'cases = ' lines"),
    (GOOD.replace("cases = 3", "cases = three"), "not a count"),
    (GOOD.replace("failures = 1", "failures = 0"), "do not add up"),
    (GOOD.replace("cases = 3", "cases = 4"), "do not add up"),
])
def test_parse_bad_log_fails(text, message):
    with pytest.raises(run.RunError, match=message):
        run.parse(text)


def test_parse_relock_lines():
    text = GOOD + ("relock 16 24 412.0 ns settled -3.2 ps vctrl 0.3230 V band 5 code 4 \n"
                   "relock 24 16 388.0 ns settled 1.0 ps vctrl 0.3740 V band 2 code 3 UNSETTLED\n"
                   "relock_max_ns = 412.0\n")
    figures = run.parse(text)
    assert figures["relock_max_ns"] == 412.0
    first, second = figures["relock"]
    assert (first["from"], first["to"], first["ns"], first["vctrl"], first["band"], first["settled"]) == \
        (16, 24, 412.0, 0.323, 5, True)
    assert (second["ns"], second["code"], second["settled"]) == (388.0, 3, False)
    with pytest.raises(run.RunError, match="not a number"):
        run.parse(text.replace("relock_max_ns = 412.0", "relock_max_ns = slow"))


def test_retarget_sequence_visits_every_ordered_pair_once():
    walk = run.retarget_sequence()
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 72 and len(set(pairs)) == 72
    assert all(a != b and 16 <= a <= 24 and 16 <= b <= 24 for a, b in pairs)


def test_unknown_outputs_parse():
    assert logic.parse_unknown("reset done\nunknown_outputs = 0\n") == 0
    assert logic.parse_unknown("unknown_outputs = 3\n") == 3
    with pytest.raises(logic.BenchError, match="0 'unknown_outputs"):
        logic.parse_unknown("reset done\n")
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.parse_unknown("unknown_outputs = x\n")


def test_reach_masks_of_the_test_fits():
    reachable, unreachable = logic.reach_masks(ROOT / "tests" / "cases" / "rnm_synthetic_tt.json")
    assert reachable == 0x1FF and unreachable == 0
    reachable, unreachable = logic.reach_masks(ROOT / "tests" / "cases" / "rnm_synthetic_short.json")
    # bands scaled to 0.62: band 7 tops out near 5.5 GHz at tap 0, so N = 23 and 24 are out of reach
    assert unreachable == 0b110000000
    assert reachable & unreachable == 0 and reachable & 1


def test_expected_codes_span_every_code():
    assert logic.expected_codes(ROOT / "tests" / "cases" / "logic_known_gain.json") == "012345677"


def test_expected_codes_need_the_gains(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "logic_known_gain.json").read_text())
    del data["gain_hz_per_v"]["3"]
    path = tmp_path / "gain.json"
    path.write_text(json.dumps(data))
    with pytest.raises(logic.BenchError, match="gain_hz_per_v"):
        logic.expected_codes(path)


def test_verilator_error_line_fails(tmp_path):
    image = tmp_path / "sim"
    image.write_text("#!/bin/sh\necho '%Error: logic_tb.sv:1: something broke'\necho 'failures = 0'\necho 'cases = 0'\n")
    image.chmod(0o755)
    with pytest.raises(run.RunError, match="error in"):
        run.run(image, "main", "fit.txt", tmp_path, "tt")


def test_command_for_each_simulator(tmp_path):
    assert run.command_for(tmp_path / "x.vvp") == ["vvp", "-n", str(tmp_path / "x.vvp")]
    assert run.command_for(tmp_path / "x") == [str(tmp_path / "x")]
    with pytest.raises(run.RunError, match="unknown simulator"):
        run.need_tools("xsim")


def test_jobs_cover_the_review_cases(tmp_path):
    jobs = logic.jobs_for(tmp_path / "image", tmp_path, logic.committed_fits())
    names = [(scenario, corner) for _, scenario, _, _, corner, _ in jobs]
    assert ("recal", "tt_on_ff_hot") in names and ("main", "tt") in names
    watched = {corner: plusargs.get("watch") for _, scenario, _, _, corner, plusargs in jobs if scenario == "startup"}
    assert watched == {"ss_hot": 20, "ff_cold": None, "ff_hot": 21, "reversed_band": 20}
    for _, scenario, _, _, corner, plusargs in jobs:
        assert Path(plusargs["expect"]).exists(), (scenario, corner)
    recal = [plusargs for _, scenario, _, _, _, plusargs in jobs if scenario == "recal"][0]
    assert Path(recal["other_expect"]).name == "expected_ff_hot.txt"
    corrected = [plusargs.get("correct_scale") for _, _, _, _, corner, plusargs in jobs if corner == "reversed_band"]
    assert corrected == [logic.CORRECT_SCALE]


def test_correction_case_needs_a_rejected_band(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "REVERSED_FIT", ROOT / "tests" / "cases" / "rnm_synthetic_tt.json")
    with pytest.raises(logic.BenchError, match="tests nothing"):
        logic.jobs_for(tmp_path / "image", tmp_path, logic.committed_fits())


def test_relock_checks_the_table(tmp_path, monkeypatch):
    # a stand-in simulator that keeps its arguments and reports one retarget off the table
    args = tmp_path / "args.txt"
    image = tmp_path / "sim"
    image.write_text(f"#!/bin/sh\necho \"$@\" > {args}\n"
                     "echo 'case relock_table: MISS  off the model'\\''s table: 16 to 17: band 5 code 5;'\n"
                     "echo 'failures = 1'\necho 'cases = 1'\n")
    image.chmod(0o755)
    monkeypatch.setattr(run, "shared_build", lambda *_args, **_kwargs: image)
    with pytest.raises(run.RunError, match="16 to 17: band 5 code 5"):
        run.relock(ROOT / "tests" / "cases" / "rnm_synthetic_tt.json", folder=tmp_path / "relock")
    expect = [arg for arg in args.read_text().split() if arg.startswith("+expect=")]
    assert len(expect) == 1
    assert Path(expect[0][len("+expect="):]).read_text() == \
        logic.table_text(logic.expected_table(ROOT / "tests" / "cases" / "rnm_synthetic_tt.json"))


@pytest.fixture(scope="module")
def icarus_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    image = run.build(folder, simulator="icarus")
    fit_text = run.convert(ROOT / "tests" / "cases" / "rnm_synthetic_tt.json", folder)
    return folder, image, fit_text


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "no_reach"])
def test_bench_fails_on_a_bad_expected_table(icarus_bench, damage):
    folder, image, fit_text = icarus_bench
    good = logic.write_expected(ROOT / "tests" / "cases" / "rnm_synthetic_tt.json", folder, "good")
    path = folder / f"expected_{damage}.txt"
    lines = good.read_text().splitlines()
    if damage == "short":
        path.write_text("\n".join(lines[:5]) + "\n")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:3] + [lines[3].replace(" ", " x", 1)] + lines[4:]) + "\n")
    elif damage == "no_reach":
        # the table as written before the correction mask was added
        path.write_text("\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in lines) + "\n")
    with pytest.raises(run.RunError):
        run.run(image, "known_gain", fit_text, folder, damage, expect=path, codes="012345677")
    log = (folder / f"known_gain_{damage}.log").read_text()
    assert ("cannot open" if damage == "missing" else "garbled") in log


def test_bench_needs_an_expected_table(icarus_bench):
    folder, image, fit_text = icarus_bench
    with pytest.raises(run.RunError):
        run.run(image, "known_gain", fit_text, folder, "none", codes="012345677")
    assert "no +expect=" in (folder / "known_gain_none.log").read_text()
