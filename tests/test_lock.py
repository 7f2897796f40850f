import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

import lock
from measure import MeasureError
from snalp_sim import SimulationError

VDD = 0.7
PERIOD = 4e-9
TREF = 20e-9
TPRE = TREF - PERIOD - 100e-12
C1, C2 = 10e-12, 0.5e-12


def edges_wave(t, edges, width=1e-9, rise=10e-12):
    """0 to VDD pulses whose rising edges cross VDD/2 at the given instants."""
    value = np.zeros(t.size)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def write_wave(folder, errors, charges, osc_hz=5e9, names=None, pulse_at=None, cut=None, before=0.0):
    """A run whose feedback edges sit errors after the reference edges, with charges into the filter.

    The reference edge before the move is at TPRE, with its feedback edge before after it.
    """
    cycles = len(errors)
    t = np.arange(0, TREF + (cycles + 0.5) * PERIOD, 2e-12)
    ref_edges = [TPRE] + [TREF + k * PERIOD for k in range(cycles)]
    fb_edges = [TPRE + before] + [TREF + k * PERIOD + e for k, e in enumerate(errors)]
    ref = edges_wave(t, ref_edges, PERIOD / 2)
    fb = edges_wave(t, fb_edges, PERIOD / 2)
    phase = np.mod(t * osc_hz, 1.0)
    osc = VDD * ((phase > 0.05) & (phase < 0.55))
    # each cycle's charge lands 100 ps after its reference edge, split as the filter would hold it
    step = np.zeros(t.size)
    for k, charge in enumerate(charges):
        step += charge / (C1 + C2) * (t >= TREF + k * PERIOD + 100e-12)
    vctrl = 0.35 + step
    pulse = np.zeros(t.size) if pulse_at is None else edges_wave(t, [pulse_at], 200e-12)
    data = np.column_stack((t, ref, fb, osc, vctrl, vctrl, pulse, np.zeros(t.size), np.full(t.size, -1e-3)))
    if cut:
        data = data[:cut]
    names = names or lock.COLUMNS
    np.savetxt(folder / "lock.txt", data, header=" ".join(names), comments="")


class TestSignFigures:
    def test_right_sign_correction(self, tmp_path):
        errors = np.array([100, 80, 60, 40, 20, 8, 3, 1, 0, 0]) * 1e-12
        write_wave(tmp_path, errors, -errors * 1e-3)
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        assert result["error"] == pytest.approx(errors, abs=0.1e-12)
        assert result["charge"] == pytest.approx(-errors * 1e-3, abs=1e-18)
        assert (result["wrong"], result["judged"]) == (0, 6)
        assert result["count_err"] == 0

    def test_swapped_pump_reads_wrong(self, tmp_path):
        errors = np.array([-100, -90, -85, -80, -70, -60, -50, -45, -40, -38]) * 1e-12
        write_wave(tmp_path, errors, errors * 1e-3)
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        assert (result["wrong"], result["judged"]) == (10, 10)

    def test_judged_against_the_error_before_the_move(self, tmp_path):
        # settled 30 ps late before the move: an error of 0 ps is early against it and needs positive charge
        errors = np.array([-70, -40, -10, 0, 20, 28, 31, 30, 29, 30]) * 1e-12
        charges = -(errors - 30e-12) * 1e-3
        write_wave(tmp_path, errors, charges, before=30e-12)
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        assert result["before"] == pytest.approx(30e-12, abs=0.1e-12)
        assert (result["wrong"], result["judged"]) == (0, 5)
        write_wave(tmp_path, errors, -charges, before=30e-12)
        assert lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)["wrong"] == 5

    def test_judged_about_the_settled_error(self, tmp_path):
        # the loop settles 6 ps late from a start at 0 ps: at +5.9 ps the charge is about nothing, and
        # judged about the start it would read wrong, about the settled error it is not judged
        errors = np.array([-100, -60, -30, -12, -2, 3, 5.2, 5.9, 6.0, 6.0]) * 1e-12
        charges = -(errors - 6e-12) * 1e-3 + 0.02e-15
        write_wave(tmp_path, errors, charges)
        about_start = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        assert (about_start["wrong"], about_start["judged"]) == (4, 8)
        about_settled = lock.judged_about(about_start, 6e-12)
        assert (about_settled["wrong"], about_settled["judged"]) == (0, 5)
        # settled early instead: the same cycles against -6 ps
        write_wave(tmp_path, -errors, -charges)
        result = lock.judged_about(lock.sign_figures(tmp_path, VDD, TPRE, C1, C2), -6e-12)
        assert (result["wrong"], result["judged"]) == (0, 5)
        assert lock.judged_about(result, 6e-12)["wrong"] > 0

    def test_pulse_active_at_a_charge_instant_fails(self, tmp_path):
        errors = np.full(10, 50e-12)
        write_wave(tmp_path, errors, -errors * 1e-3, pulse_at=TREF + PERIOD / 2 - 50e-12)
        with pytest.raises(MeasureError):
            lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)

    def test_missing_or_truncated_run_fails(self, tmp_path):
        with pytest.raises(SimulationError):
            lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        errors = np.full(10, 50e-12)
        write_wave(tmp_path, errors, -errors * 1e-3, names=lock.COLUMNS[:-1] + ["i(vdd)"])
        with pytest.raises(SimulationError):
            lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        # cut inside the last cycle: its feedback edge is gone
        write_wave(tmp_path, errors, -errors * 1e-3, cut=int((TREF + 9 * PERIOD + 20e-12) / 2e-12))
        with pytest.raises(MeasureError):
            lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)


