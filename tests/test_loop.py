import numpy as np
import pytest

import loop

# second-order type-II loop (C2 = 0, no delay): closed forms for crossover, margin and -3 dB point
ICP, KVCO, N, R, C1 = 20e-6, -4e9, 20, 12e3, 6.7e-12
TAU = R * C1
A = ICP * abs(KVCO) / (N * C1)


def closed_form_crossover():
    omega2 = (A**2 * TAU**2 + np.sqrt(A**4 * TAU**4 + 4 * A**2)) / 2
    return np.sqrt(omega2) / (2 * np.pi)


def closed_form_3db():
    wn = np.sqrt(A)
    zeta = TAU * wn / 2
    b = 1 + 2 * zeta**2
    return wn * np.sqrt(b + np.sqrt(b**2 + 1)) / (2 * np.pi)


def test_crossover_matches_closed_form():
    assert loop.crossover(ICP, KVCO, N, R, C1, 0.0, delay=0) == pytest.approx(closed_form_crossover(), rel=1e-4)


def test_phase_margin_matches_closed_form():
    fc = closed_form_crossover()
    expected = np.degrees(np.arctan(2 * np.pi * fc * TAU))
    assert loop.phase_margin(ICP, KVCO, N, R, C1, 0.0, delay=0) == pytest.approx(expected, abs=0.01)


def test_closed_loop_3db_matches_closed_form():
    assert loop.closed_loop_3db(ICP, KVCO, N, R, C1, 0.0, delay=0) == pytest.approx(closed_form_3db(), rel=2e-3)


def test_delay_and_ripple_pole_cost_margin():
    plain = loop.phase_margin(ICP, KVCO, N, R, C1, 0.0, delay=0)
    real = loop.phase_margin(ICP, KVCO, N, R, C1, C1 / 16)
    assert plain - real > 10


def test_crossover_scales_with_pump_current():
    low = loop.crossover(ICP, KVCO, N, R, C1, C1 / 16)
    high = loop.crossover(2 * ICP, KVCO, N, R, C1, C1 / 16)
    assert 1.6 < high / low < 2.1
    assert loop.crossover(ICP, KVCO, 2 * N, R, C1, C1 / 16) < low


def test_gain_sign_does_not_matter():
    assert loop.crossover(ICP, 4e9, N, R, C1, C1 / 16) == pytest.approx(loop.crossover(ICP, -4e9, N, R, C1, C1 / 16))


def test_icp_for_crossover_inverts_crossover():
    icp = loop.icp_for_crossover(7.5e6, KVCO, N, R, C1, C1 / 16)
    assert loop.crossover(icp, KVCO, N, R, C1, C1 / 16) == pytest.approx(7.5e6, rel=1e-4)


@pytest.mark.parametrize("target, code", [(3.5e-6, 0), (1e-6, 0), (21e-6, 5), (19.0e-6, 4), (24.4e-6, 6), (28e-6, 7), (90e-6, 7)])
def test_pump_code(target, code):
    assert loop.pump_code(target, 3.5e-6) == code


def test_unit_current_follows_supply_and_resistor():
    assert loop.unit_current(0.70) == pytest.approx(3.5e-6)
    assert loop.unit_current(0.70, 1.2) == pytest.approx(3.5e-6 / 1.2)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        loop.pump_code(-1e-6, 3.5e-6)
    with pytest.raises(ValueError):
        loop.pump_code(1e-6, 0)
    with pytest.raises(ValueError):
        loop.crossover(0.0, KVCO, N, R, C1, C1 / 16)


def test_filter_values_from_netlist(tmp_path):
    netlist = tmp_path / "lpf.sp"
    netlist.write_text("* f\n.subckt lpf vctrl vss\nR1 vctrl nz {10k*res_scale} ; r\n"
                       "C1 nz vss {5p*cap_scale}\nC2 vctrl vss {0.3p*cap_scale}\n.ends\n")
    r, c1, c2 = loop.filter_values(netlist, res_scale=1.2, cap_scale=0.8)
    assert (r, c1, c2) == pytest.approx((12e3, 4e-12, 0.24e-12))


def test_filter_values_missing_part_fails(tmp_path):
    netlist = tmp_path / "lpf.sp"
    netlist.write_text("* f\nR1 vctrl nz {10k*res_scale}\nC1 nz vss {5p*cap_scale}\n")
    with pytest.raises(ValueError):
        loop.filter_values(netlist)
    with pytest.raises(ValueError):
        loop.spice_number("12q")


