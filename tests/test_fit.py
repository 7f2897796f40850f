import copy
import json

import numpy as np
import pytest

import fit
import fit_blocks
import oscfit
from measure import MeasureError

VDD = 0.70


def synthetic_fit():
    """A fit file's contents with straight bands, flat pump currents and plain values elsewhere."""
    low, inside, high = fit_blocks.tuning_grid(VDD)
    grid = np.concatenate([low, inside, high])
    bands = {str(band): [[round(float(v), 5), round(3.25 + 0.5 * band - 4.0 * (v - 0.35), 6)] for v in grid]
             for band in range(8)}
    volts = [round(float(v), 6) for v in np.linspace(0, VDD, 71)]
    return {
        "generated_by": fit.COMMITTED,
        "source": "test",
        "corner": "tt",
        "vdd": VDD,
        "temp": 25.0,
        "bands": bands,
        "pump": {
            "vctrl_v": volts,
            "source_ua": {str(code): [3.5 * (code + 1)] * len(volts) for code in range(8)},
            "sink_ua": {str(code): [3.5 * (code + 1)] * len(volts) for code in range(8)},
        },
        "pfd": {"reset_ps": 64.0, "blind_ps": 96.0},
        "divider": {"delay_ps": 47.0},
        "filter": {"r_ohm": 7500.0, "c1_f": 10.7e-12, "c2_f": 0.27e-12},
        "ladder": {"taps_v": [round((8 + k) / 28 * VDD, 6) for k in range(13)], "source_ohm": 25000.0,
                   "settle_ns": 2400.0},
        "comparator": {"offset_mv": 2.5},
    }


def write(tmp_path, data, name="tt.json"):
    path = tmp_path / name
    path.write_text(fit.dump(data))
    return path


# loader

def test_good_file_round_trip(tmp_path):
    data = synthetic_fit()
    path = write(tmp_path, data)
    loaded = fit.load("tt", tmp_path)
    assert loaded["bands"]["4"] == data["bands"]["4"]
    assert loaded["pump"]["sink_ua"]["7"][10] == pytest.approx(28.0)
    assert json.loads(path.read_text()) == loaded


def test_oscfit_reads_the_new_file(tmp_path):
    write(tmp_path, synthetic_fit())
    band, vctrl = oscfit.load("tt", tmp_path).lock_point(5.1e9)
    assert band == 4 and vctrl == pytest.approx(0.3875, abs=1e-3)


def test_missing_band_fails(tmp_path):
    data = synthetic_fit()
    del data["bands"]["5"]
    write(tmp_path, data)
    with pytest.raises(fit.FitFileError, match="bands"):
        fit.load("tt", tmp_path)


def test_too_few_points_fail(tmp_path):
    data = synthetic_fit()
    # every other point dropped: 25 mV apart inside the window
    data["bands"]["3"] = data["bands"]["3"][::2]
    write(tmp_path, data)
    with pytest.raises(fit.FitFileError, match="too few points"):
        fit.load("tt", tmp_path)
    data = synthetic_fit()
    data["bands"]["0"] = data["bands"]["0"][:1]
    write(tmp_path, data)
    with pytest.raises(fit.FitFileError, match="band 0"):
        fit.load("tt", tmp_path)


def test_band_short_of_the_rails_fails(tmp_path):
    data = synthetic_fit()
    data["bands"]["2"] = data["bands"]["2"][1:]
    write(tmp_path, data)
    with pytest.raises(fit.FitFileError, match="0 V to VDD"):
        fit.load("tt", tmp_path)


def test_non_number_fails(tmp_path):
    for where in ("pump", "band", "ladder"):
        data = synthetic_fit()
        if where == "pump":
            data["pump"]["sink_ua"]["3"][5] = "abc"
        elif where == "band":
            data["bands"]["6"][10][1] = None
        else:
            data["ladder"]["source_ohm"] = True
        write(tmp_path, data)
        with pytest.raises(fit.FitFileError, match="not a finite number"):
            fit.load("tt", tmp_path)
    path = tmp_path / "tt.json"
    path.write_text(fit.dump(synthetic_fit()).replace("64.0", "NaN"))
    with pytest.raises(fit.FitFileError, match="reset_ps"):
        fit.load("tt", tmp_path)


