import sys

import pytest

import snalp_sim
from snalp_sim import SimulationError


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xpll.vco)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "simulation(s) aborted",
    "Warning: Dynamic gmin stepping failed",
    "tdelay failed: out of interval",
])
def test_fatal_lines_fail(line):
    with pytest.raises(SimulationError):
        snalp_sim.check_log(f"Circuit: * deck\n{line}\nNo. of Data Rows : 10\n")


def test_a_singular_matrix_inside_a_completed_stepping_passes_only_with_stepped_op():
    inside = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xcp.xp0.n3#t\n"
              "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
    before = ("Warning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
    for text in (inside, before):
        snalp_sim.check_log(text, stepped_op=True)
        with pytest.raises(SimulationError):
            snalp_sim.check_log(text)


@pytest.mark.parametrize("text", [
    # the stepping failed and nothing completed the point
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
    "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 10\n",
    # met during the analysis, after its data began
    "No. of Data Rows : 10\nWarning: singular matrix:  check node a\n",
    # a completion only for the next analysis's operating point
    "Warning: singular matrix:  check node a\nNo. of Data Rows : 10\nNote: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n",
])
def test_an_unresolved_singular_matrix_fails_with_stepped_op(text):
    with pytest.raises(SimulationError):
        snalp_sim.check_log(text, stepped_op=True)


def test_model_card_noise_passes():
    snalp_sim.check_log("Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored\n"
                        "No. of Data Rows : 10075\nTotal iterations = 34722\n")


def test_corner_header_carries_the_corner():
    header = snalp_sim.corner_header("ss_hot", seed=7)
    assert "7nm_SS.pm" in header
    assert ".temp 125" in header and ".param vdd=0.665" in header
    assert ".param res_scale=1.2" in header and ".param bank_scale=1.1" in header
    assert ".option seed=7" in header and "mismatch.sp" in header
    with pytest.raises(SimulationError):
        snalp_sim.corner_header("tt_warm")


def test_wrdata_columns_and_missing_ones(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    wave = snalp_sim.read_wrdata(path, ["time", "v(b)"])
    assert list(wave["v(b)"]) == [0.2, 0.4]
    with pytest.raises(SimulationError):
        snalp_sim.read_wrdata(path, ["v(c)"])
    with pytest.raises(SimulationError):
        snalp_sim.read_wrdata(tmp_path / "none.txt", ["time"])


RC_DECK = """* rc with a checkpoint
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.tran 1p 4n 0 10p
.control
stop when time > 1e-9
run
set wr_singlescale
wrdata part.txt v(b)
shell touch checkpoint.done
delete all
resume
wrdata whole.txt v(b)
.endc
.end
"""


class TestCheckpoint:
    def test_going_on_finishes_the_run(self, tmp_path):
        seen = []
        snalp_sim.run_deck(RC_DECK, tmp_path, "rc", checkpoint=lambda folder: seen.append(folder) or True)
        assert seen == [tmp_path]
        assert (tmp_path / "whole.txt").exists()
        ends = [float(line.split()[0]) for line in (tmp_path / "part.txt").read_text().splitlines()[-1:]]
        assert ends[0] == pytest.approx(1e-9, abs=20e-12)

    def test_a_false_answer_ends_the_run_there(self, tmp_path, monkeypatch):
        monkeypatch.setattr(snalp_sim, "POLL_S", 0.02)
        slow = RC_DECK.replace("4n 0 10p", "2000n 0 1p")
        snalp_sim.run_deck(slow, tmp_path, "rc", checkpoint=lambda folder: False)
        assert (tmp_path / "part.txt").exists()
        assert not (tmp_path / "whole.txt").exists()

    def test_cancel_raises(self, tmp_path):
        import threading
        cancel = threading.Event()
        cancel.set()
        with pytest.raises(snalp_sim.Cancelled):
            snalp_sim.run_deck(RC_DECK.replace("4n 0 10p", "400n 0 1p"), tmp_path, "rc", cancel=cancel)

    def test_pause_is_fatal_without_a_checkpoint(self):
        with pytest.raises(SimulationError):
            snalp_sim.check_log("doAnalyses: pause requested\n")
        snalp_sim.check_log("doAnalyses: pause requested\n", breakpoints=True)


def test_cpu_seconds_counts_children():
    import subprocess
    before = snalp_sim.cpu_seconds()
    subprocess.run([sys.executable, "-c", "x = 0\nfor i in range(3_000_000): x += i"], check=True)
    spent = snalp_sim.cpu_seconds() - before
    assert 0.05 < spent < 30


def test_run_time_prints_both(capsys):
    import time
    snalp_sim.print_run_time(time.time() - 2.0)
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("cpu_s = ")
    assert out[1].startswith("wall_s = ")
    assert 1.9 < float(out[1].split("=")[1]) < 10


STEPPED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n")


def test_stepped_operating_point_passes_only_once_completed():
    completed = STEPPED + "Note: Source stepping completed\nNo. of Data Rows : 10\n"
    snalp_sim.check_log(completed, stepped_op=True)
    with pytest.raises(SimulationError):
        snalp_sim.check_log(completed)
    with pytest.raises(SimulationError):
        snalp_sim.check_log(STEPPED + "Warning: source stepping failed\n", stepped_op=True)
    pseudo = STEPPED + "Warning: source stepping failed\nNote: Transient op started\n"
    snalp_sim.check_log(pseudo + "Note: Transient op finished successfully\n", stepped_op=True)
    with pytest.raises(SimulationError):
        snalp_sim.check_log(pseudo + "Error: Transient op failed, timestep too small\n", stepped_op=True)
    # a completion before the failure does not cover it
    with pytest.raises(SimulationError):
        snalp_sim.check_log("Note: Dynamic gmin stepping completed\n" + STEPPED, stepped_op=True)