# pump code rule, bandwidth window and rows over N

Q8 = 23759


def boundary_dc(c, n, q8=Q8):
    """Count difference at which the rule moves from code c + 1 to code c."""
    return q8 * n / (256 * np.sqrt((c + 1) * (c + 2)))


@pytest.mark.parametrize("c", range(7))
def test_code_flips_at_the_geometric_mean_of_neighbours(c):
    edge = boundary_dc(c, 20)
    assert loop.code_for_counts(int(np.ceil(edge + 1e-9)), 20, Q8) == c
    assert loop.code_for_counts(int(np.floor(edge - 1e-9)), 20, Q8) == c + 1


def test_codes_zero_and_seven():
    assert loop.code_for_counts(100000, 16, Q8) == 0
    assert loop.code_for_counts(1, 24, Q8) == 7
    # just past the last boundaries
    assert loop.code_for_counts(int(boundary_dc(0, 16)) + 1, 16, Q8) == 0
    assert loop.code_for_counts(int(boundary_dc(6, 24)), 24, Q8) == 7


def test_code_grows_with_n_and_falls_with_gain():
    assert loop.code_for_counts(300, 24, Q8) > loop.code_for_counts(300, 16, Q8)
    assert loop.code_for_counts(300, 20, Q8) > loop.code_for_counts(600, 20, Q8)


def test_counts_and_gain_give_the_same_code():
    vdd = 0.70
    per_count = loop.counts_for_gain(1.0, vdd)
    for n in loop.N_RANGE:
        for dc in range(150, 1200, 7):
            kvco = -dc / per_count
            assert loop.code_for_gain(kvco, n, vdd, Q8) == loop.code_for_counts(dc, n, Q8)


def test_counts_for_gain_known_value():
    # 10 GHz/V over 25 mV is 250 MHz, counted at N = 16 over 8192 cycles of 4 ns
    assert loop.counts_for_gain(-10e9, 0.70) == pytest.approx(512.0)
    assert loop.counts_for_gain(10e9, 0.70) == pytest.approx(512.0)


def test_code_rule_ignores_supply():
    assert loop.code_for_gain(-8e9, 20, 0.665, Q8) == loop.code_for_gain(-8e9 * 0.665 / 0.735, 20, 0.735, Q8)


def test_bad_code_inputs_fail():
    for dc, n in [(0, 20), (-40, 20), (12.5, 20), (True, 20), (300, 15), (300, 25), (300, 20.0)]:
        with pytest.raises(ValueError):
            loop.code_for_counts(dc, n, Q8)
    with pytest.raises(ValueError):
        loop.code_for_gain(0.0, 20, 0.7, Q8)
    with pytest.raises(ValueError):
        loop.code_for_gain(float("nan"), 20, 0.7, Q8)
    with pytest.raises(ValueError):
        loop.code_for_gain(-8e9, 20, 0.0, Q8)


@pytest.fixture(scope="module")
def window():
    return loop.bandwidth_window()


def test_window_edges_sit_on_a_row(window):
    r, c1, c2 = window["filter"]
    spreads = loop.corner_spreads()
    low, high = window["gain"]
    at_low = loop.spread_rows(low, r, c1, c2, *spreads[window["low_corner"]])
    at_high = loop.spread_rows(high, r, c1, c2, *spreads[window["high_corner"]])
    assert at_low["bw_low"] == pytest.approx(loop.BW_LOW_MIN, rel=1e-3)
    assert at_high["bw_high"] == pytest.approx(loop.BW_HIGH_MAX, rel=1e-3)
    assert not loop.rows_hold(loop.spread_rows(low * 0.99, r, c1, c2, *spreads[window["low_corner"]]))
    assert not loop.rows_hold(loop.spread_rows(high * 1.01, r, c1, c2, *spreads[window["high_corner"]]))
    for gain in (low * 1.001, window["centre_gain"], high * 0.999):
        for spread in spreads.values():
            assert loop.rows_hold(loop.spread_rows(gain, r, c1, c2, *spread))


def test_target_at_the_geometric_centre(window):
    r, c1, c2 = window["filter"]
    low, high = window["crossover"]
    assert loop.predicted_crossover(window["centre_gain"], r, c1, c2) == pytest.approx(np.sqrt(low * high), rel=1e-4)


