import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import oscfit
from rnm import fittext

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "rnm_synthetic_tt.json"
PACKAGE = ROOT / "model" / "rnm" / "snalp_fit_pkg.sv"


def synthetic():
    return json.loads(SYNTHETIC.read_text())


def write(tmp_path, data, name="fit.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def test_synthetic_fit_converts(tmp_path):
    out = tmp_path / "fit.txt"
    fittext.convert(SYNTHETIC, out)
    words = out.read_text().split()
    assert words[:2] == ["snalp_fit_text", "2"] and words[-1] == "end"
    assert float(words[words.index("blind_ps") + 1]) == 90.0
    # band 0 at 0 V: 5.39744 GHz in Hz, and code 3 sink at 0.35 V in A
    assert float(words[words.index("band") + 4]) == pytest.approx(5.39744e9)
    fit = fittext.load(SYNTHETIC)
    assert fit["pump"]["sink_ua", 3][7] == pytest.approx(14.0 * np.tanh(0.35 / 0.06), abs=1e-4)
    assert fit["filter"] == [7500.0, 10.7e-12, 0.67e-12]


@pytest.mark.parametrize("damage, message", [
    (lambda d: d["bands"].pop("5"), "missing band 5"),
    (lambda d: d["bands"].__setitem__("2", d["bands"]["2"][:3]), "too few points"),
    (lambda d: d["bands"]["1"][4].__setitem__(1, "fast"), "not a number"),
    (lambda d: d["bands"].__setitem__("0", d["bands"]["0"][:-8]), "need 0 V to VDD"),
    (lambda d: d["bands"].__setitem__("3", d["bands"]["3"][::2]), "12.5 mV"),
    (lambda d: d["pump"]["sink_ua"].pop("7"), "missing '7'"),
    (lambda d: d["pump"]["source_ua"]["0"].pop(), "currents for"),
    (lambda d: d["ladder"]["taps_v"].pop(), "13"),
    (lambda d: d.pop("filter"), "missing 'filter'"),
    (lambda d: d["pfd"].__setitem__("reset_ps", -1.0), "positive"),
    (lambda d: d["pfd"].pop("blind_ps"), "missing 'blind_ps'"),
    (lambda d: d["pfd"].__setitem__("blind_ps", "slow"), "not a number"),
    (lambda d: d["pfd"].__setitem__("blind_ps", 0.0), "positive"),
    (lambda d: d["pfd"].__setitem__("blind_ps", 45.0), "below reset_ps"),
    (lambda d: d.__setitem__("vdd", float("nan")), "not a number"),
])
def test_garbled_fit_fails(tmp_path, damage, message):
    data = synthetic()
    damage(data)
    with pytest.raises(fittext.FitError, match=message):
        fittext.load(write(tmp_path, data))


def test_truncated_or_missing_file_fails(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(SYNTHETIC.read_text()[:5000])
    with pytest.raises(fittext.FitError, match="not valid JSON"):
        fittext.load(path)
    with pytest.raises(fittext.FitError, match="no such fit"):
        fittext.load(tmp_path / "absent.json")


def test_bands_only_fit_fails():
    # the first committed fit holds bands only
    data = synthetic()
    for key in ("pump", "pfd", "divider", "filter", "ladder", "comparator"):
        data.pop(key)
    with pytest.raises(fittext.FitError, match="missing 'pump'"):
        fittext.check(data)


PROBE = """
`timescale 1ps/1fs
module probe;
  import snalp_fit_pkg::*;
  string path;
  initial begin
    if (!$value$plusargs("fit=%s", path)) $fatal(1, "no fit");
    load(path);
    for (int k = 0; k < 29; k++)
      $display("probe %0.17g %0.17g %0.17g", 0.2 + 0.3 * k / 28.0, ring_hz(3, 0.2 + 0.3 * k / 28.0),
               pump_current(4, 0.2 + 0.3 * k / 28.0, 0));
    $display("tap %0.17g offset %0.17g", tap_voltage(15), comparator_offset_v);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    folder = tmp_path_factory.mktemp("probe")
    (folder / "probe.sv").write_text(PROBE)
    image = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(PACKAGE), str(folder / "probe.sv")], check=True)
    return folder, image


def run_probe(probe, text):
    folder, image = probe
    fit = folder / "fit.txt"
    fit.write_text(text)
    return subprocess.run(["vvp", "-n", str(image), f"+fit={fit}"], capture_output=True, text=True)


def test_model_reads_the_fit_as_oscfit_does(probe):
    result = run_probe(probe, fittext.to_text(fittext.load(SYNTHETIC)))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("probe")]
    assert len(rows) == 29
    data = synthetic()
    reference = oscfit.OscFit({int(b): [tuple(p) for p in pts] for b, pts in data["bands"].items()})
    pump_v = np.array(data["pump"]["vctrl_v"])
    sink = np.array(data["pump"]["sink_ua"]["4"]) * 1e-6
    for v, f, i in ((float(a), float(b), float(c)) for a, b, c in rows):
        assert f == pytest.approx(reference.frequency(3, v), rel=1e-9)
        assert i == pytest.approx(np.interp(v, pump_v, sink), rel=1e-9)
    last = [line for line in result.stdout.splitlines() if line.startswith("tap")][0].split()
    assert float(last[1]) == pytest.approx(0.5) and float(last[3]) == pytest.approx(2e-3)


@pytest.mark.parametrize("cut", ["truncate", "garble", "drop_band", "garble_blind", "blind_below_reset",
                                 "no_blind"])
def test_model_fails_loudly_on_a_bad_text(probe, cut):
    text = fittext.to_text(fittext.load(SYNTHETIC))
    if cut == "truncate":
        text = text[: len(text) // 2]
    elif cut == "garble":
        text = text.replace("reset_ps 60.0", "reset_ps sixty")
    elif cut == "garble_blind":
        text = text.replace("blind_ps 90.0", "blind_ps ninety")
    elif cut == "blind_below_reset":
        text = text.replace("blind_ps 90.0", "blind_ps 59.0")
    elif cut == "no_blind":
        text = text.replace("blind_ps 90.0\n", "")
    else:
        start = text.index("band 4 ")
        text = text[:start] + text[text.index("band 5 "):]
    result = run_probe(probe, text)
    assert "FIT ERROR" in result.stdout
    assert result.returncode != 0
    assert not any(line.startswith("probe ") for line in result.stdout.splitlines())
