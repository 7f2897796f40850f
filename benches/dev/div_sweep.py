#!/usr/bin/env python3
"""Divider counts for every N at one input frequency, and the highest input frequency counting right."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import div_measure  # noqa: E402
from measure import MeasureError, average_power  # noqa: E402
import snalp_sim  # noqa: E402

ROOT = snalp_sim.ROOT
LEAVES = ["prescaler45", "pcount", "scount", "eoc"]
EDGE_PS = 15
FRAMES = 4


def split(n):
    """(P code, S) for N = 4P + S with P = 4 + code."""
    return n // 4 - 4, n % 4


def deck(corner, n, freq, stop, outfile, hold=False):
    header = snalp_sim.corner_header(corner)
    vdd = snalp_sim.corners()[corner]["vdd"]
    pcode, scode = split(n)
    period = 1 / freq
    width = period / 2 - EDGE_PS * 1e-12
    includes = "".join(f'.include "{ROOT / "netlists" / (leaf + ".sp")}"\n' for leaf in LEAVES)
    ties = "\n".join(
        f"r{name} {'hi' if level else 'lo'} {name} 10k"
        for name, level in (("p0", pcode & 1), ("p1", pcode >> 1), ("s0", scode & 1), ("s1", scode >> 1))
    )
    step = min(1e-12, period / 100)
    return f"""* divider count, N = {n}, {freq / 1e9:.2f} GHz, {corner}
{header}{includes}.include "{ROOT / 'netlists' / 'div.sp'}"
.param mm_sigma=0
vsup vdd 0 pwl(0 0 50p {vdd})
vdrv vdrv 0 pwl(0 0 50p {vdd})
vhi hi 0 pwl(0 0 50p {vdd})
vlo lo 0 0
{ties}
vsrc src 0 pulse(0 {vdd} 100p {EDGE_PS}p {EDGE_PS}p {width:.6e} {period:.6e})
* source inverters
nsp1 drv1 src vdrv vdrv pmos_lvt l=20n nfin=3
nsn1 drv1 src 0 0 nmos_lvt l=20n nfin=3
nsp2 in drv1 vdrv vdrv pmos_lvt l=20n nfin=6
nsn2 in drv1 0 0 nmos_lvt l=20n nfin=6
cw1 drv1 0 {{cwire}}
cw2 in 0 {{cwire}}
xdiv in p0 p1 s0 s1 fb vdd 0 div
* phase detector input as load
nln fbl fb 0 0 nmos_lvt l=20n nfin=2
nlp fbl fb vdd vdd pmos_lvt l=20n nfin=2
.option method=trap
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} v(in) v(fb) i(vsup) i(vdrv)
.endc
.end
"""


def run_one(args):
    corner, n, freq, stop_frames = args
    folder = ROOT / "build" / "dev" / "div" / corner / f"n{n}_{freq / 1e9:.2f}g"
    name = f"n{n}_{freq / 1e9:.2f}g"
    period = 1 / freq
    stop = (stop_frames + 1.5) * n * period + 0.3e-9
    vdd = snalp_sim.corners()[corner]["vdd"]
    started = time.time()
    snalp_sim.run_deck(deck(corner, n, freq, stop, name + ".txt"), folder, name)
    wall = time.time() - started
    wave = snalp_sim.read_wrdata(folder / (name + ".txt"), ["time", "v(in)", "v(fb)", "i(vsup)"])
    t = wave["time"]
    try:
        counts = div_measure.divided_counts(t, wave["v(in)"], wave["v(fb)"], vdd / 2, settle=n * period)
        err = div_measure.count_error(counts, n)
    except MeasureError:
        counts, err = [], 99
    power = average_power(t, np.full_like(t, vdd), -wave["i(vsup)"], t[-1] - stop_frames * n * period, t[-1])
    return corner, n, freq, err, list(counts), power, wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--n", default="16,17,18,19,20,21,22,23,24")
    parser.add_argument("--ghz", default="5")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    jobs = [(corner, int(n), float(f) * 1e9, args.frames)
            for corner in args.corners.split(",") for n in args.n.split(",") for f in args.ghz.split(",")]
    with ProcessPoolExecutor(args.jobs) as pool:
        for corner, n, freq, err, counts, power, wall in pool.map(run_one, jobs):
            print(f"{corner:8s} N={n:2d} f={freq / 1e9:6.2f} GHz err={err:2d} counts={[int(c) for c in counts]} "
                  f"P={power * 1e3:.3f} mW wall={wall:.1f}s", flush=True)


if __name__ == "__main__":
    main()
