#!/usr/bin/env python3
"""Detector driving the pump at 250 MHz: net charge per cycle against phase, and reset pulse width."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import snalp_sim as sim  # noqa: E402

ROOT = sim.ROOT
FOLDER = ROOT / "build" / "dev" / "pfd_cp"
PERIOD = 4e-9
CYCLES = 3

# ref and fb from 15 ps pulse edges through 2 kohm; vctrl held by a source
DECK = """* detector and pump, pulsed
{header}
.include "{root}/netlists/pfd.sp"
.include "{root}/netlists/cp.sp"
Vdd vdd 0 {vdd}
Vddpfd vdd_pfd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
Vfb fb_src 0 pulse(0 {vdd} {fb_delay} 15p 15p 1.985n 4n)
Rref ref_src ref 2k
Rfb fb_src fb 2k
X1 ref fb up upb dn dnb vdd_pfd 0 pfd
Iunit vdd iunit {iunit}
Ibias vdd ibias 2u
Vcode2 icp2_src 0 {c2}
Vcode1 icp1_src 0 {c1}
Vcode0 icp0_src 0 {c0}
Vamp amp_en_src 0 {amp}
Vpump pump_en_src 0 {vdd}
Ricp2 icp2_src icp2 2k
Ricp1 icp1_src icp1 2k
Ricp0 icp0_src icp0 2k
Ramp amp_en_src amp_en 2k
Rpump pump_en_src pump_en 2k
Vctrl vctrl 0 {vctrl}
X2 up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias vdd 0 cp
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 2p
wrdata {out} v(up) v(dn) v(upb) v(dnb) i(Vctrl) i(Vdd) i(Vddpfd)
.endc
.end
"""


def run_case(corner, vctrl, phase_ps, code=7, amp_en=True):
    table = sim.corners()[corner]
    vdd = float(table["vdd"])
    iunit = 3.5e-6 * (vdd / 0.70) / float(table["params"]["res_scale"])
    tag = f"{corner}_v{int(round(vctrl * 1000))}_p{phase_ps:+g}_c{code}_a{int(amp_en)}".replace("+", "p").replace("-", "m")
    out = f"{tag}.txt"
    text = DECK.format(
        header=sim.corner_header(corner), root=ROOT, vdd=vdd, iunit=f"{iunit:.6e}",
        fb_delay=f"{1e-9 + phase_ps * 1e-12:.6e}", vctrl=vctrl, stop=f"{1e-9 + CYCLES * PERIOD:.3e}",
        c2=vdd if code & 4 else 0, c1=vdd if code & 2 else 0, c0=vdd if code & 1 else 0,
        amp=vdd if amp_en else 0, out=out,
    )
    # one folder a run: each run writes its own .spiceinit
    sim.run_deck(text, FOLDER / tag, tag)
    data = sim.read_wrdata(FOLDER / tag / out, ["time", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vctrl)", "i(vdd)", "i(vddpfd)"])
    time = data["time"]
    # last full cycle, from 1 ns before a reference edge; positive charge = into vctrl (pulls it up)
    start = 1e-9 + (CYCLES - 1) * PERIOD - 1e-9
    stop = start + PERIOD
    keep = (time >= start) & (time <= stop)
    charge = float(np.trapezoid(data["i(vctrl)"][keep], time[keep]))
    up_w = pulse_width(time, data["v(up)"], vdd, start, stop)
    dn_w = pulse_width(time, data["v(dn)"], vdd, start, stop)
    power = float(-np.trapezoid(data["i(vdd)"][keep], time[keep]) / PERIOD * vdd)
    power_pfd = float(-np.trapezoid(data["i(vddpfd)"][keep], time[keep]) / PERIOD * vdd)
    skew = crossing_skew(time, data, vdd, start, stop)
    return {"corner": corner, "vctrl": vctrl, "phase_ps": phase_ps, "code": code, "amp_en": amp_en,
            "charge_fC": charge * 1e15, "up_ps": up_w * 1e12, "dn_ps": dn_w * 1e12, "power_uW": power * 1e6,
            "pfd_uW": power_pfd * 1e6, "skew_ps": skew * 1e12}


def crossings(time, wave, level, start, stop):
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], wave[keep]
    above = v > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def crossing_skew(time, data, vdd, start, stop):
    """Largest time between a true output's mid-supply crossing and its complement's."""
    worst = 0.0
    for true, comp in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
        a = crossings(time, data[true], vdd / 2, start, stop)
        b = crossings(time, data[comp], vdd / 2, start, stop)
        if a.size != b.size or a.size == 0:
            raise sim.SimulationError("true and complement outputs cross a different number of times")
        worst = max(worst, float(np.max(np.abs(a - b))))
    return worst


def pulse_width(time, wave, vdd, start, stop):
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], wave[keep]
    above = v > vdd / 2
    rise = np.nonzero(~above[:-1] & above[1:])[0]
    fall = np.nonzero(above[:-1] & ~above[1:])[0]
    if rise.size != 1 or fall.size != 1:
        raise sim.SimulationError("expected one output pulse per cycle")

    def cross(i):
        return t[i] + (vdd / 2 - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])

    return cross(fall[0]) - cross(rise[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--vctrl", nargs="+", type=float, default=[0.20, 0.35, 0.50])
    parser.add_argument("--phases", nargs="+", type=float, default=[0, 1, 5, 20, -1, -5, -20])
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--amp-off", action="store_true")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    cases = [(c, v, p) for c in args.corners for v in args.vctrl for p in args.phases]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run_case(*case, code=args.code, amp_en=not args.amp_off), cases))
    for row in results:
        table = sim.corners()[row["corner"]]
        icp = 3.5e-6 * (float(table["vdd"]) / 0.70) / float(table["params"]["res_scale"]) * (args.code + 1)
        spe = -row["charge_fC"] * 1e-15 / icp * 1e12
        print(f"{row['corner']:8s} vctrl {row['vctrl']:.2f}  fb-ref {row['phase_ps']:+6.1f} ps  "
              f"Q {row['charge_fC']:+8.4f} fC  Q/Icp {-spe:+7.2f} ps  up {row['up_ps']:6.1f} ps  "
              f"dn {row['dn_ps']:6.1f} ps  skew {row['skew_ps']:4.1f} ps  pump {row['power_uW']:.1f} uW  "
              f"pfd {row['pfd_uW']:.1f} uW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
