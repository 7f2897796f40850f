import numpy as np
import pytest

import agree
import loop
from measure import MeasureError
from snalp_sim import SimulationError

VDD = 0.7
PERIOD = 4e-9


def edges_wave(t, edges, width=1e-9, rise=10e-12):
    value = np.zeros(t.size)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def train(errors, start=20e-9):
    ref = start + PERIOD * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


# divide ratio codes

@pytest.mark.parametrize("n, codes", [(20, (1, 0)), (21, (1, 1)), (19, (0, 3)), (16, (0, 0)), (24, (2, 0))])
def test_ratio_codes(n, codes):
    assert agree.ratio_codes(n) == codes
    p_code, s_code = codes
    assert 4 * (4 + p_code) + s_code == n


@pytest.mark.parametrize("n", [15, 25])
def test_ratio_codes_outside_range(n):
    with pytest.raises(agree.BenchFailure):
        agree.ratio_codes(n)


# timing of the cases

def test_case_timing_phase_step():
    tpre, tref, tstep, tstop = agree.case_timing((18e-9, 22e-9), 100e-12, None, 40)
    assert tpre == 18e-9
    assert tref == pytest.approx(22.1e-9)
    assert tpre < tstep < tref
    # the last of 40 edges is tref + 39 periods, inside the run
    assert tref + 39 * PERIOD < tstop < tref + 40 * PERIOD


def test_case_timing_n_step():
    tpre, tref, tstep, tstop = agree.case_timing((18e-9, 22e-9), 0.0, 0, 40)
    assert tref == pytest.approx(22e-9)
    assert tstep == pytest.approx(24e-9)
    assert tref + 40 * PERIOD < tstop < tref + 41 * PERIOD


# step response

def test_step_response_known_answer():
    errors = [2e-12, -100e-12, -60e-12, -30e-12, -10e-12]
    ref, fb = train(errors)
    before, times, response = agree.step_response(ref, fb, ref[1] - PERIOD / 2, 4)
    assert before == pytest.approx(2e-12)
    assert times == pytest.approx(ref[1:])
    assert response * 1e12 == pytest.approx([-102, -62, -32, -12], abs=1e-6)


def test_step_response_starts_after_the_step_instant():
    errors = [0.0, 0.0, 200e-12, 360e-12, 480e-12]
    ref, fb = train(errors)
    # the step half a period after ref[1]: ref[1] is the edge before, the response starts at ref[2]
    before, times, response = agree.step_response(ref, fb, ref[1] + PERIOD / 2, 3)
    assert times[0] == pytest.approx(ref[2])
    assert response * 1e12 == pytest.approx([200, 360, 480], abs=1e-6)


def test_step_response_short_record_fails():
    ref, fb = train([0.0, -100e-12, -60e-12])
    with pytest.raises(MeasureError):
        agree.step_response(ref, fb, ref[1] - PERIOD / 2, 3)


def test_step_response_lost_feedback_edge_fails():
    ref, fb = train([0.0, -100e-12, -60e-12, -30e-12])
    with pytest.raises(MeasureError):
        agree.step_response(ref, np.delete(fb, 2), ref[1] - PERIOD / 2, 3)


def test_step_response_nothing_before_fails():
    ref, fb = train([-100e-12, -60e-12])
    with pytest.raises(MeasureError):
        agree.step_response(ref, fb, ref[0] - PERIOD / 2, 2)


# agreement figure

def test_agreement_known_answer():
    transistor = np.array([-100.0, -50.0, 0.0]) * 1e-12
    model = np.array([-90.0, -50.0, 5.0]) * 1e-12
    error_pct, peak, worst = agree.agreement(model, transistor)
    assert error_pct == pytest.approx(10.0)
    assert peak == pytest.approx(100e-12)
    assert worst == 0


def test_agreement_catches_factor_of_two_and_sign():
    transistor = np.array([-100.0, -60.0, -30.0]) * 1e-12
    assert agree.agreement(2 * transistor, transistor)[0] == pytest.approx(100.0)
    assert agree.agreement(-transistor, transistor)[0] == pytest.approx(200.0)


def test_agreement_catches_one_cycle_misalignment():
    response = np.array([-100.0, -80.0, -60.0, -45.0, -30.0, -20.0]) * 1e-12
    shifted = np.concatenate((response[1:], [-12e-12]))
    assert agree.agreement(shifted, response)[0] == pytest.approx(20.0)
    assert agree.agreement(response, response)[0] == 0.0


@pytest.mark.parametrize("differences, worst", [([3.0, 7.0], 1), ([7.0, 3.0], 0)])
def test_agreement_worst_in_both_orders(differences, worst):
    transistor = np.array([-100.0, -80.0]) * 1e-12
    model = transistor + np.array(differences) * 1e-12
    error_pct, _, index = agree.agreement(model, transistor)
    assert error_pct == pytest.approx(7.0)
    assert index == worst


@pytest.mark.parametrize("model, transistor", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
])
def test_agreement_bad_input_fails(model, transistor):
    with pytest.raises(MeasureError):
        agree.agreement(model, transistor)


# model record

