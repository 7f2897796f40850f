import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_start  # noqa: E402
import snalp_sim  # noqa: E402
import spe  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
SLOPE = 10e-6                 # charge per second of offset, a code-3 pump


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def rising(times, values):
    return np.array([(t0 + t1) / 2 for t0, t1, v0, v1 in zip(times[:-1], times[1:], values[:-1], values[1:])
                     if v0 < VDD / 2 <= v1])


def synthetic_wave(cycles, charge_of, step=0.5e-12):
    """Edges as planned and a current that delivers each cycle's charge just after its edge."""
    ref = spe.FIRST_EDGE + spe.PERIOD * np.arange(len(cycles))
    time = np.arange(0, spe.stop_time(len(cycles)), step)
    waves = {"v(ref)": [(0.0, 0.0)], "v(fb)": [(0.0, 0.0)], "i(vhold)": [(0.0, 0.0)]}
    for k, (c, t) in enumerate(zip(cycles, ref)):
        for name, at in (("v(ref)", t), ("v(fb)", t + c.offset)):
            waves[name] += [(at - 10e-12, 0.0), (at + 10e-12, VDD), (at + 1.99e-9, VDD), (at + 2.01e-9, 0.0)]
        height = charge_of(k, c) / 40e-12
        waves["i(vhold)"] += [(t + 100e-12, 0.0), (t + 110e-12, height), (t + 140e-12, height), (t + 150e-12, 0.0)]
    result = {"time": time}
    for name, points in waves.items():
        at, level = np.array(points).T
        result[name] = np.interp(time, at, level)
    result["v(vctrl)"] = np.full_like(time, cycles[0].vctrl)
    result["v(xcp.idle)"] = np.full_like(time, cycles[0].vctrl)
    result["v(xcp.rep)"] = np.full_like(time, cycles[0].vctrl)
    return result


def zero_wave(cycles, zero):
    """A pump whose zero-charge offset is zero(k) at cycle k."""
    return synthetic_wave(cycles, lambda k, c: SLOPE * (zero(k) - c.offset))


def fake_simulate(wave, count, total, calls=None):
    """The checkpoint as run_cycles gives it: the part up to count cycles, then all or that part."""
    def simulate(check):
        go_on = check(spe.cut(wave, count))
        if calls is not None:
            calls.append(go_on)
        return (wave, total) if go_on else (spe.cut(wave, count), count)
    return simulate


def zeros_of(cycles):
    def figures_of(wave, held):
        _, offsets, charges = spe.cycle_table(wave, cycles[:held], VDD)
        return spe.window_zeros(cycles[:held], offsets, charges)
    return figures_of


def test_point_plan_alternates_and_holds_the_extension():
    cycles = spe.point_plan(0.35, "servo")
    lead = spe.START_CYCLES + spe.SETTLE["servo"]
    assert not any(c.measured for c in cycles[:lead]) and all(c.measured for c in cycles[lead:])
    assert {c.vctrl for c in cycles} == {0.35} and {c.mode for c in cycles} == {"servo"}
    assert [c.offset for c in cycles[lead:lead + 4]] == [-15e-12, 15e-12, -15e-12, 15e-12]
    assert spe.base_count(cycles) == lead + 4
    assert len(cycles) == lead + 4 + spe.EXTEND_CYCLES
    debug = spe.point_plan(0.2, "debug", 200)
    assert sum(not c.measured for c in debug) == spe.START_CYCLES + 200
    assert spe.base_count(debug) == spe.START_CYCLES + 200 + 4


def test_windows_are_symmetric_and_a_cycle_apart():
    cycles = spe.point_plan(0.35, "servo")
    groups = spe.windows(cycles[:spe.base_count(cycles)])
    assert len(groups) == spe.WINDOWS
    assert groups[1][0] == groups[0][0] + 1
    for pick in groups:
        assert len(pick) == 3 and pick == list(range(pick[0], pick[0] + 3))
        offsets = [cycles[k].offset for k in pick]
        assert offsets[0] == offsets[2] == -offsets[1]
    assert len(spe.windows(cycles)) == spe.WINDOWS + spe.EXTEND_CYCLES


