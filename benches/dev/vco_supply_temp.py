#!/usr/bin/env python3
"""Where 5.0 GHz sits in one band at tt process across supply and temperature, and the ring's power there."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import osc
import osc_measure
import snalp_sim

CONDITIONS = [(0.70, 25), (0.665, -40), (0.735, -40), (0.735, 125), (0.665, 125)]


def header(vdd, temp):
    text = snalp_sim.corner_header("tt")
    text = text.replace(".temp 25", f".temp {temp}").replace(".param vdd=0.7", f".param vdd={vdd}")
    return text


def cells():
    return snalp_sim.bench_context("vco_supply_temp")["cells"]


def locate(job):
    band, vdd, temp, low, high = job
    folder = snalp_sim.ROOT / "build" / "dev" / "vco_supply_temp" / f"b{band}_{vdd}_{temp}"
    stop = osc.SETTLE + (high - low) / osc.RAMP_RATE
    source = f"vc vctrl 0 pwl(0 0 1n {low} {osc.SETTLE:.4e} {low} {stop:.4e} {high})"
    text = osc.deck(header(vdd, temp), cells(), vdd, band, source, stop)
    snalp_sim.run_deck(text, folder, "sweep")
    wave = snalp_sim.read_wrdata(folder / f"band{band}.txt", ["time", "v(out)", "v(vctrl)"])
    t = wave["time"]
    keep = t >= osc.SETTLE
    mid, freq = osc_measure.period_frequencies(t[keep], wave["v(out)"][keep], vdd / 2)
    vctrl = np.interp(mid, t, wave["v(vctrl)"])
    grid = np.round(np.arange(low + 0.02, high - 0.02 + 1e-9, 0.0125), 6)
    fit = osc_measure.resample(vctrl, freq, grid, 0.01875) / 1e9
    try:
        return (vdd, temp), osc_measure.crossing(grid, fit, 5.0)
    except osc_measure.MeasureError:
        return (vdd, temp), None


def ring_power(band, vctrl):
    folder = snalp_sim.ROOT / "build" / "dev" / "vco_supply_temp" / "power"
    stop = osc.SETTLE + 4e-9
    text = osc.deck(snalp_sim.corner_header("tt"), cells(), 0.7, band, f"vc vctrl 0 pwl(0 0 1n {vctrl})", stop)
    text = text.replace("ibias_vco out vdd 0 vco", "ibias_vco out vddr 0 vco\nvring vdd vddr 0")
    text = text.replace("xbias ibias_vco ibias_amp iunit vdd 0 bias", "xbias ibias_vco ibias_amp iunit vddb 0 bias\nvbias vdd vddb 0")
    text = text.replace(f"wrdata band{band}.txt v(out) v(vctrl) i(vdd)",
                        f"wrdata power.txt v(out) i(vring) i(vbias)")
    snalp_sim.run_deck(text, folder, "power")
    wave = snalp_sim.read_wrdata(folder / "power.txt", ["time", "v(out)", "i(vring)", "i(vbias)"])
    t = wave["time"]
    f = osc_measure.mean_frequency(t, wave["v(out)"], 0.35, osc.SETTLE, stop)
    edges = osc_measure.edge_times(t, wave["v(out)"], 0.35)
    edges = edges[edges > osc.SETTLE]
    start, end = edges[0], edges[-1]
    window = (t >= start) & (t <= end)
    ring = 0.7 * np.trapezoid(wave["i(vring)"][window], t[window]) / (end - start)
    bias = 0.7 * np.trapezoid(wave["i(vbias)"][window], t[window]) / (end - start)
    return f, ring, bias


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="the band's 5.0 GHz point at tt")
    args = parser.parse_args()
    # wide enough to find the point outside the control window too
    jobs = [(args.band, vdd, temp, 0.02, 0.68) for vdd, temp in CONDITIONS]
    with ProcessPoolExecutor(len(jobs)) as pool:
        found = dict(pool.map(locate, jobs))
    nominal = found[(0.70, 25)]
    for (vdd, temp), point in found.items():
        if point is None:
            print(f"vdd {vdd:.3f} V, {temp:4d} C: 5.0 GHz not reached between 0.04 and 0.66 V")
            continue
        print(f"vdd {vdd:.3f} V, {temp:4d} C: 5.0 GHz at vctrl = {point:.4f} V, shift {1000 * (point - nominal):+.1f} mV")
    f, ring, bias = ring_power(args.band, nominal)
    print(f"ring at {f / 1e9:.3f} GHz: ring and buffer {ring * 1e6:.1f} uW, bias block {bias * 1e6:.1f} uW")


if __name__ == "__main__":
    main()
