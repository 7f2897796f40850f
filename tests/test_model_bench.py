import copy
import importlib.util
import json
from pathlib import Path

import pytest

import loop

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
R, C1, C2 = 7.5e3, 10.7e-12, 0.27e-12


def straight_fit(gain_ghz_per_v=-8.0, unit_ua=3.5, delay_ps=0.0):
    """Eight straight bands and a pump whose current is unit_ua (code + 1) at every vctrl."""
    volts = [round(0.0125 * k, 4) for k in range(57)]
    bands = {str(b): [[v, 6.0 + 0.3 * b + gain_ghz_per_v * (v - 0.35)] for v in volts] for b in range(8)}
    pump_volts = [0.0, 0.2, 0.35, 0.5, 0.7]
    current = {str(c): [unit_ua * (c + 1)] * len(pump_volts) for c in range(8)}
    return {"bands": bands, "pump": {"vctrl_v": pump_volts, "source_ua": copy.deepcopy(current),
                                     "sink_ua": copy.deepcopy(current)},
            "divider": {"delay_ps": delay_ps}}


def arrivals(codes):
    return {n: {"band": 4, "code": code, "vctrl": 0.35} for n, code in codes.items()}


# worst picks

def per_n_table(values):
    return {n: {"bw_low": low, "bw_high": high, "pm": pm} for n, (low, high, pm) in values.items()}


def test_worst_picks_each_row_in_one_order():
    worst = bench.worst_rows(per_n_table({16: (6.5e6, 12e6, 60.0), 20: (7.0e6, 14e6, 55.0), 24: (8e6, 11e6, 65.0)}))
    assert worst["bw_min"] == (6.5e6, 16)
    assert worst["bw_max"] == (14e6, 20)
    assert worst["pm_min"] == (55.0, 20)


def test_worst_picks_each_row_in_the_other_order():
    worst = bench.worst_rows(per_n_table({16: (8e6, 11e6, 65.0), 20: (7.0e6, 14e6, 55.0), 24: (6.5e6, 12e6, 60.0)}))
    assert worst["bw_min"] == (6.5e6, 24)
    assert worst["bw_max"] == (14e6, 20)
    assert worst["pm_min"] == (55.0, 20)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.ModelError):
        bench.worst_rows({})


# measured current and true gain

def test_pump_sides_are_read_apart():
    data = straight_fit()
    data["pump"]["sink_ua"]["3"] = [10.0] * 5
    data["pump"]["source_ua"]["3"] = [18.0] * 5
    assert bench.pump_sides(data, 3, 0.35) == pytest.approx((10e-6, 18e-6))


@pytest.mark.parametrize("sink_ua, source_ua", [(10.0, 18.0), (18.0, 10.0)])
def test_rows_take_the_weaker_side_low_and_the_stronger_high(sink_ua, source_ua):
    data = straight_fit()
    data["pump"]["sink_ua"]["3"] = [sink_ua] * 5
    data["pump"]["source_ua"]["3"] = [source_ua] * 5
    rows = bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2)[20]
    weak = loop.loop_rows(10e-6, -8e9, 20, R, C1, C2, loop.REF_PERIOD / 2)
    strong = loop.loop_rows(18e-6, -8e9, 20, R, C1, C2, loop.REF_PERIOD / 2)
    assert rows["weak_side"] == ("sink" if sink_ua < source_ua else "source")
    assert rows["icp"] == pytest.approx(10e-6)
    assert rows["bw_low"] == pytest.approx(weak["bw_low"], rel=1e-6)
    assert rows["pm"] == pytest.approx(weak["pm"], rel=1e-6)
    assert rows["bw_high"] == pytest.approx(strong["bw_high"], rel=1e-6)
    mean = loop.loop_rows(14e-6, -8e9, 20, R, C1, C2, loop.REF_PERIOD / 2)
    assert rows["bw_low"] < 0.85 * mean["bw_low"] and rows["bw_high"] > 1.1 * mean["bw_high"]


