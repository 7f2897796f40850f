import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CASES = ROOT / "tests" / "cases" / "plots"


def draw(script, *arguments):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)], capture_output=True, text=True,
                          env={"MPLBACKEND": "Agg", "PATH": "/usr/bin:/bin"})


def is_png(path):
    return path.exists() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tuning_at_corners(tmp_path):
    out = tmp_path / "tuning.png"
    done = draw("tuning_corners.py", out, f"tt={CASES / 'tuning_small.csv'}", f"ss_hot={CASES / 'tuning_small.csv'}")
    assert done.returncode == 0, done.stderr
    assert is_png(out) and out.stat().st_size < 80_000


@pytest.mark.parametrize("script, argument", [("tuning_corners.py", "tt={}"), ("lock_corners.py", "tt={}")])
def test_missing_input_fails(tmp_path, script, argument):
    out = tmp_path / "plot.png"
    done = draw(script, out, argument.format(tmp_path / "absent.csv"))
    assert done.returncode != 0 and not out.exists()


def test_empty_tuning_fails(tmp_path):
    empty = tmp_path / "tuning.csv"
    empty.write_text("band,vctrl,f_ghz\n")
    assert draw("tuning_corners.py", tmp_path / "plot.png", f"tt={empty}").returncode != 0


def test_lock_corners(tmp_path):
    out = tmp_path / "lock.png"
    done = draw("lock_corners.py", out, f"tt={CASES / 'settle_small.csv'}", f"ff_hot={CASES / 'settle_small.csv'}")
    assert done.returncode == 0, done.stderr
    assert is_png(out)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_hot"), ("tt", "ff_hot", "ss_hot")])
def test_phase_noise_at_the_worst_corner(tmp_path, order):
    out = tmp_path / "noise.png"
    done = draw("phase_noise.py", "--worst", out, *[CASES / f"noise_{corner}.json" for corner in order])
    assert done.returncode == 0, done.stderr
    assert "worst corner ss_hot: 2.300" in done.stdout
    assert is_png(out)


def test_phase_noise_needs_tt_first(tmp_path):
    done = draw("phase_noise.py", "--worst", tmp_path / "noise.png", CASES / "noise_ss_hot.json")
    assert done.returncode != 0


def test_phase_noise_missing_estimate_fails(tmp_path):
    done = draw("phase_noise.py", "--worst", tmp_path / "noise.png", CASES / "noise_tt.json", tmp_path / "noise.json")
    assert done.returncode != 0 and "no noise estimate" in done.stderr