class TestCheckpoint:
    AT = TREF + (lock.CHECK_CYCLES + 0.5) * PERIOD + 100e-12

    def test_partial_run_is_judged_without_a_count(self, tmp_path):
        errors = np.array([-100, -90, -85, -80, -70, -60, -50, -45, -40, -38]) * 1e-12
        write_wave(tmp_path, errors, errors * 1e-3, cut=int(self.AT / 2e-12))
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False)
        assert (result["wrong"], result["judged"]) == (3, 3)
        assert "count_err" not in result
        with pytest.raises(MeasureError):
            lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)

    def test_checkpoint_margin_holds_the_static_error(self, tmp_path):
        # wrong charge only within 30 ps of the start: the checkpoint must not judge those cycles
        errors = np.array([-28, -20, -12, -8, -4, -2, -1, 0, 0, 0]) * 1e-12
        write_wave(tmp_path, errors, errors * 1e-3, cut=int(self.AT / 2e-12))
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False, margin_ps=lock.CHECK_MARGIN_PS)
        assert (result["wrong"], result["judged"]) == (0, 0)
        errors = np.array([-100, -90, -85, -80, -70, -60, -50, -45, -40, -38]) * 1e-12
        write_wave(tmp_path, errors, errors * 1e-3, cut=int(self.AT / 2e-12))
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False, margin_ps=lock.CHECK_MARGIN_PS)
        assert (result["wrong"], result["judged"]) == (3, 3)

    def test_right_sign_passes_the_checkpoint(self, tmp_path):
        errors = np.array([100, 80, 60, 40, 20, 8, 3, 1, 0, 0]) * 1e-12
        write_wave(tmp_path, errors, -errors * 1e-3, cut=int(self.AT / 2e-12))
        result = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False)
        assert (result["wrong"], result["judged"]) == (0, 3)

    def test_deck_stops_writes_and_resumes(self):
        text = lock.DECK.read_text()
        deck = lock.checkpoint_deck(text, 31.5e-9)
        lines = deck.splitlines()
        first = lines.index("stop when time > 3.150000e-08")
        assert lines[first + 1] == "run"
        write = next(k for k, line in enumerate(lines) if line.startswith("wrdata lock.txt"))
        touch = lines.index("shell touch checkpoint.done")
        assert first < write < touch < lines.index("delete all") < lines.index("resume")
        assert deck.count("\nrun\n") == 1
        with pytest.raises(SimulationError):
            lock.checkpoint_deck(text.replace("\nrun\n", "\ntran\n"), 31.5e-9)