def test_rows_use_the_measured_current_and_the_tables_gain():
    data = straight_fit(gain_ghz_per_v=-8.0, unit_ua=3.5)
    rows = bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2)[20]
    expected = loop.loop_rows(14e-6, -8e9, 20, R, C1, C2, loop.REF_PERIOD / 2)
    assert rows["icp"] == pytest.approx(14e-6)
    assert rows["kvco"] == pytest.approx(-8e9, rel=1e-6)
    assert rows["weak"]["crossover"] == pytest.approx(expected["crossover"], rel=1e-6)
    assert rows["pm"] == pytest.approx(expected["pm"], rel=1e-6)


def test_doubled_pump_current_raises_the_bandwidth():
    nominal = bench.rows_over_n(arrivals({20: 3}), straight_fit(unit_ua=3.5), R, C1, C2)[20]
    doubled = bench.rows_over_n(arrivals({20: 3}), straight_fit(unit_ua=7.0), R, C1, C2)[20]
    halved = bench.rows_over_n(arrivals({20: 3}), straight_fit(unit_ua=1.75), R, C1, C2)[20]
    assert doubled["icp"] == pytest.approx(2 * nominal["icp"])
    assert doubled["weak"]["crossover"] > 1.5 * nominal["weak"]["crossover"]
    assert doubled["bw_high"] > 1.5 * nominal["bw_high"]
    assert halved["bw_low"] < nominal["bw_low"] / 1.5


def test_divider_delay_lowers_the_margin():
    plain = bench.rows_over_n(arrivals({20: 3}), straight_fit(), R, C1, C2)[20]
    late = bench.rows_over_n(arrivals({20: 3}), straight_fit(delay_ps=400.0), R, C1, C2)[20]
    assert late["pm"] < plain["pm"] - 0.5


def test_rows_take_the_gain_at_the_settled_vctrl():
    data = straight_fit()
    # band 2 twice as steep above 0.35 V: the gain read must be the one where the loop settled
    data["bands"]["2"] = [[v, 6.0 - 8.0 * (v - 0.35) if v <= 0.35 else 6.0 - 16.0 * (v - 0.35)]
                          for v, _ in data["bands"]["2"]]
    low = bench.rows_over_n({20: {"band": 2, "code": 3, "vctrl": 0.30}}, data, R, C1, C2)[20]
    high = bench.rows_over_n({20: {"band": 2, "code": 3, "vctrl": 0.42}}, data, R, C1, C2)[20]
    assert low["kvco"] == pytest.approx(-8e9, rel=0.02)
    assert high["kvco"] == pytest.approx(-16e9, rel=0.02)


# missing or garbled input

def test_fit_without_pump_fails():
    data = straight_fit()
    del data["pump"]
    with pytest.raises(bench.ModelError, match="pump"):
        bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2)


def test_pump_without_the_code_fails():
    data = straight_fit()
    del data["pump"]["sink_ua"]["5"]
    with pytest.raises(bench.ModelError, match="code 5"):
        bench.pump_sides(data, 5, 0.35)


def test_vctrl_outside_the_pump_table_fails():
    with pytest.raises(bench.ModelError, match="outside"):
        bench.pump_sides(straight_fit(), 3, 0.9)


def test_no_arrivals_fails():
    with pytest.raises(bench.ModelError):
        bench.rows_over_n({}, straight_fit(), R, C1, C2)


# supply step

def test_supply_step_scales_with_the_pushing_and_gives_the_hold_step():
    data = straight_fit()
    per_n = bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2)
    peak, when, hold = bench.supply_step(19e9, per_n, data, R, C1, C2)
    expected, _ = loop.frequency_step_error(190e6, 14e-6, -8e9, 20, R, C1, C2, bench.loop_delay(data))
    assert peak == pytest.approx(expected, rel=1e-9) and peak > 0 and when > 0
    assert hold == pytest.approx(0.010 * 30e-12 / peak, rel=1e-9)
    falling, _, _ = bench.supply_step(-38e9, per_n, data, R, C1, C2)
    assert falling == pytest.approx(-2 * peak, rel=1e-9)


def test_supply_step_takes_the_weaker_side():
    data = straight_fit()
    data["pump"]["source_ua"]["3"] = [7.0] * 5
    per_n = bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2)
    peak, _, _ = bench.supply_step(19e9, per_n, data, R, C1, C2)
    expected, _ = loop.frequency_step_error(190e6, 7e-6, -8e9, 20, R, C1, C2, bench.loop_delay(data))
    assert peak == pytest.approx(expected, rel=1e-9)