def test_code_lands_in_the_window_where_the_steps_allow(window):
    """Where the ideal (code + 1) lies between 2 and 8, the code picked keeps every corner's rows."""
    q8 = loop.code_target_q8()
    x = q8 / 256
    low, high = window["gain"]
    vdd = 0.70
    for n in (16, 20, 24):
        for ideal in np.geomspace(2.0, 8.0, 40):
            dc = x * n / ideal
            code = loop.code_for_gain(-dc / loop.counts_for_gain(1.0, vdd), n, vdd, q8)
            gain = (code + 1) * dc / n * loop.GAIN_PER_X
            assert low <= gain <= high, (n, ideal, code)


def test_code_at_the_window_edge_steps_inward(window):
    """A gain at which the current code would leave the window moves to the code nearest the centre."""
    q8 = loop.code_target_q8()
    low, high = window["gain"]
    n = 20
    # code 3 right at the low edge of the window: the rule must go up to code 4
    dc = low / loop.GAIN_PER_X * n / 4
    assert loop.code_for_counts(int(dc), n, q8) == 4
    # code 3 right at the high edge: down to code 2
    dc = high / loop.GAIN_PER_X * n / 4
    assert loop.code_for_counts(int(np.ceil(dc)), n, q8) == 2
    # and the codes picked land inside the window
    for code, dc in ((4, low / loop.GAIN_PER_X * n / 4), (2, high / loop.GAIN_PER_X * n / 4)):
        assert low < (code + 1) * dc / n * loop.GAIN_PER_X < high


def test_generated_constants_match_the_filter():
    path = loop.CONSTANTS_SVH
    assert path.exists(), "run python3 model/loop.py constants"
    first = path.read_text().splitlines()[0]
    assert "generated by model/loop.py" in first.lower() and "python3 model/loop.py constants" in first
    assert loop.read_constants(path) == loop.code_target_q8()


def test_write_and_read_constants(tmp_path):
    out = tmp_path / "constants.svh"
    q8 = loop.write_constants(out)
    assert loop.read_constants(out) == q8
    (tmp_path / "bad.svh").write_text("// nothing here\n")
    with pytest.raises(ValueError):
        loop.read_constants(tmp_path / "bad.svh")