class TestSettleFigures:
    def test_settled_loop(self, tmp_path):
        errors = np.concatenate((-130e-12 * np.exp(-np.arange(24) / 4), np.tile([2e-12, -2e-12], 8)))
        write_wave(tmp_path, errors, np.zeros(errors.size))
        result = lock.settle_figures(tmp_path, VDD, TREF)
        assert result["start_err_ps"] == pytest.approx(130, abs=0.2)
        assert result["phase_hold_ps"] == pytest.approx(2, abs=0.2)
        assert result["drift_ps"] < 1
        assert result["count_err"] == 0
        assert result["cycles"] == 40

    def test_drifting_loop_reads_its_drift(self, tmp_path):
        errors = np.arange(30) * 1e-12
        write_wave(tmp_path, errors, np.zeros(errors.size))
        result = lock.settle_figures(tmp_path, VDD, TREF)
        assert result["drift_ps"] == pytest.approx(8, abs=0.2)

    def test_off_frequency_ring_miscounts(self, tmp_path):
        errors = np.zeros(20)
        write_wave(tmp_path, errors, errors, osc_hz=4.95e9)
        assert lock.settle_figures(tmp_path, VDD, TREF)["count_err"] == 2


def test_pump_code_follows_the_gain():
    low = lock.pump_code(-12e9, 0.7)
    high = lock.pump_code(-6e9, 0.7)
    assert 0 <= low < high <= 7


def band_curve(f_at_centre_ghz, gain_ghz_per_v=-10.0):
    grid = np.round(np.arange(0.20, 0.50 + 1e-9, 0.0125), 6)
    return grid, f_at_centre_ghz + gain_ghz_per_v * (grid - 0.35)


class TestPickBand:
    def test_nearest_to_centre_either_side(self):
        # band 4 meets 5.0 GHz at 0.33 V, band 5 at 0.40 V: band 4 is nearer
        curves = {4: band_curve(4.8), 5: band_curve(5.5)}
        best, wanted = lock.pick_band(curves)
        assert best[0] == 4 and best[1] == pytest.approx(0.33, abs=1e-6)
        assert best[2] == pytest.approx(-10e9, rel=1e-6)
        assert wanted == set()  # 0.33 V lies below centre, and band 5 above it is swept already
        curves = {4: band_curve(4.5), 5: band_curve(5.2)}
        best, _ = lock.pick_band(curves)
        assert best[0] == 5 and best[1] == pytest.approx(0.37, abs=1e-6)

    def test_asks_for_the_band_toward_centre(self):
        _, wanted = lock.pick_band({4: band_curve(4.8)})
        assert wanted == {5}
        _, wanted = lock.pick_band({4: band_curve(5.3)})
        assert wanted == {3}

    def test_bands_that_miss_point_the_way(self):
        best, wanted = lock.pick_band({3: band_curve(3.0), 4: band_curve(3.4)})
        assert best is None and wanted == {5}
        best, wanted = lock.pick_band({6: band_curve(8.0)})
        assert best is None and wanted == {5}
        best, wanted = lock.pick_band({7: band_curve(3.0)})
        assert best is None and wanted == set()


def test_ring_fit_recovers_a_cubic_and_fails_short():
    grid = np.round(np.arange(0.20, 0.50 + 1e-9, 0.0125), 6)
    x = grid - 0.35
    freq = 5.0 - 9.6 * x + 3.0 * x ** 2 + 20.0 * x ** 3
    coefficients, worst = lock.ring_fit((grid, freq), 0.35)
    assert coefficients == pytest.approx([20e9, 3e9, -9.6e9, 5e9], rel=1e-6)
    assert worst < 1e-9
    with pytest.raises(lock.BenchFailure):
        lock.ring_fit((grid[:4], freq[:4]), 0.45)