def test_truncated_file_fails(tmp_path):
    text = fit.dump(synthetic_fit())
    (tmp_path / "tt.json").write_text(text[: len(text) // 2])
    with pytest.raises(fit.FitFileError, match="not readable JSON"):
        fit.load("tt", tmp_path)
    with pytest.raises(fit.FitFileError, match="no fit file"):
        fit.load("ss_hot", tmp_path)


def test_missing_or_garbled_parts_fail():
    cases = []
    data = synthetic_fit()
    del data["comparator"]
    cases.append((data, "comparator"))
    data = synthetic_fit()
    del data["pump"]["source_ua"]["7"]
    cases.append((data, "codes 0 to 7"))
    data = synthetic_fit()
    data["pump"]["vctrl_v"] = data["pump"]["vctrl_v"][::-1]
    cases.append((data, "ascend"))
    data = synthetic_fit()
    data["bands"]["1"][20], data["bands"]["1"][21] = data["bands"]["1"][21], data["bands"]["1"][20]
    cases.append((data, "ascend"))
    data = synthetic_fit()
    data["ladder"]["taps_v"] = data["ladder"]["taps_v"][:12]
    cases.append((data, "expected 13"))
    data = synthetic_fit()
    data["pump"]["sink_ua"]["2"] = data["pump"]["sink_ua"]["2"][:-1]
    cases.append((data, "expected 71"))
    data = synthetic_fit()
    data["filter"]["c2_f"] = 0.0
    cases.append((data, "positive"))
    for data, message in cases:
        with pytest.raises(fit.FitFileError, match=message):
            fit.check(copy.deepcopy(data))


def test_missing_or_garbled_blind_time_fails(tmp_path):
    data = synthetic_fit()
    del data["pfd"]["blind_ps"]
    write(tmp_path, data)
    with pytest.raises(fit.FitFileError, match="pfd: no blind_ps"):
        fit.load("tt", tmp_path)
    for value, message in (("long", "not a finite number"), (None, "not a finite number"),
                           (-96.0, "must be positive"), (60.0, "below reset_ps")):
        data = synthetic_fit()
        data["pfd"]["blind_ps"] = value
        with pytest.raises(fit.FitFileError, match=message):
            fit.check(data)


def test_pfd_section_takes_the_longer_blind_time():
    blind = {"fb": fit_blocks.BlindTime(90e-12, 94e-12), "ref": fit_blocks.BlindTime(70e-12, 74e-12)}
    assert fit.pfd_section((64e-12, 66e-12, blind)) == {"reset_ps": 65.0, "blind_ps": 92.0}
    blind = {"fb": blind["ref"], "ref": blind["fb"]}
    assert fit.pfd_section((64e-12, 66e-12, blind))["blind_ps"] == 92.0


def test_pump_magnitudes():
    assert fit.pump_magnitudes([-6.9e-6, 0.0, 13.77], "sink") == [0.0, 0.0, 13.77]
    with pytest.raises(fit.FitFileError, match="wrong way"):
        fit.pump_magnitudes([-0.5, 13.77], "source")


# reductions on waveforms with a known answer

def ring_frequency(v):
    return 7.0e9 - 9.0e9 * v + 4.0e9 * v * v


def test_tuning_curve_from_plateaus():
    levels = fit_blocks.plateau_levels(VDD)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(VDD)
    assert 0.2 in levels and 0.5 in levels
    plan = fit_blocks.plateau.plan(levels, 1.0 / ring_frequency(levels), fit_blocks.TUNING_START)
    time = np.arange(0, plan[-1].end + 0.1e-9, 0.5e-12)
    vctrl = np.full(time.size, levels[0])
    for plateau in plan:
        vctrl[time >= plateau.begin] = plateau.level
    phase = np.concatenate([[0], np.cumsum(ring_frequency(vctrl[:-1]) * np.diff(time))])
    out = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    freqs = fit_blocks.plateau.frequencies(time, out, VDD / 2, plan)
    points = np.array(fit_blocks.tuning_curve(levels, freqs, VDD))
    assert points[0, 0] == 0.0 and points[-1, 0] == pytest.approx(VDD)
    inside = points[(points[:, 0] >= 0.2) & (points[:, 0] <= 0.5)]
    assert len(inside) == 25 and np.allclose(np.diff(inside[:, 0]), 0.0125)
    assert np.allclose(points[:, 1], ring_frequency(points[:, 0]) / 1e9, rtol=1e-3)


def test_tuning_curve_fails_on_other_levels():
    levels = fit_blocks.plateau_levels(VDD)
    with pytest.raises(MeasureError):
        fit_blocks.tuning_curve(levels[:-1], ring_frequency(levels[:-1]), VDD)
    with pytest.raises(MeasureError):
        fit_blocks.tuning_curve(levels + 0.01, ring_frequency(levels), VDD)
    freqs = ring_frequency(levels)
    freqs[3] = np.nan
    with pytest.raises(MeasureError):
        fit_blocks.tuning_curve(levels, freqs, VDD)


def test_pump_curves_signs_and_order():
    sweep = np.array([0.7, 0.35, 0.0])
    sink_meter = np.array([14e-6, 13.8e-6, 0.0])        # from vctrl into the pump
    source_meter = np.array([-1e-6, -13.7e-6, -8e-6])   # the source pushes current back through the meter
    volts, sink, source = fit_blocks.pump_curves(sweep, sink_meter, source_meter)
    assert list(volts) == [0.0, 0.35, 0.7]
    assert sink == pytest.approx([0.0, 13.8, 14.0])
    assert source == pytest.approx([8.0, 13.7, 1.0])
    with pytest.raises(MeasureError):
        fit_blocks.pump_curves([0.0, 0.0], [1e-6, 1e-6], [-1e-6, -1e-6])


def pulses(time, starts, width, edge=10e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.interp(time, [start, start + edge, start + edge + width, start + 2 * edge + width],
                                          [0, VDD, VDD, 0], left=0, right=0))
    return wave


def test_reset_pulse_widths_from_known_edges():
    time = np.arange(0, 5e-9, 1e-12)
    starts = [1.03e-9, 3.03e-9]
    up = pulses(time, starts, 64e-12)
    dn = pulses(time, starts, 58e-12)
    up_width, dn_width = fit_blocks.reset_pulse(time, up, dn, VDD, 1e-9, 2e-9)
    assert up_width == pytest.approx(74e-12, abs=0.2e-12)
    assert dn_width == pytest.approx(68e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        fit_blocks.pulse_width(time, up, VDD / 2, 0, 5e-9)


def ideal_detector(time, pulses, reset, set_delay, blind):
    """up and dn of a detector whose flip-flops set set_delay after their edge, reset together reset after
    both are set, and lose an edge of either input that comes before blind[input] after the resetting edge."""
    edges = sorted((rise + fit_blocks.BLIND_EDGE / 2, name) for name, rises in pulses.items() for rise, _ in rises)
    output = {"ref": "up", "fb": "dn"}
    spans = {"up": [], "dn": []}
    since = {}
    last_reset = None
    for at, name in edges:
        if last_reset is not None and at - last_reset[0] < blind[name]:
            continue
        if output[name] in since:
            continue
        since[output[name]] = at + set_delay
        if len(since) == 2:
            fall = at + set_delay + reset
            for side, rise in since.items():
                spans[side].append((rise, fall))
            since = {}
            last_reset = (at, name)
    for side, rise in since.items():
        spans[side].append((rise, time[-1] + 1e-9))
    waves = {}
    for side, pairs in spans.items():
        wave = np.zeros_like(time)
        for rise, fall in pairs:
            wave[(time >= rise) & (time < fall)] = VDD
        waves[side] = wave
    return waves["up"], waves["dn"]


def input_wave(time, rises):
    edge = fit_blocks.BLIND_EDGE
    wave = np.zeros_like(time)
    for rise, high in rises:
        corners = [rise, rise + edge, rise + edge + high, rise + 2 * edge + high]
        wave = np.maximum(wave, np.interp(time, corners, [0, VDD, VDD, 0], left=0, right=0))
    return wave


def test_blind_times_from_a_known_detector():
    # fb edges are lost up to 131 ps after a resetting reference edge, reference edges up to 97 ps after
    # a resetting fb edge
    reset = 60e-12
    trials = fit_blocks.blind_trials(reset)
    assert {trial.late for trial in trials} == {"ref", "fb"}
    assert min(trial.delay for trial in trials) == pytest.approx(1.5 * reset)
    assert max(trial.delay for trial in trials) >= 3.4 * reset
    pulses = fit_blocks.blind_pulses(trials)
    time = np.arange(0, fit_blocks.blind_stop(trials), 0.5e-12)
    ref, fb = input_wave(time, pulses["ref"]), input_wave(time, pulses["fb"])
    up, dn = ideal_detector(time, pulses, reset, 25e-12, {"fb": 131e-12, "ref": 97e-12})
    outcomes = fit_blocks.blind_outcomes(time, ref, fb, up, dn, VDD, trials)
    assert len(outcomes) == len(trials)
    blind = fit_blocks.blind_times(outcomes)
    assert blind["fb"].value == pytest.approx(131e-12, abs=fit_blocks.BLIND_STEP / 2 + 0.5e-12)
    assert blind["ref"].value == pytest.approx(97e-12, abs=fit_blocks.BLIND_STEP / 2 + 0.5e-12)
    for side in blind.values():
        assert 0 < side.caught - side.lost <= fit_blocks.BLIND_RESOLUTION
    assert fit.pfd_section((reset, reset, blind))["blind_ps"] == pytest.approx(131, abs=2.5)

    # a blind time past the sweep's end leaves nothing caught
    up, dn = ideal_detector(time, pulses, reset, 25e-12, {"fb": 131e-12, "ref": 4 * reset})
    with pytest.raises(MeasureError, match="ref after the reset: every edge"):
        fit_blocks.blind_times(fit_blocks.blind_outcomes(time, ref, fb, up, dn, VDD, trials))


def test_blind_outcomes_fail_on_a_side_left_set():
    reset = 60e-12
    trials = fit_blocks.blind_trials(reset)[:3]
    pulses = fit_blocks.blind_pulses(trials)
    time = np.arange(0, fit_blocks.blind_stop(trials), 0.5e-12)
    ref, fb = input_wave(time, pulses["ref"]), input_wave(time, pulses["fb"])
    up, dn = ideal_detector(time, pulses, reset, 25e-12, {"fb": 100e-12, "ref": 100e-12})
    up[time > trials[1].start] = VDD
    with pytest.raises(MeasureError, match="still set"):
        fit_blocks.blind_outcomes(time, ref, fb, up, dn, VDD, trials)


def test_blind_time_threshold():
    delays = np.arange(60, 181, 4) * 1e-12
    side = fit_blocks.blind_time(delays, delays > 101e-12)
    assert (side.lost, side.caught) == (pytest.approx(100e-12), pytest.approx(104e-12))
    assert side.value == pytest.approx(102e-12)
    caught = delays > 101e-12
    caught[2] = True
    with pytest.raises(MeasureError, match="was caught but"):
        fit_blocks.blind_time(delays, caught)
    with pytest.raises(MeasureError, match="apart"):
        fit_blocks.blind_time(delays[::2], delays[::2] > 101e-12)
    with pytest.raises(MeasureError, match="was lost"):
        fit_blocks.blind_time(delays, np.zeros(delays.size, dtype=bool))


def test_blind_sources_ascend():
    trials = fit_blocks.blind_trials(50e-12)
    for line in fit_blocks.blind_sources(trials, VDD).splitlines():
        values = [float(word) for word in line[line.index("(") + 1:-1].split()]
        assert np.all(np.diff(values[0::2]) > 0)
    with pytest.raises(MeasureError):
        fit_blocks.blind_trials(0.0)


def test_divider_delay_from_known_edges():
    period = 200e-12
    time = np.arange(0, 30 * period, 0.5e-12)
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * time / period - np.pi / 2))
    # the clock rises at a quarter period past each whole one; fb rises 47 ps after edges 9 and 29
    rises = (np.arange(30) + 0.25) * period
    fb = pulses(time, [rises[9] + 47e-12 - 5e-12, rises[29] + 47e-12 - 5e-12], 2e-9)
    delay = fit_blocks.divider_delay(time, clock, fb, VDD / 2, 1e-9, period)
    assert delay == pytest.approx(47e-12, abs=0.5e-12)
    late = pulses(time, [rises[9] + 147e-12 - 5e-12, rises[29] + 147e-12 - 5e-12], 2e-9)
    with pytest.raises(MeasureError, match="too near"):
        fit_blocks.divider_delay(time, clock, late, VDD / 2, 1e-9, period)


def test_tap_source_from_a_known_resistance():
    current = np.linspace(-0.2e-6, 0.2e-6, 5)
    # a bend in the switch's resistance must not move the open tap
    volts, ohms = fit_blocks.tap_source(current[::-1], (0.35 + 25e3 * current + 2e9 * current ** 2)[::-1])
    assert volts == pytest.approx(0.35, abs=1e-9) and ohms == pytest.approx(25e3)
    with pytest.raises(MeasureError, match="not positive"):
        fit_blocks.tap_source(current, 0.35 - 25e3 * current)
    with pytest.raises(MeasureError, match="zero"):
        fit_blocks.tap_source(current + 0.05e-6, 0.35 + 25e3 * current)


def test_settle_time_of_an_exponential():
    tau = 400e-9
    time = np.linspace(0, 5e-6, 50001)
    volts = 0.35 * (1 - np.exp(-time / tau))
    expected = tau * np.log(0.35 / 1e-3)
    assert fit_blocks.settle_time(time, volts, 0.35) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError, match="not within"):
        fit_blocks.settle_time(time[:10000], volts[:10000], 0.35)


