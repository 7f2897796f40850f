import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

import oscfit
from rnm import fittext

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "model" / "rnm"
SYNTHETIC = ROOT / "tests" / "cases" / "rnm_synthetic_tt.json"
V_START = 0.35

# the blocks without the logic, driven by hand
PROBE = """
`timescale 1ps/1fs
module probe;
  import snalp_fit_pkg::*;
  logic ref_clk = 0, fb_drive = 0, pump_en = 0;
  logic [2:0] band = 4, code = 3;
  logic [1:0] p = 1, s = 0;
  real i_set = 0.0, g_set = 0.0, v_tap = 0.0, scale = 1.0, i_pump, dither = 0.0;
  real seg_t0, seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2;
  integer seg_id, count_length, ratio;
  integer count_loads, count_ends;
  logic fb, up, dn;
  string test, path;
  bit pump_test = 0;
  real i_total;
  real late_ps;
  string late;

  assign i_total = pump_test ? i_pump : i_set;

  rnm_filter #(.V_START(%(v_start)s)) filter (.i_pump(i_total), .g_ladder(g_set), .v_tap, .seg_t0, .seg_k0, .seg_klin,
    .seg_a1, .seg_l1, .seg_a2, .seg_l2, .seg_id);
  rnm_oscillator oscillator (.band, .seg_t0, .seg_k0, .seg_klin, .seg_a1, .seg_l1, .seg_a2, .seg_l2, .seg_id,
    .freq_scale(scale), .count_length, .count_loads, .count_ends);
  rnm_divider divider (.p, .s, .count_ends, .dither_ps(dither), .count_length, .count_loads, .fb, .ratio_loaded(ratio));
  rnm_detector_pump pump (.ref_clk, .fb(fb_drive), .code, .pump_en, .pump_open(1'b0), .seg_t0, .seg_k0, .seg_klin,
    .seg_a1, .seg_l1, .seg_a2, .seg_l2, .up, .dn, .i_pump);

  function automatic real vctrl();
    return segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
  endfunction

  always @(posedge fb) if (!pump_test) $display("fb %%0.6f", $realtime);
  always @(i_pump) if (pump_test) $display("pump %%0.6f %%0.9g %%b %%b", $realtime, i_pump, up, dn);
  always @(up or dn) if (test == "blind") $display("state %%0.6f %%b %%b", $realtime, up, dn);

  initial begin
    void'($value$plusargs("test=%%s", test));
    void'($value$plusargs("fit=%%s", path));
    pump_test = test == "pump" || test == "long";
    load(path);
    #1000;
    if (test == "filter") begin
      i_set = 10e-6;
      #2000 $display("v %%0.6f %%0.12g", $realtime, vctrl());
      #48000 $display("v %%0.6f %%0.12g", $realtime, vctrl());
      #150000 $display("v %%0.6f %%0.12g", $realtime, vctrl());
    end else if (test == "ladder") begin
      v_tap = 0.30;
      g_set = 1.0 / ladder_ohm;
      #100000 $display("v %%0.6f %%0.12g", $realtime, vctrl());
      #9900000 $display("v %%0.6f %%0.12g", $realtime, vctrl());
    end else if (test == "ring") begin
      #20000 scale = 1.01;
      #20000;
    end else if (test == "pump") begin
      pump_en = 1;
      #1000 ref_clk = 1;
      #100 fb_drive = 1;
      #1000 ref_clk = 0;
      fb_drive = 0;
      #1000;
    end else if (test == "blind") begin
      // one input leads, the other resets both at 2100 ps, and the first comes again late_ps after that
      void'($value$plusargs("late=%%s", late));
      void'($value$plusargs("late_ps=%%f", late_ps));
      #1000 if (late == "ref") ref_clk = 1; else fb_drive = 1;
      #50 if (late == "ref") ref_clk = 0; else fb_drive = 0;
      #50 if (late == "ref") fb_drive = 1; else ref_clk = 1;
      #(late_ps) if (late == "ref") ref_clk = 1; else fb_drive = 1;
      #1000;
    end else if (test == "long") begin
      code = 7;
      pump_en = 1;
      #1000 ref_clk = 1;
      #4000 fb_drive = 1;
      #1000;
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    folder = tmp_path_factory.mktemp("models")
    (folder / "probe.sv").write_text(PROBE % {"v_start": V_START})
    fittext.convert(SYNTHETIC, folder / "fit.txt")
    sources = [str(MODELS / name) for name in ("snalp_fit_pkg.sv", "rnm_filter.sv", "rnm_oscillator.sv",
                                                "rnm_divider.sv", "rnm_detector_pump.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "probe.vvp")] + sources + [str(folder / "probe.sv")],
                   check=True)
    return folder


def run(probe, test):
    result = subprocess.run(["vvp", "-n", str(probe / "probe.vvp"), f"+test={test}", f"+fit={probe / 'fit.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in result.stdout.splitlines()]


def fit():
    return fittext.load(SYNTHETIC)


def exact(t, current, g=0.0, v_tap=0.0):
    """vctrl of the R-C1-C2 filter from V_START, by the matrix exponential."""
    r, c1, c2 = fit()["filter"]
    a = np.array([[-(1 / r + g) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    b = np.array([(current + g * v_tap) / c2, 0.0])
    big = np.zeros((3, 3))
    big[:2, :2], big[:2, 2] = a, b
    return (expm(big * t) @ np.array([V_START, V_START, 1.0]))[0]


def test_filter_under_a_constant_current(probe):
    rows = [(float(row[1]), float(row[2])) for row in run(probe, "filter") if row[0] == "v"]
    assert len(rows) == 3
    r, c1, c2 = fit()["filter"]
    for t_ps, v in rows:
        assert v == pytest.approx(exact((t_ps - 1000) * 1e-12, 10e-6), abs=1e-9)
    # first 2 ns ride on C2 alone, the end on C1 + C2
    assert (rows[0][1] - V_START) == pytest.approx(10e-6 * 2e-9 / c2, rel=0.2)
    slope = (rows[2][1] - rows[1][1]) / 150e-9
    assert slope == pytest.approx(10e-6 / (c1 + c2), rel=0.01)


def test_ladder_pulls_vctrl_to_its_tap(probe):
    rows = [(float(row[1]), float(row[2])) for row in run(probe, "ladder") if row[0] == "v"]
    g = 1 / fit()["source_ohm"]
    assert rows[0][1] == pytest.approx(exact(100e-9, 0.0, g, 0.30), abs=1e-9)
    assert V_START > rows[0][1] > 0.30
    assert rows[1][1] == pytest.approx(0.30, abs=1e-6)


def test_ring_and_divider_period(probe):
    edges = [float(row[1]) for row in run(probe, "ring") if row[0] == "fb"]
    curves = oscfit.OscFit(fit()["bands"])
    period_ps = 20 / curves.frequency(4, V_START) * 1e12
    periods = np.diff(edges)
    before = periods[(np.array(edges[1:]) < 21000)]
    after = periods[(np.array(edges[:-1]) > 21500)]
    assert len(before) >= 3 and len(after) >= 3
    assert np.allclose(before, period_ps, atol=1e-3)
    assert np.allclose(after, period_ps / 1.01, atol=1e-3)
    # the first edge: one count from the load at 0 ns, plus the divider's delay
    assert edges[0] == pytest.approx(period_ps + fit()["delay_ps"], abs=1e-3)


def test_detector_steers_the_sink_when_the_reference_is_early(probe):
    rows = [(float(t), float(i), up, dn) for kind, t, i, up, dn in
            (row for row in run(probe, "pump") if row[0] == "pump")]
    data = fit()
    pump_v = np.array(data["pump_vctrl"])
    sink = np.interp(V_START, pump_v, np.array(data["pump"]["sink_ua", 3])) * 1e-6
    # reference at 2 ns, fb 100 ps later: sink alone, then both, then off one reset width after fb
    assert rows[0][0] == pytest.approx(2000) and rows[0][2:] == ("1", "0")
    # the current is taken a few mV ahead, where the table is flat
    assert rows[0][1] == pytest.approx(-sink, rel=1e-3)
    both = [row for row in rows if row[2:] == ("1", "1")]
    assert both and both[0][0] == pytest.approx(2100)
    off = [row for row in rows if row[2:] == ("0", "0")]
    assert off[0][0] == pytest.approx(2100 + data["reset_ps"]) and off[0][1] == 0.0


def blind_states(probe, late, late_ps):
    result = subprocess.run(["vvp", "-n", str(probe / "probe.vvp"), "+test=blind", f"+fit={probe / 'fit.txt'}",
                             f"+late={late}", f"+late_ps={late_ps}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # the initial values at 0 ps are left out
    return [(float(row[1]), row[2], row[3]) for row in (line.split() for line in result.stdout.splitlines())
            if row and row[0] == "state" and float(row[1]) > 0]


@pytest.mark.parametrize("late", ["ref", "fb"])
def test_detector_ignores_edges_inside_its_blind_time(probe, late):
    # The synthetic fit resets in 60 ps and is blind for 90 ps, both from the resetting edge at 2100 ps.
    data = fit()
    reset, blind = data["reset_ps"], data["blind_ps"]
    assert blind - reset > 20
    lead = ("1", "0") if late == "ref" else ("0", "1")
    cleared = [(2000.0, *lead), (2100.0, "1", "1"), (2100.0 + reset, "0", "0")]

    # after the outputs have cleared but inside the blind time: lost
    states = blind_states(probe, late, blind - 10)
    assert [(pytest.approx(t), up, dn) for t, up, dn in states] == cleared

    # just after it: the late input sets its own output and holds it
    states = blind_states(probe, late, blind + 5)
    assert [(pytest.approx(t), up, dn) for t, up, dn in states] == cleared + [(2100.0 + blind + 5, *lead)]


def steep_fit(folder):
    """The synthetic fit with both sides' currents falling linearly to 0 A at 0 V and VDD."""
    data = json.loads(SYNTHETIC.read_text())
    vctrl = np.array(data["pump"]["vctrl_v"])
    top = vctrl[-1]
    for code in data["pump"]["sink_ua"]:
        full = 4.0 * (int(code) + 1)
        data["pump"]["sink_ua"][code] = list(full * vctrl / top)
        data["pump"]["source_ua"][code] = list(full * (1 - vctrl / top))
    path = folder / "steep.json"
    path.write_text(json.dumps(data))
    fittext.convert(path, folder / "steep.txt")
    return fittext.load(path)