def test_behavioural_top_keeps_the_ports():
    text = (lock.snalp_sim.ROOT / "netlists" / "snalp_analog.sp").read_text()

    def ports(netlist):
        lines = netlist.replace("\n+", " ").splitlines()
        return next(line.split()[2:] for line in lines if line.lower().startswith(".subckt snalp_analog"))

    top = lock.behavioural_top(np.array([0.0, 0.0, -9.6e9, 5e9]), 0.35)
    assert ports(top) == ports(text)
    assert "-9.6e+09" in top or "-9600000000" in top


def test_behavioural_ring_follows_the_fit_on_both_sides():
    coefficients = np.array([20e9, 3e9, -9.6e9, 5e9])
    top = lock.behavioural_top(coefficients, 0.35)
    expression = next(line for line in top.splitlines() if line.startswith("Bph")).split("i=", 1)[1]
    for vctrl in (0.30, 0.34, 0.35, 0.36, 0.42):
        value = eval(expression.replace("v(vctrl)", repr(vctrl)))
        assert value == pytest.approx(np.polyval(coefficients, vctrl - 0.35), rel=1e-9)
    # clamped outside the fitted span
    assert eval(expression.replace("v(vctrl)", "0.9")) == pytest.approx(np.polyval(coefficients, 0.1), rel=1e-9)


class TestSignTotals:
    @staticmethod
    def run(wrong=0, judged=9, count=None):
        result = {"wrong": wrong, "judged": judged}
        if count is not None:
            result["count_err"] = count
        return result

    def test_clean_runs_give_the_worse_count(self):
        for first, second in ((0, 2), (2, 0)):
            signs = {"sign_later": self.run(judged=10, count=first), "sign_earlier": self.run(judged=9, count=second)}
            assert lock.sign_totals(signs) == (0, 19, 2)

    def test_a_cut_run_without_a_wrong_sign_fails(self):
        # a run cut at its checkpoint has no count, and the bench must not read that as 0
        signs = {"sign_later": self.run(judged=3), "sign_earlier": self.run(judged=10, count=0)}
        with pytest.raises(lock.BenchFailure):
            lock.sign_totals(signs)
        signs = {"sign_later": None, "sign_earlier": self.run(judged=10, count=0)}
        with pytest.raises(lock.BenchFailure):
            lock.sign_totals(signs)
        with pytest.raises(lock.BenchFailure):
            lock.sign_totals({})

    def test_a_wrong_sign_ends_without_a_count(self):
        signs = {"sign_later": self.run(wrong=3, judged=3), "sign_earlier": None}
        assert lock.sign_totals(signs) == (3, 3, None)
        signs = {"sign_later": self.run(judged=3), "sign_earlier": self.run(wrong=2, judged=3)}
        assert lock.sign_totals(signs) == (2, 6, None)

    def test_cut_run_read_from_its_waveforms(self, tmp_path):
        # the right sign up to the checkpoint, then the run is cut: judged, but no count and no figure
        errors = np.array([100, 80, 60, 40, 20, 8, 3, 1, 0, 0]) * 1e-12
        write_wave(tmp_path, errors, -errors * 1e-3, cut=int(TestCheckpoint.AT / 2e-12))
        cut = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False)
        write_wave(tmp_path, -errors, errors * 1e-3)
        whole = lock.sign_figures(tmp_path, VDD, TPRE, C1, C2)
        with pytest.raises(lock.BenchFailure):
            lock.sign_totals({"sign_later": cut, "sign_earlier": whole})
        assert lock.sign_totals({"sign_later": whole, "sign_earlier": whole}) == (0, 12, 0)