def test_case_places_edges_hold_steps_and_seed():
    cycles = spe.plan(0.2, "servo", 1, 2) + spe.plan(0.3, "debug", 1, 2, lead=1)
    text = spe.case_text(cycles, VDD, code=5)
    assert "mm_sigma=0.015" in text
    assert ".param code0=1 code1=0 code2=1" in text
    ref = rising(*pwl_points(text, "vref"))
    fb = rising(*pwl_points(text, "vfb"))
    assert ref.size == fb.size == len(cycles)
    assert np.allclose(np.diff(ref), spe.PERIOD)
    assert np.allclose(fb - ref, [c.offset for c in cycles], atol=1e-15)
    # vhold steps in the middle of the cycle before the first cycle at the new voltage
    times, levels = pwl_points(text, "vhold")
    first = next(k for k, c in enumerate(cycles) if c.vctrl == 0.3)
    middle = ref[first] - spe.PERIOD / 2
    assert np.interp(middle - spe.HOLD_RAMP, times, levels) == pytest.approx(0.2)
    assert np.interp(middle + spe.HOLD_RAMP, times, levels) == pytest.approx(0.3)
    # amp_en stands at the first mode's level from t = 0 and falls before the first debug cycle
    times, levels = pwl_points(text, "vamp")
    assert times[0] == 0.0 and levels[0] == pytest.approx(VDD)
    switch = ref[first]
    assert np.interp(switch - spe.PERIOD, times, levels) == pytest.approx(VDD)
    assert np.interp(switch, times, levels) == pytest.approx(0.0)
    assert f"tstop={spe.stop_time(len(cycles)):.6e}" in text
    times, levels = pwl_points(spe.case_text(spe.plan(0.3, "debug", 1, 2), VDD), "vamp")
    assert np.all(levels == 0.0)


def test_seeded_header_replaces_the_seed(tmp_path):
    header = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n"
    text = spe.seeded_header(header, 7)
    assert text.count("seed") == 1 and text.startswith(".option seed=7\n")
    assert ".temp 25" in text and ".param vdd=0.7" in text
    path = tmp_path / "header.spice"
    path.write_text(header)
    text = spe.seeded_header(f'.include "{path}"\n', 3)
    assert text.count("seed") == 1 and ".option seed=3" in text and ".temp 25" in text


def test_grid_is_dense_near_edges_only():
    grid = np.array(spe.grid_times([5e-9], [7e-9], 10e-9))
    near = grid[(grid > 5e-9 - 25e-12) & (grid < 5e-9 + 95e-12)]
    tail = grid[(grid > 5e-9 + 105e-12) & (grid < 5e-9 + 290e-12)]
    fall = grid[(grid > 7e-9 - 25e-12) & (grid < 7e-9 + 95e-12)]
    assert near.size >= 23 and np.all(np.diff(near) <= 5.01e-12)
    assert tail.size >= 8 and np.all(np.diff(tail) <= 20.01e-12)
    assert fall.size >= 11 and np.all(np.diff(fall) <= 10.01e-12)
    assert not np.any((grid > 1.01e-9) & (grid < 4.9e-9))
    assert not np.any((grid > 5.31e-9) & (grid < 6.96e-9))
    text = spe.case_text(spe.plan(0.2, "servo", 1, 1), VDD, grid=False)
    assert "vgrid grid 0 0\n" in text and f"tmax={spe.FALLBACK_STEP:.3e}" in text


@pytest.mark.parametrize("zero", [6e-12, -9e-12])
def test_window_zeros_known_answer_under_a_steady_drift(zero):
    cycles = spe.point_plan(0.2, "servo")
    drift = 0.3e-12               # zero's move per cycle
    found = zeros_of(cycles)(zero_wave(cycles, lambda k: zero + drift * k), len(cycles))
    # each window reads the zero as it stood at its middle cycle
    for pick, value in zip(spe.windows(cycles), found):
        assert value == pytest.approx(zero + drift * pick[1], abs=0.05e-12)