def test_supply_step_without_n20_or_pushing_fails():
    data = straight_fit()
    with pytest.raises(bench.ModelError):
        bench.supply_step(19e9, bench.rows_over_n(arrivals({16: 3}), data, R, C1, C2), data, R, C1, C2)
    with pytest.raises(bench.ModelError):
        bench.supply_step(0.0, bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2), data, R, C1, C2)
    with pytest.raises(bench.ModelError):
        bench.supply_step(float("nan"), bench.rows_over_n(arrivals({20: 3}), data, R, C1, C2), data, R, C1, C2)


# drifted table

def committed_fit():
    return json.loads((ROOT / "model" / "params" / "tt.json").read_text())


def test_drift_moves_the_lock_point_by_the_shift():
    data = committed_fit()
    moved = bench.drifted(data, 0.155)
    before = bench.tuning(data)
    after = bench.tuning(moved)
    target = before.frequency(4, 0.30)
    assert after.frequency(4, 0.455) == pytest.approx(target, rel=1e-3)
    assert moved["pump"] == data["pump"]


def test_far_condition_of_each_corner():
    assert bench.opposite(0.70, 25) == (0.735, 125)
    assert bench.opposite(0.665, 125) == (0.735, -40)
    assert bench.opposite(0.735, -40) == (0.665, 125)
    assert bench.opposite(0.735, 125) == (0.665, -40)


def test_far_header_replaces_supply_and_temperature():
    header = "* ss_hot\n.include models.pm\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n"
    text = bench.opposite_header(header, 0.735, -40)
    assert ".temp -40\n" in text and ".param vdd=0.735\n" in text
    assert ".temp 125" not in text and "vdd=0.665" not in text and ".param res_scale=1.2" in text
    with pytest.raises(bench.ModelError):
        bench.opposite_header("* tt\n.param vdd=0.7\n", 0.735, 125)


def test_point_on_a_falling_curve():
    points = [[0.0, 7.0], [0.2, 6.0], [0.4, 5.0], [0.6, 4.0]]
    assert bench.point_at(points, 5.5) == pytest.approx(0.3)
    assert bench.point_at(points, 6.8) == pytest.approx(0.04)
    with pytest.raises(bench.ModelError):
        bench.point_at(points, 3.0)
    with pytest.raises(bench.ModelError):
        bench.point_at([[0.0, 7.0]], 5.0)
    with pytest.raises(bench.ModelError):
        bench.point_at([[0.2, 6.0], [0.0, 7.0]], 6.5)


def test_unsettled_retargets_are_listed():
    relocks = {"fit": {"pairs": [{"from": 16, "to": 24, "settled": True}]},
               "drift": {"pairs": [{"from": 16, "to": 24, "settled": True}, {"from": 24, "to": 21, "settled": False}]}}
    assert bench.unsettled(relocks) == ["drift: 24 to 21"]
    relocks["drift"]["pairs"][1]["settled"] = True
    assert bench.unsettled(relocks) == []


# noise record for the phase-noise plot

def test_noise_record_carries_each_source():
    result = {"note": "estimate", "rj_ps": 2.1, "jitter_ps": {"ring": 1.2, "resistor": 1.7},
              "freq": [1e4, 1e6], "l_dbc": {"ring": [-80.0, -110.0], "resistor": [-90.0, -100.0]}}
    record = bench.noise_record("ss_hot", {20: {"band": 6, "vctrl": 0.31}}, result)
    assert record["corner"] == "ss_hot" and record["band"] == 6 and record["rj_ps"] == 2.1
    assert record["freq_hz"] == [1e4, 1e6] and record["l_dbc"]["resistor"] == [-90.0, -100.0]
    json.dumps(record)


def test_noise_record_without_n20_fails():
    with pytest.raises(KeyError):
        bench.noise_record("tt", {16: {"band": 4, "vctrl": 0.3}}, {"note": "", "rj_ps": 1.0, "jitter_ps": {},
                                                                    "freq": [], "l_dbc": {}})