def test_long_pulse_follows_vctrl(probe):
    # 16 uA at code 7 and 0.35 V, falling with vctrl: a 4 ns sink pulse ends near 0.29 V, about 17%
    # under its starting current
    data = steep_fit(probe)
    result = subprocess.run(["vvp", "-n", str(probe / "probe.vvp"), "+test=long", f"+fit={probe / 'steep.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [(float(row[1]) * 1e-12, float(row[2]), row[3]) for row in
            (line.split() for line in result.stdout.splitlines()) if row and row[0] == "pump"]
    assert rows, result.stdout
    sink_alone = [row for row in rows if row[2] == "1"]
    start, stop = sink_alone[0][0], 6e-9
    assert start == pytest.approx(2e-9)
    times = np.array([t for t, _, _ in rows if start <= t < stop - 1e-15] + [stop])
    currents = np.array([i for t, i, _ in rows if start <= t < stop - 1e-15])
    charge = float(np.sum(currents * np.diff(times)))

    r, c1, c2 = data["filter"]
    vctrl, sink = np.array(data["pump_vctrl"]), np.array(data["pump"]["sink_ua", 7]) * 1e-6
    v2 = v1 = V_START
    exact_charge, steps = 0.0, 40000
    dt = (stop - start) / steps
    for _ in range(steps):
        i = -np.interp(v2 + 0.5 * dt * (-np.interp(v2, vctrl, sink) - (v2 - v1) / r) / c2, vctrl, sink)
        v2, v1 = v2 + dt * (i - (v2 - v1) / r) / c2, v1 + dt * (v2 - v1) / (r * c1)
        exact_charge += i * dt
    held = -np.interp(V_START, vctrl, sink) * (stop - start)
    assert v2 < 0.3
    assert charge == pytest.approx(exact_charge, rel=0.002)
    assert abs(held / exact_charge - 1) > 0.08
    # steps shorten where vctrl moves fast: the first nanosecond takes more of them than the last
    assert np.sum(times[:-1] < start + 1e-9) > np.sum(times[:-1] >= stop - 1e-9)