def test_corner_spreads_need_both_scales(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {res_scale = 1.0}\n')
    with pytest.raises(ValueError):
        loop.corner_spreads(limits)
    limits.write_text('[[corner]]\nname = "tt"\nparams = {res_scale = 1.1, cap_scale = 0.9}\n')
    assert loop.corner_spreads(limits) == {"tt": (1.1, 0.9)}


def linear_fit(slope=-8e9):
    import oscfit
    vctrl = np.linspace(0.0, 0.7, 57)
    table = {band: [(v, (3.30e9 + 0.5e9 * band + slope * (v - 0.35)) / 1e9) for v in vctrl] for band in range(8)}
    return oscfit.OscFit(table)


def test_rows_over_n_use_the_true_gain_not_the_stored_one():
    """DR18: the logic stored a gain 8% high; the rows must follow the table's gain."""
    fit = linear_fit(-8e9)
    vdd = 0.70
    stored = -8e9 * 1.08
    logic = {n: (4, loop.code_for_gain(stored, n, vdd)) for n in (19, 20)}
    per_n, _ = loop.bandwidth_over_n(logic, fit, vdd)
    r, c1, c2 = loop.filter_values()
    for n, rows in per_n.items():
        icp = loop.unit_current(vdd) * (logic[n][1] + 1)
        assert rows["kvco"] == pytest.approx(-8e9, rel=1e-3)
        assert rows["crossover"] == pytest.approx(loop.crossover(icp, -8e9, n, r, c1, c2), rel=1e-4)
        with_stored = loop.crossover(icp, stored, n, r, c1, c2)
        assert with_stored / rows["crossover"] > 1.06


def test_rows_over_n_settle_where_the_band_meets_n():
    fit = linear_fit(-8e9)
    per_n, _ = loop.bandwidth_over_n({20: (4, 3)}, fit, 0.70)
    # band 4: 5.30 GHz at 0.35 V, -8 GHz/V, so 5.0 GHz at 0.3875 V
    assert per_n[20]["vctrl"] == pytest.approx(0.3875, abs=1e-5)


@pytest.mark.parametrize("codes", [(2, 5), (5, 2)])
def test_rows_over_n_pick_the_worst_in_either_order(codes):
    fit = linear_fit(-8e9)
    logic = {20: (4, codes[0]), 21: (4, codes[1])}
    per_n, worst = loop.bandwidth_over_n(logic, fit, 0.70)
    slow = 20 if codes[0] < codes[1] else 21
    fast = 21 if slow == 20 else 20
    assert worst["bw_min"] == (per_n[slow]["bw_low"], slow)
    assert worst["bw_max"] == (per_n[fast]["bw_high"], fast)
    assert worst["pm_min"][0] == min(rows["pm"] for rows in per_n.values())


def test_rows_over_n_bad_input_fails():
    fit = linear_fit()
    with pytest.raises(ValueError):
        loop.bandwidth_over_n({}, fit, 0.7)
    with pytest.raises(ValueError):
        loop.bandwidth_over_n({20: (4, 8)}, fit, 0.7)
    with pytest.raises(ValueError):
        loop.bandwidth_over_n({20: (9, 3)}, fit, 0.7)


def test_calibrate_counts_on_a_straight_band():
    fit = linear_fit(-8e9)
    entry = loop.calibrate(fit, 21, 0.70)
    # 5.25 GHz: band 4 at 0.35625 V (band 3 at 0.29375 V), between the taps at 0.350 and 0.375 V;
    # counts 10854 and 10444 there
    assert entry["band"] == 4 and entry["taps"] == pytest.approx((0.350, 0.375))
    assert entry["counts"] == [10854, 10444] and entry["dc"] == 410
    assert entry["code"] == loop.code_for_counts(410, 21)


def test_spur_bound_follows_ripple_capacitor():
    r, c1 = 7.5e3, 10.7e-12
    small = loop.spur_estimate_dbc(14e-6, -9.6e9, r, c1, 0.27e-12)
    large = loop.spur_estimate_dbc(14e-6, -9.6e9, r, c1, 0.54e-12)
    assert 4.5 < small - large < 6.1
    # 10% of 14 uA for 80 ps, 2 q f_ref into about 2.25 kohm, FM index |Kvco| V / (2 f_ref)
    z = abs(loop.filter_impedance(2j * np.pi * 250e6, r, c1, 0.27e-12))
    expected = 20 * np.log10(9.6e9 * 2 * 0.1 * 14e-6 * 80e-12 * 250e6 * z / 500e6)
    assert small == pytest.approx(expected, abs=0.01)


# measures of the comparator's development check (benches/dev/vcmp_check.py)

def vcmp_check():
    import importlib.util
    path = loop.ROOT / "benches" / "dev" / "vcmp_check.py"
    spec = importlib.util.spec_from_file_location("vcmp_check", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_staircase_offset():
    check = vcmp_check()
    levels = 0.35 + np.arange(-5, 6) * 1e-3
    assert check.staircase_offset(levels, levels > 0.3523) == pytest.approx(0.3525)
    assert check.staircase_offset(levels, levels > 0.3477) == pytest.approx(0.3475)
    # a stray early decision above does not count
    decisions = levels > 0.3513
    decisions[2] = True
    assert check.staircase_offset(levels, decisions) == pytest.approx(0.3515)


def test_staircase_offset_needs_a_crossing():
    check = vcmp_check()
    levels = np.arange(5) * 1e-3
    with pytest.raises(check.CheckError):
        check.staircase_offset(levels, np.ones(5, dtype=bool))
    with pytest.raises(check.CheckError):
        check.staircase_offset(levels, np.zeros(5, dtype=bool))
    with pytest.raises(check.CheckError):
        check.staircase_offset(levels[::-1], levels[::-1] > 2e-3)
    with pytest.raises(check.CheckError):
        check.staircase_offset(levels, np.array([False, True]))


def test_fundamental_amplitude_of_a_sine_on_a_drift():
    check = vcmp_check()
    t = np.linspace(0, 40e-9, 40001)
    v = 0.35 + 1e3 * t + 5e-6 * np.sin(2 * np.pi * t / 4e-9) + 2e-6 * np.sin(4 * np.pi * t / 4e-9)
    amplitude, ripple = check.fundamental_amplitude(t, v, 4e-9, 4e-9, 8)
    assert amplitude == pytest.approx(5e-6, rel=1e-2)
    assert 10e-6 < ripple < 15e-6
    with pytest.raises(check.CheckError):
        check.fundamental_amplitude(t, v, 4e-9, 4e-9, 20)


def test_decision_delays_follow_the_falling_edge():
    check = vcmp_check()
    t = np.linspace(0, 16e-9, 16001)
    clk = np.where((t % 4e-9) < 2e-9, 0.7, 0.0)
    # the output toggles 150 ps after each falling edge (at 2, 6, 10, 14 ns)
    out = np.where(((t - 2.15e-9) // 4e-9) % 2 == 0, 0.7, 0.0)
    delays = check.decision_delays(t, clk, out, 0.7)
    assert delays == pytest.approx(np.full(delays.size, 0.15e-9), abs=2e-12)
    assert delays.size >= 3
    with pytest.raises(check.CheckError):
        check.decision_delays(t, clk, np.zeros_like(t), 0.7)


# supply step: the feedback edge's error after a step in the ring's frequency

def integrated_error(step_hz, icp, kvco, n, r, c1, c2, delay, stop=400e-9, dt=2e-12):
    """The same loop stepped in time: pump current from the delayed error, the filter's two capacitors."""
    f_ref = 1 / loop.REF_PERIOD
    lag = int(round(delay / dt))
    history = np.zeros(int(stop / dt) + 1)
    error = v = v1 = 0.0
    for k in range(1, history.size):
        current = -icp * f_ref * (history[k - 1 - lag] if k - 1 >= lag else 0.0)
        error += dt * (abs(kvco) * v + step_hz) / (n * f_ref)
        v, v1 = v + dt * (current - (v - v1) / r) / c2, v1 + dt * (v - v1) / (r * c1)
        history[k] = error
    k = int(np.argmax(np.abs(history)))
    return history[k], k * dt


@pytest.mark.parametrize("r", [6e3, 12e3])
def test_frequency_step_matches_the_second_order_closed_form(r):
    a = ICP * abs(KVCO) / (N * C1)
    wn = np.sqrt(a)
    zeta = r * C1 * wn / 2
    assert zeta < 1
    expected = 19e6 * loop.REF_PERIOD / N / wn * np.exp(-zeta * np.arccos(zeta) / np.sqrt(1 - zeta**2))
    when = np.arccos(zeta) / (wn * np.sqrt(1 - zeta**2))
    peak, instant = loop.frequency_step_error(19e6, ICP, KVCO, N, r, C1, 0.0, delay=0)
    assert peak == pytest.approx(expected, rel=1e-3)
    assert instant == pytest.approx(when, rel=5e-3)


def test_frequency_step_sign_and_scale():
    up, _ = loop.frequency_step_error(10e6, ICP, KVCO, N, R, C1, C1 / 40)
    down, _ = loop.frequency_step_error(-20e6, ICP, KVCO, N, R, C1, C1 / 40)
    assert up > 0
    assert down == pytest.approx(-2 * up, rel=1e-9)
    stronger, _ = loop.frequency_step_error(10e6, 2 * ICP, KVCO, N, R, C1, C1 / 40)
    assert stronger < 0.8 * up


def test_frequency_step_with_ripple_pole_and_delay_matches_a_time_stepped_loop():
    c2, delay = C1 / 20, 3e-9
    peak, instant = loop.frequency_step_error(15e6, ICP, KVCO, N, R, C1, c2, delay)
    expected, when = integrated_error(15e6, ICP, KVCO, N, R, C1, c2, delay)
    assert peak == pytest.approx(expected, rel=0.01)
    assert instant == pytest.approx(when, rel=0.02)
    plain, _ = loop.frequency_step_error(15e6, ICP, KVCO, N, R, C1, c2, 0.0)
    assert peak > plain * 1.01


def test_frequency_step_bad_input_fails():
    with pytest.raises(ValueError):
        loop.frequency_step_error(10e6, 0.0, KVCO, N, R, C1, 0.0)
    with pytest.raises(ValueError):
        loop.frequency_step_error(float("nan"), ICP, KVCO, N, R, C1, 0.0)
    with pytest.raises(ValueError, match="unstable"):
        loop.frequency_step_error(10e6, ICP, KVCO, N, R, C1, C1 / 40, delay=400e-9)
