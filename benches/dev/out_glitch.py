#!/usr/bin/env python3
"""Output path: /2 count, and the shortest pulse at the tile load through select changes either way."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import div_measure  # noqa: E402
import measure  # noqa: E402
import snalp_sim  # noqa: E402

ROOT = snalp_sim.ROOT
LEAVES = ["div2", "outmux", "obuf"]
EDGE_PS = 15
SWITCHES_NS = [2.013, 4.047, 6.031, 8.071]
STOP_NS = 10.0


def deck(corner, freq, switches, stop, outfile):
    header = snalp_sim.corner_header(corner)
    vdd = snalp_sim.corners()[corner]["vdd"]
    period = 1 / freq
    width = period / 2 - EDGE_PS * 1e-12
    includes = "".join(f'.include "{ROOT / "netlists" / (leaf + ".sp")}"\n' for leaf in LEAVES)
    points = ["0 0"]
    level = 0
    for instant in switches:
        points.append(f"{instant:.4f}n {level * vdd}")
        level ^= 1
        points.append(f"{instant + 0.02:.4f}n {level * vdd}")
    sel = f"vsel selsrc 0 pwl({' '.join(points)})"
    step = min(1e-12, period / 100)
    return f"""* output path, {freq / 1e9:.2f} GHz, {corner}
{header}{includes}
vsup vdd 0 pwl(0 0 50p {vdd})
vdrv vdrv 0 pwl(0 0 50p {vdd})
vsrc src 0 pulse(0 {vdd} 100p {EDGE_PS}p {EDGE_PS}p {width:.6e} {period:.6e})
* source inverters
nsp1 drv1 src vdrv vdrv pmos_lvt l=20n nfin=3
nsn1 drv1 src 0 0 nmos_lvt l=20n nfin=3
nsp2 osc drv1 vdrv vdrv pmos_lvt l=20n nfin=6
nsn2 osc drv1 0 0 nmos_lvt l=20n nfin=6
cw1 drv1 0 {{cwire}}
cw2 osc 0 {{cwire}}
{sel}
rsel selsrc sel 2k
cw3 sel 0 {{cwire}}
xdiv2 osc half vdd 0 div2
xmux osc half sel muxout vdd 0 outmux
xbuf muxout clk_out vdd 0 obuf
cload clk_out 0 20f
.option method=trap
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} v(osc) v(half) v(sel) v(clk_out) i(vsup)
.endc
.end
"""


def run_one(args):
    corner, freq, switches, stop = args
    name = f"out_{freq / 1e9:.2f}g_{len(switches)}"
    folder = ROOT / "build" / "dev" / "out" / corner / name
    vdd = snalp_sim.corners()[corner]["vdd"]
    started = time.time()
    snalp_sim.run_deck(deck(corner, freq, switches, stop, name + ".txt"), folder, name)
    wall = time.time() - started
    wave = snalp_sim.read_wrdata(folder / (name + ".txt"), ["time", "v(osc)", "v(half)", "v(clk_out)", "i(vsup)"])
    t = wave["time"]
    counts = div_measure.divided_counts(t, wave["v(osc)"], wave["v(half)"], vdd / 2, settle=0.5e-9)
    div2_err = div_measure.count_error(counts, 2)
    result = {"corner": corner, "freq": freq, "div2_err": div2_err, "wall": wall}
    if switches:
        near, steady = [], []
        edges = [0.5e-9] + [s * 1e-9 for s in switches] + [t[-1]]
        for k, instant in enumerate(switches):
            near.append(div_measure.shortest_pulse(t, wave["v(clk_out)"], vdd / 2, instant * 1e-9 - 0.2e-9,
                                                   instant * 1e-9 + 1.0e-9))
        for start, stop_ in zip(edges[:-1], edges[1:]):
            if stop_ - start > 1.5e-9:
                steady.append(div_measure.shortest_pulse(t, wave["v(clk_out)"], vdd / 2, start + 1.0e-9,
                                                         stop_ - 0.25e-9))
        result["near_ps"] = [round(x * 1e12, 1) for x in near]
        result["steady_ps"] = [round(x * 1e12, 1) for x in steady]
        result["glitch_ratio_pct"] = div_measure.glitch_ratio_pct(near, steady)
        late = t > 1.0e-9
        out = wave["v(clk_out)"][late]
        rise10 = measure.edge_times(t[late], out, 0.1 * vdd)
        rise90 = measure.edge_times(t[late], out, 0.9 * vdd)
        index = np.searchsorted(rise10, rise90) - 1
        valid = index >= 0
        result["low_v"] = round(float(out.min()), 3)
        result["high_v"] = round(float(out.max()), 3)
        result["rise_10_90_ps"] = round(float(np.median(rise90[valid] - rise10[index[valid]])) * 1e12, 1)
    else:
        power = measure.average_power(t, np.full_like(t, vdd), -wave["i(vsup)"], 1e-9, t[-1])
        result["power_mw"] = power * 1e3
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    jobs = []
    for corner in args.corners.split(","):
        jobs.append((corner, 6e9, SWITCHES_NS, STOP_NS * 1e-9))
        jobs.append((corner, 5e9, [], 4e-9))
    with ProcessPoolExecutor(args.jobs) as pool:
        for result in pool.map(run_one, jobs):
            print(result, flush=True)


if __name__ == "__main__":
    main()