def test_window_zeros_refuse_a_pump_that_corrects_the_wrong_way():
    cycles = spe.point_plan(0.2, "servo")
    wave = synthetic_wave(cycles, lambda k, c: SLOPE * c.offset)
    with pytest.raises(MeasureError):
        zeros_of(cycles)(wave, len(cycles))


def test_cycle_table_missing_edge_fails():
    cycles = spe.point_plan(0.2, "servo")
    wave = zero_wave(cycles, lambda k: 0.0)
    wave["v(fb)"][wave["time"] > spe.FIRST_EDGE + 1.5 * spe.PERIOD] = 0.0
    with pytest.raises(MeasureError):
        spe.cycle_table(wave, cycles, VDD)


def test_cut_keeps_whole_cycles():
    cycles = spe.point_plan(0.2, "servo")
    wave = zero_wave(cycles, lambda k: 0.0)
    part = spe.cut(wave, 8)
    ref, _, _ = spe.cycle_table(part, cycles[:8], VDD)
    assert ref.size == 8 and part["time"][-1] <= spe.stop_time(8)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_rules(sign):
    floor = 0.5
    settled = spe.settling([3.0, 3.0 + sign * 0.4], floor, base=2, extend=3)
    assert settled.figure == 3.0 + sign * 0.4 and settled.change == pytest.approx(sign * 0.4)
    assert settled.windows == 2 and not settled.extended and settled.settled
    # a run that overran its checkpoint is still judged at its base windows
    assert spe.settling([3.0, 3.1, 9.0, 1.0, 5.0], floor, base=2, extend=3).figure == 3.1
    late = spe.settling([3.0, 3.0 + sign * 2.0, 7.0, 7.8, 7.9], floor, base=2, extend=3)
    assert late.extended and late.settled and late.figure == 7.9 and late.change == pytest.approx(0.1)
    moving = spe.settling([3.0, 3.0 + sign * 2.0, 7.0, 7.8, 7.8 + sign * 0.6], floor, base=2, extend=3)
    assert moving.extended and not moving.settled and moving.change == pytest.approx(sign * 0.6)
    with pytest.raises(MeasureError):
        spe.settling([3.0, 3.0 + sign * 2.0], floor, base=2, extend=3)


@pytest.mark.parametrize("figures", [[1.0], [1.0, np.nan], [1.0, 1.0, 1.0], [[1.0, 1.0]]])
def test_settling_garbled_fails(figures):
    with pytest.raises(MeasureError):
        spe.settling(figures, 0.5, base=2, extend=3)
    if len(figures) != 3:
        with pytest.raises(MeasureError):
            spe.moved(figures, 0.5)


def test_settled_run_stops_at_its_checkpoint():
    cycles = spe.point_plan(0.35, "servo")
    count = spe.base_count(cycles)
    calls = []
    wave, held, result = spe.windowed_run(fake_simulate(zero_wave(cycles, lambda k: 6e-12), count, len(cycles), calls),
                                          zeros_of(cycles), count, spe.CHANGE_FLOOR)
    assert calls == [False] and held == count
    assert not result.extended and result.settled
    assert result.figure == pytest.approx(6e-12, abs=0.05e-12) and abs(result.change) < 0.05e-12


@pytest.mark.parametrize("drift", [1e-12, -1e-12])
def test_drifting_run_is_extended_and_then_fails(drift):
    cycles = spe.point_plan(0.35, "servo")
    count = spe.base_count(cycles)
    calls = []
    _, held, result = spe.windowed_run(fake_simulate(zero_wave(cycles, lambda k: drift * k), count, len(cycles), calls),
                                       zeros_of(cycles), count, spe.CHANGE_FLOOR)
    assert calls == [True] and held == len(cycles)
    assert result.extended and not result.settled
    assert result.change == pytest.approx(drift, rel=0.05)
    assert spe.unsettled_runs([("seed 4 at 0.35 V", result)], "ps", 1e12) == [f"seed 4 at 0.35 V ({drift * 1e12:+.3g} ps)"]