RECORD = """fb 4000.000000 0.350000000
fb 8000.000000 0.350000000
ref 8000.000000 0.350000000
start 8000.000000 12100.000000
ref 12100.000000 0.350000000
fb 12001.000000 0.350100000
end 2 3
"""


def test_parse_model_edges():
    edges = agree.parse_model_edges(RECORD)
    assert edges["ref"] == pytest.approx([8e-9, 12.1e-9])
    assert edges["fb"] == pytest.approx([4e-9, 8e-9, 12.001e-9])
    assert edges["tpre"] == pytest.approx(8e-9)
    assert edges["tref"] == pytest.approx(12.1e-9)
    assert edges["tstep"] is None


@pytest.mark.parametrize("text", [
    RECORD.replace("end 2 3\n", ""),
    RECORD.replace("end 2 3", "end 3 3"),
    RECORD.replace("ref 12100.000000", "ref 12x00.000000"),
    RECORD.replace("start 8000.000000 12100.000000\n", ""),
    RECORD.replace("fb 4000.000000 0.350000000", "fb 4000.000000"),
])
def test_parse_model_edges_garbled_fails(text):
    with pytest.raises(MeasureError):
        agree.parse_model_edges(text)


# presets from a fit

def linear_fit(centres_ghz, slope_ghz_per_v=-10.0):
    grid = np.round(np.arange(0.20, 0.50 + 1e-9, 0.0125), 6)
    outside = [0.0, 0.1, 0.6, VDD]
    volts = sorted(list(grid) + outside)
    bands = {str(band): [[v, centre + slope_ghz_per_v * (v - 0.35)] for v in volts]
             for band, centre in enumerate(centres_ghz)}
    return {"bands": bands}


def test_preset_from_fit():
    data = linear_fit([3.0, 3.5, 4.0, 4.5, 5.0, 5.8, 6.6, 7.4])
    preset = agree.preset_from_fit(data, VDD)
    assert preset["band"] == 4
    assert preset["vctrl"] == pytest.approx(0.35, abs=1e-6)
    assert preset["kvco"] == pytest.approx(-10e9, rel=1e-6)
    assert preset["code"] == loop.code_for_gain(-10e9, 20, VDD)
    assert agree.step_ratio(data, 4) == (21, pytest.approx(0.325, abs=1e-6))


def test_step_ratio_goes_down_when_up_leaves_the_window():
    # band 4 makes 5.0 GHz at 0.22 V, so 5.25 GHz would need 0.195 V
    data = linear_fit([4.2, 4.4, 4.6, 4.8, 3.7, 5.9, 6.7, 7.5])
    assert agree.step_ratio(data, 4)[0] == 19


def test_preset_outside_every_band_fails():
    data = linear_fit([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7])
    with pytest.raises(agree.BenchFailure):
        agree.preset_from_fit(data, VDD)


# transistor waveform

def test_transistor_edges_and_missing_column(tmp_path):
    t = np.arange(0, 12e-9, 2e-12)
    ref = edges_wave(t, [2e-9, 6e-9, 10e-9])
    fb = edges_wave(t, [2.05e-9, 6.03e-9, 10.01e-9])
    columns = {name: np.zeros(t.size) for name in agree.lock.COLUMNS}
    columns.update({"time": t, "v(ref_clk)": ref, "v(fb)": fb})
    folder = tmp_path / "run"
    folder.mkdir()
    with open(folder / "agree.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))
    ref_edges, fb_edges = agree.transistor_edges(folder, VDD)
    assert ref_edges == pytest.approx([2e-9, 6e-9, 10e-9], abs=1e-13)
    assert (fb_edges - ref_edges) * 1e12 == pytest.approx([50, 30, 10], abs=0.1)

    del columns["v(fb)"]
    with open(folder / "agree.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))
    with pytest.raises(SimulationError):
        agree.transistor_edges(folder, VDD)


def test_preset_period():
    fb = [4.0e-9, 8.0e-9, 12.002e-9, 16.004e-9, 20.3e-9]
    assert agree.preset_period(fb, 16.004e-9) == pytest.approx(4.002e-9)
    with pytest.raises(MeasureError):
        agree.preset_period(fb, 5e-9)


def write_run(folder, t, columns):
    folder.mkdir(exist_ok=True)
    with open(folder / "agree.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))


def test_start_state(tmp_path):
    t = np.arange(0, 28e-9, 2e-12)
    columns = {name: np.zeros(t.size) for name in agree.lock.COLUMNS}
    columns["time"] = t
    # an edge inside the start-up is not counted
    columns["v(fb)"] = edges_wave(t, [14e-9, 18.05e-9, 22.06e-9])
    columns["v(xpll.vctrl)"] = 0.33 + 1e-3 * t / 20e-9
    write_run(tmp_path / "run", t, columns)
    edges, vctrl = agree.start_state(tmp_path / "run", VDD)
    assert edges == pytest.approx((18.05e-9, 22.06e-9), abs=1e-13)
    assert vctrl == pytest.approx(0.33 + 1e-3 * 18.05 / 20, abs=1e-7)

    columns["v(fb)"] = edges_wave(t, [14e-9, 18.05e-9])
    write_run(tmp_path / "short", t, columns)
    with pytest.raises(agree.BenchFailure):
        agree.start_state(tmp_path / "short", VDD)
