#!/usr/bin/env python3
"""Closed loop with behavioural detector, pump, oscillator and divider around the real filter."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import snalp_sim  # noqa: E402

PERIOD = 4e-9


def deck(args, header, lpf, outfile):
    vdd = 0.7
    # oscillator phase in cycles: fb rises when it passes a multiple of N
    first_ref = 1e-9
    phase0 = args.n - args.f0 * (first_ref + args.start_ps * 1e-12)
    return f"""* behavioural loop
{header}
.include "{lpf}"

vsup vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {first_ref - 10e-12} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})
rref refsrc ref 2k
cref ref 0 1f

* detector
aadc [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
apull one pull1
.model pull1 d_pullup
aup one refd null rst upd upbd ff1
adn one fbd null rst dnd dnbd ff1
.model ff1 d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
aand [upd dnd] both and1
.model and1 d_and(rise_delay=10e-12 fall_delay=10e-12)
adly both rst buf1
.model buf1 d_buffer(rise_delay=40e-12 fall_delay=10e-12)
adac [upd dnd] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)

* pump: up steers the sink, dn the source
bcp 0 vctrl i={args.icp}*(v(dn)-v(up))/{vdd}
xlpf vctrl 0 lpf

* oscillator and divider
cph ph 0 1
bph 0 ph i=max({args.f0}+({args.kvco})*(v(vctrl)-{args.v0}), 1e8)
bfb fb 0 v={vdd / 2}+{vdd / 2}*tanh(30*sin(2*pi*v(ph)/{args.n}))

.ic v(ph)={phase0} v(vctrl)={args.v0} v(xlpf.nz)={args.v0}
.option method=trap
.tran 2p {args.stop_ns}n 0 5p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {outfile} v(ref) v(fb) v(vctrl)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kvco", type=float, default=-4e9, help="oscillator gain, Hz/V")
    parser.add_argument("--f0", type=float, default=5e9, help="frequency at v0, Hz")
    parser.add_argument("--v0", type=float, default=0.35, help="preset control voltage")
    parser.add_argument("--icp", type=float, default=21e-6, help="pump current, A")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--start-ps", type=float, default=120.0, dest="start_ps")
    parser.add_argument("--stop-ns", type=float, default=400.0, dest="stop_ns")
    args = parser.parse_args()

    context = snalp_sim.bench_context("loop_behavioural")
    folder = context["dir"]
    started = time.time()
    lpf = snalp_sim.ROOT / "netlists" / "lpf.sp"
    snalp_sim.run_deck(deck(args, context["header"], lpf, "loop.txt"), folder, "loop")
    wave = snalp_sim.read_wrdata(folder / "loop.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    ref = measure.edge_times(wave["time"], wave["v(ref)"], 0.35)
    fb = measure.edge_times(wave["time"], wave["v(fb)"], 0.35)
    times, error = measure.pair_edges(ref, fb, PERIOD)
    settled, hold = measure.settle_hold(error)
    for instant, value in zip(times[::5], error[::5]):
        print(f"* t = {instant * 1e9:7.1f} ns  phase error = {value * 1e12:8.2f} ps")
    snalp_sim.print_figure("start_err_ps", abs(error[0]) * 1e12)
    snalp_sim.print_figure("settled_ps", settled * 1e12)
    snalp_sim.print_figure("phase_hold_ps", hold * 1e12)
    snalp_sim.print_figure("wall_s", time.time() - started)


if __name__ == "__main__":
    main()