def comparator_waves(offset, start=-25e-3, stop=25e-3, rise=1e-3):
    period, first = 4e-9, 2e-9
    cycles = round((stop - start) / rise)
    time = np.arange(0, first + (cycles + 0.5) * period, 5e-12)
    falls = first + np.arange(cycles + 1) * period
    clk = np.ones_like(time) * VDD
    for fall in falls:
        clk = np.where((time >= fall) & (time < fall + period / 2), 0.0, clk)
    vtap = np.full_like(time, 0.35)
    vctrl = 0.35 + np.interp(time, [first, first + cycles * period], [start, stop])
    above = np.zeros_like(time)
    for fall in falls:
        decided = np.interp(fall, time, vctrl) - 0.35 > offset
        above = np.where(time >= fall + 100e-12, VDD if decided else 0.0, above)
    return time, clk, vctrl, vtap, above


@pytest.mark.parametrize("offset", [3.2e-3, -7.6e-3])
def test_comparator_offset_from_a_ramp(offset):
    time, clk, vctrl, vtap, above = comparator_waves(offset)
    found = fit_blocks.comparator_offset(time, clk, vctrl, vtap, above, VDD, 2e-9, 4e-9)
    assert found == pytest.approx(offset, abs=0.5e-3)


def test_comparator_offset_out_of_range_fails():
    time, clk, vctrl, vtap, above = comparator_waves(40e-3)
    with pytest.raises(MeasureError, match="does not cross"):
        fit_blocks.comparator_offset(time, clk, vctrl, vtap, above, VDD, 2e-9, 4e-9)


def test_header_values():
    text = "* ss_hot\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=0.8\n"
    assert fit_blocks.header_values(text) == {"temp": 125.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 0.8}


def test_setup_under_signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".temp 125\n.param vdd=0.665\n.param res_scale=1.2 cap_scale=1.2\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt vco vctrl band0 band1 band2 ibias out vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "0.8")
    context = fit_blocks.setup()
    assert (context.corner, context.vdd, context.temp) == ("ss_hot", 0.665, 125.0)
    assert (context.res_scale, context.cap_scale) == (1.2, 0.8)
    assert str(header) in context.header and str(netlist) in context.cells
    assert "div.sp" in context.levels and context.folder == tmp_path / "fit"
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(Exception, match="no res_scale, temp"):
        fit_blocks.setup()