class TestSearch:
    def test_staircase_holds_each_level(self):
        points = [float(word) for word in lock.staircase([0.3, 0.4, 0.3], step=1e-9, start=2e-9, edge=20e-12).split()]
        assert points == pytest.approx([0, 0.3, 2.98e-9, 0.3, 3e-9, 0.4, 3.98e-9, 0.4, 4e-9, 0.3])

    def test_points_from_the_chord(self):
        # 5.3 GHz at 0.30 V and 4.3 GHz at 0.40 V meet 5.0 GHz at 0.33 V
        points = lock.predicted_points({4: (5.3, 4.3), 5: (6.3, 5.3), 3: (4.6, 3.6)})
        assert points[4] == pytest.approx(0.33)
        assert points[5] == pytest.approx(0.43)
        assert points[3] == pytest.approx(0.26)

    def test_band_nearest_centre_in_both_orders(self):
        assert lock.choose_band({4: 0.33, 5: 0.43, 3: 0.26}) == 4
        assert lock.choose_band({5: 0.43, 4: 0.38, 3: 0.30}) == 4
        assert lock.choose_band({4: 0.39, 3: 0.32}) == 3

    def test_bands_without_a_point_are_passed_over(self):
        # a band that gave no frequency, or whose chord rises, has no point
        points = lock.predicted_points({0: (np.nan, 2.0), 1: (4.0, 4.2), 4: (5.2, 4.2)})
        assert points[0] is None and points[1] is None
        assert lock.choose_band(points) == 4
        with pytest.raises(lock.BenchFailure):
            lock.choose_band({0: None, 7: 0.12, 6: 0.55})

    def test_band_ramp_grid_stays_inside_the_sweep(self, monkeypatch, tmp_path):
        # a ramp of a known linear band: 5.0 GHz at 0.35 V, -10 GHz/V
        def fake_run(make_deck, folder, name):
            text = make_deck("3p")
            low, high = (float(v) for v in re.findall(r"pwl\(0 0 1n (\S+) \S+ \S+ \S+ (\S+)\)", text)[0])
            stop = float(re.search(r"\.tran 1p (\S+)", text).group(1))
            t = np.arange(0, stop, 1e-12)
            vctrl = np.interp(t, [0, lock.osc.SETTLE, stop], [low, low, high])
            phase = np.cumsum((5e9 - 10e9 * (vctrl - 0.35)) * 1e-12)
            out = 0.7 * (np.mod(phase, 1.0) < 0.5)
            Path(folder).mkdir(parents=True, exist_ok=True)
            np.savetxt(Path(folder) / "band4.txt", np.column_stack((t, out, vctrl)), header="time v(out) v(vctrl)",
                       comments="")
        monkeypatch.setattr(lock.osc, "run_with_retry", fake_run)
        context = {"header": "", "cells": "", "vdd": 0.7, "dir": tmp_path}
        grid, freq = lock.band_ramp(context, 4, 0.33)
        assert grid[0] >= 0.33 - lock.SEARCH_REACH and grid[-1] <= 0.33 + lock.SEARCH_REACH
        assert np.all(np.abs(np.diff(grid) - 0.0125) < 1e-9)
        assert freq == pytest.approx(5.0 - 10.0 * (grid - 0.35), rel=2e-3)
        point, gain = lock.osc_measure.gain_at_frequency(grid, freq, 5.0)
        assert point == pytest.approx(0.35, abs=1e-3)
        assert gain == pytest.approx(-10.0, rel=0.02)


