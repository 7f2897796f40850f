from types import SimpleNamespace

import numpy as np
import pytest

import agree
import fit
import lock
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


def test_step_ratio_up_inside_the_window():
    data = linear_fit([3.0, 3.5, 4.0, 4.5, 5.0, 5.8, 6.6, 7.4])
    assert agree.step_ratio(data, 4) == (21, pytest.approx(0.325, abs=1e-6))


def test_step_ratio_goes_down_when_up_leaves_the_window():
    # band 4 makes 5.0 GHz at 0.22 V, so 5.25 GHz would need 0.195 V
    data = linear_fit([4.2, 4.4, 4.6, 4.8, 3.7, 5.9, 6.7, 7.5])
    assert agree.step_ratio(data, 4)[0] == 19


class TestPumpSides:
    def test_n_step_up_drives_the_sink(self):
        # N + 1 needs more ring cycles a reference period, so the feedback falls late: up, the sink
        assert agree.n_step_side(21) == "sink"
        assert agree.n_step_side(19) == "source"
        with pytest.raises(agree.BenchFailure):
            agree.n_step_side(20)

    def test_reference_later_drives_the_source(self):
        assert agree.move_side(100e-12) == "source"
        assert agree.move_side(-100e-12) == "sink"
        with pytest.raises(agree.BenchFailure):
            agree.move_side(0.0)

    def test_phase_step_takes_the_other_side(self):
        for new_ratio, move_ps in ((21, 100.0), (21, -100.0), (19, 100.0), (19, -100.0)):
            move = agree.phase_move(new_ratio, move_ps)
            assert abs(move) == pytest.approx(100e-12)
            assert {agree.move_side(move), agree.n_step_side(new_ratio)} == {"sink", "source"}


class TestMergedFit:
    @staticmethod
    def setup_for(corner="tt"):
        table = lock.snalp_sim.corners()[corner]
        return SimpleNamespace(corner=corner, vdd=table["vdd"], temp=table["temp"],
                               res_scale=table["params"]["res_scale"], cap_scale=table["params"]["cap_scale"])

    def results(self, committed, band=4, code=3):
        volts = committed["pump"]["vctrl_v"]
        return {
            f"tuning_b{band}": [[v, f + 0.5] for v, f in committed["bands"][str(band)]],
            f"pump_c{code}": (np.array(volts), np.full(len(volts), 11.0), np.full(len(volts), 12.0)),
            "pfd": (30e-12, 34e-12, {"fb": agree.fit_blocks.BlindTime(41e-12, 45e-12),
                                     "ref": agree.fit_blocks.BlindTime(37e-12, 41e-12)}),
            "divider": 55e-12,
        }

    def test_measured_parts_replace_the_committed_ones(self):
        committed = fit.load("tt")
        preset = {"band": 4, "code": 3}
        data = agree.merged_fit(committed, self.setup_for(), preset, self.results(committed), "test")
        fit.check(data)
        assert data["bands"]["4"][0][1] == pytest.approx(committed["bands"]["4"][0][1] + 0.5)
        assert data["bands"]["3"] == committed["bands"]["3"]
        assert data["pump"]["sink_ua"]["3"][0] == 11.0 and data["pump"]["source_ua"]["3"][0] == 12.0
        assert data["pump"]["sink_ua"]["2"] == committed["pump"]["sink_ua"]["2"]
        assert data["pfd"]["reset_ps"] == pytest.approx(32.0)
        assert data["pfd"]["blind_ps"] == pytest.approx(43.0)
        assert data["divider"]["delay_ps"] == pytest.approx(55.0)
        assert data["ladder"] == committed["ladder"]
        assert committed["bands"]["4"] != data["bands"]["4"]

    def test_a_pump_sweep_on_other_points_fails(self):
        committed = fit.load("tt")
        results = self.results(committed)
        volts, sink, source = results["pump_c3"]
        results["pump_c3"] = (volts * 0.99, sink, source)
        with pytest.raises(agree.BenchFailure):
            agree.merged_fit(committed, self.setup_for(), {"band": 4, "code": 3}, results, "test")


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
    t = np.arange(0, 12e-9, 2e-12)
    columns = {name: np.zeros(t.size) for name in agree.lock.COLUMNS}
    columns["time"] = t
    # an edge inside the start-up is not counted
    columns["v(fb)"] = edges_wave(t, [1.2e-9, 5.05e-9, 9.06e-9])
    # vctrl 0.3 mV under C1's 0.3320 V at the first edge: the charge shares out to 0.3320 - 0.3/41 mV
    columns["v(xpll.vctrl)"] = np.full(t.size, 0.3317)
    columns["v(xpll.xlpf.nz)"] = np.full(t.size, 0.3320)
    write_run(tmp_path / "run", t, columns)
    edges, vstart = agree.start_state(tmp_path / "run", VDD, 40e-12, 1e-12)
    assert edges == pytest.approx((5.05e-9, 9.06e-9), abs=1e-13)
    assert vstart == pytest.approx(0.3320 - 0.3e-3 / 41, abs=1e-8)
    # C1 and C2 taken the other way round lands near vctrl instead
    assert agree.start_state(tmp_path / "run", VDD, 1e-12, 40e-12)[1] == pytest.approx(0.3317 + 0.3e-3 / 41, abs=1e-8)

    columns["v(fb)"] = edges_wave(t, [1.2e-9, 5.05e-9])
    write_run(tmp_path / "short", t, columns)
    with pytest.raises(lock.BenchFailure):
        agree.start_state(tmp_path / "short", VDD, 40e-12, 1e-12)
