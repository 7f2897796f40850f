import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402
import bias_measure as bm  # noqa: E402
import snalp_sim  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(2, 11, 9 * 40 + 1)


def poles(frequency, dc_gain, *corners):
    s = 2j * np.pi * np.asarray(frequency)
    gain = np.full(s.shape, dc_gain, dtype=complex)
    for corner in corners:
        gain /= 1 + s / (2 * np.pi * corner)
    return gain


# two poles
def test_two_pole_crossover_and_phase_margin():
    dc_gain, p1, p2 = 1000.0, 10e3, 20e6
    # |T| = 1 solves a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc_gain ** 2
    expected = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(expected / p1) + np.arctan(expected / p2))
    crossing, phase_margin = bm.crossover(FREQUENCY, poles(FREQUENCY, dc_gain, p1, p2))
    assert crossing == pytest.approx(expected, rel=0.005)
    assert phase_margin == pytest.approx(margin, abs=0.2)
    assert 40 < margin < 70


def test_two_pole_has_no_gain_margin_inside_the_sweep():
    with pytest.raises(MeasureError, match="never reaches -180"):
        bm.margins(FREQUENCY, poles(FREQUENCY, 1000.0, 10e3, 20e6))


# three equal poles: -180 deg at sqrt(3) p, where |T| = A / 8
def test_three_pole_margins():
    dc_gain, corner = 4.0, 3e6
    result = bm.margins(FREQUENCY, poles(FREQUENCY, dc_gain, corner, corner, corner))
    ratio = np.sqrt(dc_gain ** (2 / 3) - 1)
    assert result.crossover_hz == pytest.approx(corner * ratio, rel=0.005)
    assert result.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=0.2)
    assert result.gain_margin_db == pytest.approx(20 * np.log10(8 / dc_gain), abs=0.05)
    assert result.phase_crossover_hz == pytest.approx(np.sqrt(3) * corner, rel=0.005)
    assert result.dc_gain_db == pytest.approx(20 * np.log10(dc_gain), abs=1e-3)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not near 0"):
        bm.crossover(FREQUENCY, -poles(FREQUENCY, 1000.0, 10e3, 20e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="no crossover"):
        bm.crossover(FREQUENCY, poles(FREQUENCY, 0.8, 10e3))
    with pytest.raises(MeasureError, match="sweep's top"):
        bm.crossover(FREQUENCY, poles(FREQUENCY, 1e6, 1e6))


def test_second_crossover_fails():
    gain = poles(FREQUENCY, 1000.0, 10e3)
    gain[FREQUENCY > 1e9] *= 1e4
    with pytest.raises(MeasureError, match="again"):
        bm.crossover(FREQUENCY, gain)


def test_sweep_input_is_checked():
    gain = poles(FREQUENCY, 1000.0, 10e3, 20e6)
    with pytest.raises(MeasureError):
        bm.crossover(FREQUENCY[::-1], gain)
    with pytest.raises(MeasureError):
        bm.crossover(FREQUENCY[:-1], gain)
    gain[5] = np.nan
    with pytest.raises(MeasureError):
        bm.crossover(FREQUENCY, gain)


# double injection on a unilateral loop: a driver of open-circuit gain -A and output
# impedance z_out at the return node, a load z_load on the driving node
def injections(gain, z_load, z_out):
    # 1 V from the return node to the driving node
    v_drive = 1 / (1 + gain + z_out / z_load)
    v_return = v_drive - 1
    # 1 A into the joined node
    v_node = 1 / (1 / z_load + (1 + gain) / z_out)
    return v_return, v_drive, 1 - v_node / z_load


@pytest.mark.parametrize("z_load, z_out", [(50e3, 2e3), (2e3, 50e3)])
def test_double_injection_recovers_the_loop_gain(z_load, z_out):
    s = 2j * np.pi * np.logspace(3, 10, 15)
    gain = 300 / (1 + s / 1e6) / (1 + s / 3e9)
    z_load = z_load / (1 + s * z_load * 20e-15)
    z_out = z_out / (1 + s * z_out * 5e-15)
    v_return, v_drive, i_return = injections(gain, z_load, z_out)
    expected = gain * z_load / (z_load + z_out)
    assert bm.loop_gain(v_return, v_drive, i_return) == pytest.approx(expected, rel=1e-9)
    # neither injection alone gives it
    assert not np.allclose(-v_return / v_drive, expected, rtol=0.01)


def test_double_injection_refuses_bad_input():
    with pytest.raises(MeasureError):
        bm.loop_gain([1.0, np.nan], [1.0, 1.0], [0.5, 0.5])
    with pytest.raises(MeasureError):
        bm.loop_gain([1.0, 2.0], [1.0], [0.5, 0.5])


# start-up
SUPPLY = 0.7
RES_SCALE = 1.2
SETTLED = 3.5e-6


def ramp_run(ramp, tau, stop, drift=0.0, final=1.0, step=0.1e-9, origin=0.0):
    """VDD ramping linearly, then I0 rising to final * SETTLED with time constant tau after the ramp."""
    time = np.arange(0, stop + step / 2, step)
    vdd = SUPPLY * np.clip(time / ramp, 0, 1)
    current = final * SETTLED * (1 - np.exp(-np.clip(time - ramp, 0, None) / tau))
    current += drift * SETTLED * time / stop
    x = vdd - current * bm.UNIT_COPIES * bm.UNIT_OHMS * RES_SCALE
    return time + origin, vdd, x


def test_start_time_of_an_exponential():
    ramp, tau = 1e-6, 20e-9
    time, vdd, x = ramp_run(ramp, tau, 1.4e-6)
    expected = (1 - bm.SUPPLY_SHARE) * ramp + tau * np.log(1 / bm.BAND)
    assert bm.start_time(time, vdd, x, RES_SCALE, SETTLED, SUPPLY) == pytest.approx(expected, abs=0.3e-9)
    # the time origin does not matter, only VDD's arrival
    shifted = bm.start_time(time + 50e-9, vdd, x, RES_SCALE, SETTLED, SUPPLY)
    assert shifted == pytest.approx(expected, abs=0.3e-9)


def test_start_time_refuses_swapped_or_reversed_waveforms():
    time, vdd, x = ramp_run(100e-12, 10e-9, 400e-9)
    with pytest.raises(MeasureError):
        bm.start_time(time, x, vdd, RES_SCALE, SETTLED, SUPPLY)
    with pytest.raises(MeasureError):
        bm.start_time(time[::-1], vdd[::-1], x[::-1], RES_SCALE, SETTLED, SUPPLY)


def test_start_time_refuses_a_drifting_run():
    # inside the band at the end, but 0.5% over the run
    time, vdd, x = ramp_run(100e-12, 10e-9, 400e-9, drift=0.005 * 4)
    with pytest.raises(MeasureError, match="not settled"):
        bm.start_time(time, vdd, x, RES_SCALE, SETTLED * 1.01, SUPPLY)


def test_start_time_refuses_a_run_that_never_settles():
    time, vdd, x = ramp_run(100e-12, 10e-9, 400e-9, final=0.97)
    with pytest.raises(MeasureError, match="outside 1%"):
        bm.start_time(time, vdd, x, RES_SCALE, SETTLED, SUPPLY)
    with pytest.raises(MeasureError, match="supply"):
        bm.start_time(time, vdd * 0.9, x, RES_SCALE, SETTLED, SUPPLY)


# ngspice output
def test_parse_prints():
    text = "Doing analysis\nv(xbias.x) = 3.493000e-01\n@n.xbias.nc1a[ids] = 4.6e-07\nother = 1\n"
    got = bm.parse_prints(text, ["v(xbias.x)", "@n.xbias.nc1a[ids]"])
    assert got == {"v(xbias.x)": 0.3493, "@n.xbias.nc1a[ids]": 4.6e-7}


@pytest.mark.parametrize("text", ["v(x) = nan\n", "v(x) = 1.2.3\n", "v(x) =\n", "",
                                  "v(x) = 1.0\nv(x) = 1.0\n"])
def test_parse_prints_refuses_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        bm.parse_prints(text, ["v(x)"])


def test_read_columns(tmp_path):
    real = tmp_path / "real.txt"
    real.write_text(" time v(vdd) v(x)\n 0.0 0.0 0.0\n 1e-9 0.7 0.35\n")
    got = bm.read_columns(real, ["v(x)"])
    assert got["scale"] == pytest.approx([0, 1e-9])
    assert got["v(x)"] == pytest.approx([0, 0.35])
    pairs = tmp_path / "complex.txt"
    pairs.write_text(" frequency a a b b\n 1e3 1 2 3 4\n 1e4 5 6 7 8\n")
    got = bm.read_columns(pairs, ["a", "b"], complex_values=True)
    assert got["b"] == pytest.approx([3 + 4j, 7 + 8j])


@pytest.mark.parametrize("body", ["1e-9 0.7 nan\n", "1e-9 0.7 0.3.5\n", "1e-9 0.7\n", ""])
def test_read_columns_refuses_garbled(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd) v(x)\n 0.0 0.0 0.0\n" + body)
    if not body:
        path.write_text(" time v(vdd) v(x)\n")
    with pytest.raises(MeasureError):
        bm.read_columns(path, ["v(x)"])


def test_read_columns_refuses_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bm.read_columns(tmp_path / "none.txt", ["v(x)"])
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd)\n 0.0 0.0\n")
    with pytest.raises(MeasureError, match="no single column"):
        bm.read_columns(path, ["v(x)"])


# loop cut in the cell text
CELL = """.subckt amp out in vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=1 ; input
N2 out out vdd vdd pmos_lvt l=20n nfin=1
R1 in out 1k
.ends
"""


def test_cut_moves_the_gate_and_adds_the_probes():
    loop = bias.Loop("test", "amp", "xamp", ("N1",), "in")
    cut = bias.cut_loop(CELL, loop)
    assert "N1 out in_loop vss vss nmos_lvt l=20n nfin=1 ; input" in cut
    assert "Vprobe in_loop in dc 0 ac 0" in cut and "Iprobe vss in_loop dc 0 ac 0" in cut
    assert cut.index("Iprobe") < cut.index(".ends")


@pytest.mark.parametrize("gates, node, text", [(("N3",), "in", CELL), (("N2",), "in", CELL),
                                               (("N1",), "in", CELL + CELL),
                                               (("N1",), "in", CELL.replace("R1 in out", "R1 out out"))])
def test_cut_fails_unless_found_exactly(gates, node, text):
    with pytest.raises(snalp_sim.SimulationError):
        bias.cut_loop(text, bias.Loop("test", "amp", "xamp", gates, node))
