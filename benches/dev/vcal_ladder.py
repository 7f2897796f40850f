#!/usr/bin/env python3
"""Ladder taps for every code, off-leakage into vctrl, and settling of the filter to a tap."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import snalp_sim as sim  # noqa: E402

ROOT = sim.ROOT
FOLDER = ROOT / "build" / "dev" / "vcal"


def pins(code, cal_en, vdd):
    lines = []
    bits = {f"tap{k}": bool(code >> k & 1) for k in range(4)}
    bits["cal_en"] = cal_en
    for name, high in bits.items():
        lines.append(f"V{name} {name}_src 0 {vdd if high else 0}")
        lines.append(f"R{name} {name}_src {name} 2k")
    return "\n".join(lines)


def deck(corner, body, control):
    vdd = float(sim.corners()[corner]["vdd"])
    return vdd, f"""* vcal
{sim.corner_header(corner)}
.include "{ROOT}/netlists/vcal.sp"
.include "{ROOT}/netlists/lpf.sp"
Vdd vdd 0 {vdd}
X1 vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd 0 vcal
Cw_vtap vtap 0 {{cwire}}
{body.format(vdd=vdd)}
.control
{control}
.endc
.end
"""


def taps(corner):
    values = []
    for code in range(16):
        vdd, text = deck(corner, pins(code, True, float(sim.corners()[corner]["vdd"])) + "\nRload vctrl 0 1G",
                         "op\nprint v(vctrl) i(Vdd)")
        log = sim.run_deck(text, FOLDER, f"taps_{corner}_{code}")
        volts = float(log.split("v(vctrl) = ")[1].split()[0])
        supply = -float(log.split("i(vdd) = ")[1].split()[0])
        values.append(volts)
        print(f"{corner} code {code:2d}: {volts * 1e3:7.2f} mV  supply {supply * vdd * 1e6:.1f} uW")
    return values


def leakage(corner):
    vdd = float(sim.corners()[corner]["vdd"])
    worst = 0.0
    for code in (0, 6, 12):
        _, text = deck(corner, pins(code, False, vdd) + "\nVforce vctrl 0 0",
                       f"set wr_singlescale\nset wr_vecnames\ndc Vforce 0 {vdd} 0.01\nwrdata leak_{corner}_{code}.txt i(Vforce)")
        sim.run_deck(text, FOLDER, f"leak_{corner}_{code}")
        data = sim.read_wrdata(FOLDER / f"leak_{corner}_{code}.txt", ["v-sweep", "i(vforce)"])
        peak = float(np.max(np.abs(data["i(vforce)"])))
        worst = max(worst, peak)
        print(f"{corner} code {code}: off-leakage into vctrl, 0 V to VDD, largest {peak * 1e12:.1f} pA")
    return worst


def settling(corner, code=6):
    vdd = float(sim.corners()[corner]["vdd"])
    body = pins(code, True, vdd) + "\nX2 vctrl 0 lpf\n.ic v(vctrl)=0 v(x2.nz)=0"
    _, text = deck(corner, body, "set wr_singlescale\nset wr_vecnames\ntran 1n 2000n uic\n"
                   f"wrdata settle_{corner}.txt v(vctrl) v(vtap)")
    sim.run_deck(text, FOLDER, f"settle_{corner}")
    data = sim.read_wrdata(FOLDER / f"settle_{corner}.txt", ["time", "v(vctrl)", "v(vtap)"])
    final = data["v(vtap)"][-1]
    error = np.abs(data["v(vctrl)"] - final)
    outside = np.nonzero(error > 1e-3)[0]
    if outside.size and outside[-1] == error.size - 1:
        print(f"{corner} code {code}: not within 1 mV of {final * 1e3:.1f} mV by 2000 ns "
              f"({data['v(vctrl)'][-1] * 1e3:.1f} mV)")
        for instant in (100e-9, 200e-9, 300e-9, 500e-9):
            print(f"  at {instant * 1e9:.0f} ns: {np.interp(instant, data['time'], data['v(vctrl)']) * 1e3:.1f} mV")
        return None
    t_settle = data["time"][outside[-1] + 1] if outside.size else 0.0
    print(f"{corner} code {code}: filter from 0 V to {final * 1e3:.1f} mV within 1 mV at {t_settle * 1e9:.0f} ns")
    for instant in (100e-9, 200e-9, 300e-9, 500e-9):
        print(f"  at {instant * 1e9:.0f} ns: {np.interp(instant, data['time'], data['v(vctrl)']) * 1e3:.1f} mV")
    return t_settle


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--quick", action="store_true", help="skip the tap table")
    parser.add_argument("--settle-only", action="store_true", help="only the settling run at tt")
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args()
    FOLDER = Path(args.folder)
    if args.settle_only:
        settling("tt")
        sys.exit(0)
    if not args.quick:
        taps("tt")
    settling("tt")
    settling("ss_hot")
    leakage("ff_hot")
