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
