from pathlib import Path

import pytest

import power_blocks

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "netlists" / "snalp_analog.sp").read_text()


def test_every_block_but_the_filter_gets_its_own_supply():
    text, fed = power_blocks.split_top(TOP)
    assert set(fed) == set(power_blocks.BLOCKS) - {"xlpf"}
    assert "xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd_xcp vss cp" in text
    assert "vp_xcp vdd vdd_xcp 0" in text
    assert text.index("vp_xbuf") < text.index(".ends")
    assert "+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd vss" in text


def test_unknown_or_missing_instance_fails():
    with pytest.raises(power_blocks.PowerError, match="not in the block list"):
        power_blocks.split_top(TOP.replace("xbuf muxout", "xextra muxout"))
    with pytest.raises(power_blocks.PowerError, match="no instance xdiv2"):
        power_blocks.split_top(TOP.replace("xdiv2 vco half vdd vss div2\n", ""))


def test_currents_and_power():
    log = ("ip_xcp              =  1.000000e-05 from=  1e-09 to=  2e-09\n"
           "ip_xvco             =  5.000000e-04 from=  1e-09 to=  2e-09\n"
           "ip_supply           =  -5.100000e-04 from=  1e-09 to=  2e-09\n")
    currents = power_blocks.read_currents(log, ["xcp", "xvco"])
    blocks, supply = power_blocks.block_power(currents, 0.7)
    assert blocks == {"pump": pytest.approx(7e-6), "oscillator": pytest.approx(3.5e-4)}
    assert supply == pytest.approx(3.57e-4)


@pytest.mark.parametrize("log", ["ip_xcp = 1e-5\n", "ip_xcp = 1e-5\nip_supply = failed\n"])
def test_missing_or_failed_measure_fails(log):
    with pytest.raises(power_blocks.PowerError):
        power_blocks.read_currents(log, ["xcp"])