class TestStart:
    SOLVED = {"xpll.iunit": 0.42, "xpll.ibias_amp": 0.26, "xpll.vctrl": 0.35, "xpll.xcp.idle": 0.33}
    NODES = ["xpll.iunit", "xpll.ibias_amp", "xpll.vctrl", "xpll.xlpf.nz", "xpll.xcp.idle", "xpll.xvco.n1",
             "xpll.xpfd.a"]

    def test_every_node_pinned(self):
        text = lock.start_conditions(self.NODES, self.SOLVED, 0.3327, 0.7)
        values = dict(line[len(".ic v("):].split(")=") for line in text.splitlines())
        assert set(values) == set(self.NODES)
        assert float(values["xpll.vctrl"]) == float(values["xpll.xlpf.nz"]) == pytest.approx(0.3327)
        assert float(values["xpll.xcp.idle"]) == pytest.approx(0.33)
        assert float(values["xpll.xvco.n1"]) == pytest.approx(0.7)
        assert float(values["xpll.xpfd.a"]) == 0.0

    def test_behavioural_phase_starts_at_zero(self):
        nodes = [name for name in self.NODES if "xvco" not in name] + ["xpll.vco"]
        text = lock.start_conditions(nodes, self.SOLVED, 0.3327, 0.7, behavioural=True)
        assert ".ic v(xpll.vco)=0\n" in text
        with pytest.raises(lock.BenchFailure):
            lock.start_conditions(self.NODES[:-2], self.SOLVED, 0.3327, 0.7, behavioural=True)

    def test_missing_solution_or_ring_node_fails(self):
        with pytest.raises(lock.BenchFailure):
            lock.start_conditions(self.NODES, {}, 0.3327, 0.7)
        with pytest.raises(lock.BenchFailure):
            lock.start_conditions([name for name in self.NODES if "xvco" not in name], self.SOLVED, 0.3327, 0.7)

    def test_print_all_parsed_without_device_nodes(self):
        text = ("xpll.iunit = 4.19e-01\nn.xpll.xbias.nu#di = 7.0e-01\nxpll.xcp.idle = 3.3e-01\n"
                "vsup#branch = -2.7e-04\nref_clk = 7.0e-01\nxpll.garbled = abc\n")
        assert lock.parse_print_all(text) == {"xpll.iunit": 0.419, "xpll.xcp.idle": 0.33}
        assert lock.parse_print_all("no values here\n") == {}

    def test_parked_top_keeps_ports_and_drops_tspc(self, tmp_path):
        top = lock.parked_top()
        lines = [line.split()[0].lower() for line in top.splitlines() if line.strip()]
        assert {"xbias", "xcp", "xlpf", "xvcal", "xvcmp", "xvco"} <= set(lines)
        assert not {"xpfd", "xdiv", "xdiv2", "xmux", "xbuf"} & set(lines)
        header = next(line for line in top.splitlines() if line.startswith(".subckt"))
        source = (lock.snalp_sim.ROOT / "netlists" / "snalp_analog.sp").read_text().replace("\n+", " ")
        original = next(line for line in source.splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == original.split()[2:]
        broken = tmp_path / "top.sp"
        broken.write_text(source.replace("xcp ", "* xcp "))
        with pytest.raises(lock.BenchFailure):
            lock.parked_top(broken)


class TestFirstEdges:
    def test_two_edges_a_period_apart(self):
        fb = [1.2e-9, 5.21e-9, 9.212e-9]
        assert lock.first_edges(fb) == pytest.approx((5.21e-9, 9.212e-9))
        assert lock.first_edges(fb, start=1e-9) == pytest.approx((1.2e-9, 5.21e-9))

    def test_too_few_or_miscounted_edges_fail(self):
        with pytest.raises(lock.BenchFailure):
            lock.first_edges([1.2e-9, 5.21e-9])
        # a count cut short by a stray edge
        with pytest.raises(lock.BenchFailure):
            lock.first_edges([1.6e-9, 3.6e-9, 7.6e-9])


def project_row(name):
    """A row of the configuration or of the limits that it includes."""
    rows = []
    for file in ("snalp.toml", "snalp.limits.toml"):
        rows += tomllib.loads((lock.snalp_sim.ROOT / "signoff" / file).read_text()).get("spec", [])
    return next(row for row in rows if row["name"] == name)


def within(row, value):
    return row.get("min", -np.inf) <= value <= row.get("max", np.inf)


class TestEachRunJudged:
    @staticmethod
    def run(judged):
        return {"wrong": 0, "judged": judged, "count_err": 0}

    @staticmethod
    def toward(folder, errors, settled):
        """A whole sign run whose pump drives the error toward the settled error."""
        folder.mkdir(exist_ok=True)
        errors = np.asarray(errors) * 1e-12
        write_wave(folder, errors, -(errors - settled) * 1e-3)
        return lock.judged_about(lock.sign_figures(folder, VDD, TPRE, C1, C2), settled)

    def test_the_smaller_run_in_both_orders(self):
        assert lock.fewest_judged({"sign_later": self.run(9), "sign_earlier": self.run(4)}) == 4
        assert lock.fewest_judged({"sign_later": self.run(4), "sign_earlier": self.run(9)}) == 4

    def test_a_run_judged_once_reads_one(self, tmp_path):
        later = self.toward(tmp_path / "later", [-100, -60, -25, 5, 30, 45, 53, 57, 59, 60], 60e-12)
        earlier = self.toward(tmp_path / "earlier", [100, 62, 61, 60.5, 60.2, 60.1, 60, 60, 60, 60], 60e-12)
        assert (later["judged"], earlier["judged"]) == (7, 1)
        signs = {"sign_later": later, "sign_earlier": earlier}
        assert lock.sign_totals(signs) == (0, 8, 0)
        assert lock.fewest_judged(signs) == 1
        assert not within(project_row("lock_sign_judged_each"), 1)

    def test_a_large_settled_error_is_caught(self, tmp_path):
        # settled 60 ps late, the earlier run sits within the margin after two cycles while the later run
        # alone meets the six judged cycles; settled 60 ps early, the roles swap
        rising = [-100, -60, -25, 5, 30, 45, 53, 57, 59, 60]
        falling = [100, 70, 63, 61, 60.5, 60.2, 60.1, 60, 60, 60]
        for sign, weak, strong in ((1, "sign_earlier", "sign_later"), (-1, "sign_later", "sign_earlier")):
            settled = sign * 60e-12
            signs = {strong: self.toward(tmp_path / strong, [sign * e for e in rising], settled),
                     weak: self.toward(tmp_path / weak, [sign * e for e in falling], settled)}
            assert (signs[strong]["judged"], signs[weak]["judged"]) == (7, 2)
            wrong, judged, _ = lock.sign_totals(signs)
            assert wrong == 0 and within(project_row("lock_sign_judged"), judged)
            assert lock.fewest_judged(signs) == 2
            assert not within(project_row("lock_sign_judged_each"), 2)

            tail = np.concatenate((sign * 150e-12 * np.exp(-np.arange(24) / 4) + settled, np.full(16, settled)))
            write_wave(tmp_path, tail, np.zeros(tail.size))
            result = lock.settle_figures(tmp_path, VDD, TREF)
            assert result["settled_err_ps"] == pytest.approx(sign * 60, abs=0.2)
            assert not within(project_row("lock_settled_err"), result["settled_err_ps"])

    def test_settled_error_row_holds_both_signs(self):
        row = project_row("lock_settled_err")
        assert row["figure"] == "lock.settled_err_ps"
        for value in (1.7, 7.0, -7.0, 24.9, -24.9):
            assert within(row, value)
        for value in (25.1, -25.1, 60.0, -60.0):
            assert not within(row, value)
        assert project_row("lock_sign_judged_each")["figure"] == "lock.judged_min_run_cycles"

    def test_checkpoint_path(self, tmp_path):
        # a run stopped before its checkpoint judged nothing; a run cut at its checkpoint keeps its three
        cut = int(TestCheckpoint.AT / 2e-12)
        errors = np.array([-100, -90, -85, -80, -70, -60, -50, -45, -40, -38]) * 1e-12
        write_wave(tmp_path, errors, errors * 1e-3, cut=cut)
        wrong = lock.judged_about(lock.sign_figures(tmp_path, VDD, TPRE, C1, C2, count=False), 0.0,
                                  lock.CHECK_MARGIN_PS)
        for signs in ({"sign_later": wrong, "sign_earlier": None}, {"sign_later": None, "sign_earlier": wrong}):
            assert lock.sign_totals(signs) == (3, 3, None)
            assert lock.fewest_judged(signs) == 0
        right = {**wrong, "wrong": 0}
        assert lock.fewest_judged({"sign_later": right, "sign_earlier": wrong}) == 3

    def test_no_run_fails(self):
        with pytest.raises(lock.BenchFailure):
            lock.fewest_judged({})