def test_run_settling_in_its_extension_takes_the_extended_figure():
    cycles = spe.point_plan(0.35, "servo")
    count = spe.base_count(cycles)
    # the zero steps from 4 to 8 ps on the last base cycle and stays there
    wave = zero_wave(cycles, lambda k: 4e-12 if k < count - 1 else 8e-12)
    _, held, result = spe.windowed_run(fake_simulate(wave, count, len(cycles)), zeros_of(cycles), count,
                                       spe.CHANGE_FLOOR)
    assert held == len(cycles) and result.extended and result.settled
    assert result.figure == pytest.approx(8e-12, abs=0.05e-12)
    assert spe.unsettled_runs([("seed 1 at 0.35 V", result)], "ps", 1e12) == []


def test_garbled_run_fails():
    cycles = spe.point_plan(0.35, "servo")
    count = spe.base_count(cycles)
    wave = zero_wave(cycles, lambda k: 0.0)
    wave["v(ref)"][(wave["time"] > spe.FIRST_EDGE + 2.5 * spe.PERIOD) & (wave["time"] < spe.FIRST_EDGE + 3.5 * spe.PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        spe.windowed_run(fake_simulate(wave, count, len(cycles)), zeros_of(cycles), count, spe.CHANGE_FLOOR)


def write_columns(path, wave):
    names = spe.COLUMNS
    data = np.column_stack([wave[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


PRINT_ALL = """iunit = 4.30e-01
ibias_amp = 2.70e-01
vctrl = 2.00e-01
xbias.ga = 3.64e-01
xbias.n1 = 3.40e-01
xcp.vtrim = 2.99e-01
xcp.idle = 2.17e-01
xcp.rep = 1.50e-01
xcp.vctrl_avg = 2.00e-01
n.xbias.nc1a#di = 1.60e-10
vsup#branch = -1.00e-05
"""


def with_start(cycle_deck):
    """run_deck for run_cycles: the start's operating point prints PRINT_ALL, the cycle deck is cycle_deck."""
    def run_deck(deck, folder, name, cancel=None, checkpoint=None, stepped_op=False):
        if name.startswith("start"):
            return PRINT_ALL
        return cycle_deck(deck, folder, name, cancel, checkpoint)
    return run_deck


@pytest.mark.parametrize("go_on", [False, True])
def test_run_cycles_reads_the_part_or_the_whole(tmp_path, monkeypatch, go_on):
    cycles = spe.point_plan(0.35, "servo")
    count = spe.base_count(cycles)
    wave = zero_wave(cycles, lambda k: 0.0)
    decks = []

    def run_deck(deck, folder, name, cancel=None, checkpoint=None):
        decks.append(deck)
        write_columns(folder / "base.txt", wave)
        if checkpoint(folder):
            write_columns(folder / "cycles.txt", wave)
        return ""

    monkeypatch.setattr(snalp_sim, "run_deck", with_start(run_deck))
    context = {"dir": tmp_path, "header": "* corner\n", "cells": "* cells\n", "vdd": VDD}
    seen = []
    got, held = spe.run_cycles(context, "run", cycles, 1, check=lambda part: seen.append(part) or go_on,
                               check_count=count)
    assert seen[0]["time"][-1] <= spe.stop_time(count)
    assert held == (len(cycles) if go_on else count)
    assert spe.cycle_table(got, cycles[:held], VDD)[0].size == held
    assert f"stop when time > {spe.stop_time(count):.6e}" in decks[0] and "wrdata base.txt" in decks[0]
    start = (tmp_path / "run" / "start.sp").read_text()
    assert ".ic v(iunit)=0.43\n" in start and "xcp.rep" not in start
    assert ".param vstart=0.35 amp=1" in (tmp_path / "run" / "start_case.sp").read_text()


def test_run_cycles_without_its_checkpoint_data_fails(tmp_path, monkeypatch):
    cycles = spe.point_plan(0.35, "servo")

    def run_deck(deck, folder, name, cancel=None, checkpoint=None):
        checkpoint(folder)
        return ""

    monkeypatch.setattr(snalp_sim, "run_deck", with_start(run_deck))
    context = {"dir": tmp_path, "header": "* corner\n", "cells": "* cells\n", "vdd": VDD}
    with pytest.raises(snalp_sim.SimulationError):
        spe.run_cycles(context, "run", cycles, 1, check=lambda part: False, check_count=spe.base_count(cycles))


def test_run_cycles_that_never_reach_the_checkpoint_fail(tmp_path, monkeypatch):
    cycles = spe.point_plan(0.35, "servo")
    wave = zero_wave(cycles, lambda k: 0.0)

    def run_deck(deck, folder, name, cancel=None, checkpoint=None):
        write_columns(folder / "cycles.txt", wave)
        return ""

    monkeypatch.setattr(snalp_sim, "run_deck", with_start(run_deck))
    context = {"dir": tmp_path, "header": "* corner\n", "cells": "* cells\n", "vdd": VDD}
    with pytest.raises(snalp_sim.SimulationError):
        spe.run_cycles(context, "run", cycles, 1, check=lambda part: True, check_count=spe.base_count(cycles))


def test_checkpoint_deck_places_the_stop_before_the_run():
    text = spe.checkpoint_deck(spe.DECK.read_text(), 50e-9)
    stop = text.index("stop when time > 5.000000e-08")
    assert stop < text.index("\nrun\n") < text.index("wrdata base.txt") < text.index("resume") < text.index("wrdata cycles.txt")
    with pytest.raises(snalp_sim.SimulationError):
        spe.checkpoint_deck("* no control block\n.end\n", 50e-9)


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines() if line[:1].lower() in ("x", "n")]


def test_both_decks_hold_the_same_instances_in_order_and_set_each_node_once():
    deck = spe.DECK.read_text()
    assert instances(deck) == instances(pump_start.OP_DECK) == ["xpfd", "xcp", "xlpf", "xbias", "nring"]
    assert "uic" in deck and ".include start.sp" in deck
    own = " ".join(line for line in deck.splitlines() if line.startswith((".ic", "+")))
    assert set(re.findall(r"v\((x(?:cp|bias)\.[\w.]+)\)", own)) == set(pump_start.OWN)


def test_start_takes_the_blocks_and_their_ports():
    solved = pump_start.parse_print_all(PRINT_ALL)
    assert solved["iunit"] == 0.43 and solved["xcp.vtrim"] == 0.299
    assert "vctrl" not in solved and not any("#" in name for name in solved)
    lines = pump_start.ic_lines(solved)
    assert ".ic v(xbias.ga)=0.364\n" in lines and not any(name in lines for name in pump_start.OWN)
    assert pump_start.case_text(VDD, 6, 0.2, "debug", 0.015) == (
        ".param mm_sigma=0.015\n.param code0=0 code1=1 code2=1\n.param vstart=0.2 amp=0\n")
    dead = PRINT_ALL.replace("xbias.n1 = 3.40e-01", "xbias.n1 = 2.00e-03")
    for garbled in (PRINT_ALL.replace("iunit =", "iunit :"), PRINT_ALL.replace("3.64e-01", "nan"), dead, ""):
        with pytest.raises(snalp_sim.SimulationError):
            pump_start.parse_print_all(garbled)


@pytest.mark.parametrize("hinted_fails", [False, True])
def test_start_that_fails_is_solved_from_the_nominal_nodes(tmp_path, monkeypatch, hinted_fails):
    names = []

    def run_deck(deck, folder, name, stepped_op=False):
        names.append(name)
        if name == "start_op" or (hinted_fails and name == "start_hinted"):
            raise snalp_sim.SimulationError(f"{name}: gmin stepping failed")
        if name == "start_nominal":
            assert "mm_sigma=0\n" in (folder / "start_case.sp").read_text()
            return PRINT_ALL.replace("4.30e-01", "4.20e-01")
        assert ".nodeset v(iunit)=0.42\n" in (folder / "start_hints.sp").read_text()
        return PRINT_ALL

    monkeypatch.setattr(snalp_sim, "run_deck", run_deck)
    if hinted_fails:
        with pytest.raises(snalp_sim.SimulationError):
            pump_start.start_lines(tmp_path, VDD, 3, 0.35, "servo", 0.015, "seed1")
    else:
        assert ".ic v(iunit)=0.43\n" in pump_start.start_lines(tmp_path, VDD, 3, 0.35, "servo", 0.015, "seed1")
    assert names == ["start_op", "start_nominal", "start_hinted"]


def test_idle_node_over_one_window_only():
    cycles = spe.point_plan(0.35, "servo")
    ref = spe.FIRST_EDGE + spe.PERIOD * np.arange(len(cycles))
    time = np.linspace(0.0, ref[-1] + spe.PERIOD, 20001)
    pick = spe.windows(cycles)[1]
    start = ref[pick[0]] - spe.PERIOD / 2
    idle = np.where(time < start, 0.35 + 0.2, 0.35 - 0.012)
    replica = np.where(time < start, 0.0, 0.69)
    wave = {"time": time, "v(xcp.idle)": idle, "v(vctrl)": np.full_like(time, 0.35), "v(xcp.rep)": replica}
    level, error, rep = spe.idle_node(wave, ref, pick)
    assert error == pytest.approx(-0.012, abs=1e-3) and level == pytest.approx(0.338, abs=1e-3)
    assert rep == pytest.approx(0.69, abs=1e-3)
    with pytest.raises(MeasureError):
        spe.idle_node({name: values[:10] for name, values in wave.items()}, ref, pick)


def test_arguments_hold_and_summary(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "summary.json"
    stale.write_text("{}")
    monkeypatch.setattr(sys, "argv", ["spe.py", "--debug", "--hold", "200", "--summary", str(stale)])
    args = spe.bench_arguments()
    assert args.hold == 200 and args.debug and not stale.exists()
    monkeypatch.setattr(sys, "argv", ["spe.py", "--debug"])
    assert spe.bench_arguments().hold == 100
    for argv in (["spe.py", "--hold", "200"], ["spe.py", "--debug", "--hold", "0"]):
        monkeypatch.setattr(sys, "argv", argv)
        with pytest.raises(SystemExit):
            spe.bench_arguments()


def test_summary_holds_every_printed_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["spe.py", "--debug", "--hold", "150", "--corner", "ss_hot", "--seeds", "2", "3"])
    args = spe.bench_arguments()
    figures = spe.Figures()
    figures("debug_spe_ps", 60.5)
    figures("debug_idle_error_mv", 310.0)
    figures.run_time(0.0)
    printed = capsys.readouterr().out
    path = tmp_path / "out" / "summary.json"
    spe.write_summary(path, "spe", args, "debug", 150, figures, {"2": {"spe_ps": -60.5}}, [{"seed": 2}], ["seed 3"])
    summary = json.loads(path.read_text())
    assert summary["corner"] == "ss_hot" and summary["mode"] == "debug" and summary["hold_cycles"] == 150
    assert summary["figures"]["debug_spe_ps"] == 60.5 and summary["figures"]["debug_idle_error_mv"] == 310.0
    assert set(summary["figures"]) == {line.split(" = ")[0] for line in printed.splitlines()}
    assert summary["cpu_s"] == summary["figures"]["cpu_s"] and summary["wall_s"] > 0
    assert summary["per_seed_worst"]["2"]["spe_ps"] == -60.5
    assert summary["settled"] is False and summary["unsettled"] == ["seed 3"] and summary["seeds"] == [2, 3]
    spe.write_summary(None, "spe", args, "debug", 150, figures, {}, [], [])


@pytest.mark.parametrize("last", [[7.0, 9.0], [9.0, 7.0], [-9.0, 7.0], [7.0, -9.0]])
def test_moving_run_takes_the_worse_of_its_last_two_windows(last):
    moving = spe.settling([3.0, 5.0, 6.0] + last, 0.5, base=2, extend=3)
    assert not moving.settled and moving.figure == (9.0 if 9.0 in last else -9.0)


def test_moving_run_takes_the_higher_of_its_last_two_windows_when_asked():
    for last in ([-60.0, -50.0], [-50.0, -60.0]):
        assert spe.settling([-70.0, -65.0, -62.0] + last, 0.5, base=2, extend=3, worse=max).figure == -50.0
