#!/usr/bin/env python3
"""Bias block from a 1 ns supply ramp at each corner: its three currents, I0 R / VDD and its power."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import snalp_sim

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


def check(corner):
    table = snalp_sim.corners()[corner]
    vdd = float(table["vdd"])
    res_scale = float(table["params"]["res_scale"])
    folder = snalp_sim.ROOT / "build" / "dev" / "bias_check" / corner
    deck = f"""* bias start-up and currents
{snalp_sim.corner_header(corner)}.include "{snalp_sim.ROOT / 'netlists' / 'bias.sp'}"
vdd vdd 0 pwl(0 0 1n {vdd})
xbias ibias_vco ibias_amp iunit vdd 0 bias
* the ring's mirror diode and the pump's two diodes
vring vdd ring 0
Nring ibias_vco ibias_vco ring ring pmos_rvt l=40n nfin=2
vamp amp 0 0
Namp ibias_amp ibias_amp amp amp nmos_rvt l=40n nfin=2
vunit unit 0 0
Nunit iunit iunit unit unit nmos_rvt l=40n nfin=2
Cw_ibias_vco ibias_vco 0 {{cwire}}
.option method=trap
.tran 10p 30n 0 50p
.control
run
meas tran i_vco avg i(vring) from=25n to=30n
meas tran i_amp avg i(vamp) from=25n to=30n
meas tran i_unit avg i(vunit) from=25n to=30n
meas tran i_supply avg i(vdd) from=25n to=30n
.endc
.end
"""
    log = snalp_sim.run_deck(deck, folder, "bias")
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("i_vco", "i_amp", "i_unit", "i_supply"):
            values[parts[0]] = float(parts[2])
    if len(values) != 4:
        raise snalp_sim.SimulationError(f"{corner}: missing measurements")
    ratio = values["i_unit"] * 100e3 * res_scale / vdd
    # the ring's fixed current is the ring's own supply, so it is left out of the bias power
    power = (-values["i_supply"] - values["i_vco"]) * vdd
    return corner, values, ratio, power


def main():
    with ProcessPoolExecutor(len(CORNERS)) as pool:
        for corner, values, ratio, power in pool.map(check, CORNERS):
            print(f"{corner:8s} ibias_vco {values['i_vco'] * 1e6:6.2f} uA  ibias_amp {values['i_amp'] * 1e6:5.2f} uA  "
                  f"iunit {values['i_unit'] * 1e6:5.3f} uA  I0 R/VDD {ratio:.4f}  bias power {power * 1e6:5.1f} uW")


if __name__ == "__main__":
    main()
