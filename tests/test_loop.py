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
