#!/usr/bin/env python3
"""Supply power of each block of the whole loop in lock at 5.0 GHz, from a 0 V source in each block's vdd."""

import argparse
import json
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import lock  # noqa: E402
import measure  # noqa: E402
import snalp_sim  # noqa: E402

BLOCKS = {
    "xbias": "bias", "xpfd": "detector", "xcp": "pump", "xlpf": "filter", "xvcal": "calibration ladder",
    "xvcmp": "control comparator", "xvco": "oscillator", "xdiv": "divider", "xdiv2": "/2", "xmux": "output mux",
    "xbuf": "output buffer and 20 fF load",
}
MEASURED_CYCLES = 4


class PowerError(Exception):
    pass


def split_top(text):
    """snalp_analog with every instance's vdd on a node of its own, fed through a 0 V source from vdd.

    Returns the text and the instances that have a vdd pin. The netlist itself is left as it is.
    """
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt snalp_analog")), None)
    end = next((k for k, line in enumerate(lines) if k > (start or 0) and line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise PowerError("snalp_analog.sp holds no .subckt snalp_analog ... .ends")
    fed = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[0].lower() not in BLOCKS:
            raise PowerError(f"instance {words[0]} of snalp_analog is not in the block list")
        nodes = words[1:-1]
        if nodes.count("vdd") > 1:
            raise PowerError(f"instance {words[0]} has vdd on more than one pin")
        if "vdd" in nodes:
            nodes[nodes.index("vdd")] = f"vdd_{words[0].lower()}"
            lines[k] = " ".join([words[0], *nodes, words[-1]])
            fed.append(words[0].lower())
    missing = set(BLOCKS) - {line.split()[0].lower() for line in lines[start + 1:end] if line.strip()[:1].lower() == "x"}
    if missing:
        raise PowerError(f"snalp_analog has no instance {', '.join(sorted(missing))}")
    sources = [f"vp_{name} vdd vdd_{name} 0" for name in fed]
    return "\n".join(lines[:end] + ["* power probes"] + sources + lines[end:]) + "\n", fed


def probe_lines(fed, start, stop):
    lines = [".save " + " ".join(f"i(v.xpll.vp_{name})" for name in fed)]
    lines += [f".meas tran ip_{name} avg i(v.xpll.vp_{name}) from={start:.6e} to={stop:.6e}" for name in fed]
    lines.append(f".meas tran ip_supply avg i(vsup) from={start:.6e} to={stop:.6e}")
    return "\n".join(lines) + "\n"


def read_currents(log, fed):
    """Average current of each probe and of the whole supply, from the run's log; a missing one fails."""
    found = {}
    for name in [*fed, "supply"]:
        values = re.findall(rf"(?im)^ip_{re.escape(name)}\s*=\s*(\S+)", log)
        if not values:
            raise PowerError(f"no measure of ip_{name} in the run's log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise PowerError(f"ip_{name} is not a number: {values[-1]}") from None
    return found


def block_power(currents, vdd):
    """Watts drawn from vdd by each block, and by the whole supply source (whose current ngspice gives negative)."""
    blocks = {BLOCKS[name]: vdd * current for name, current in currents.items() if name != "supply"}
    return blocks, -vdd * currents["supply"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=MEASURED_CYCLES + 2,
                        help="reference cycles of the run in lock; the last ones but the first are averaged")
    args = parser.parse_args()
    if args.cycles < 3:
        parser.error("--cycles must be at least 3")
    started = time.time()
    context = snalp_sim.bench_context("power", args.corner)
    vdd = context["vdd"]

    tuned, preset, ic = lock.presets(context, vdd)
    lock.print_presets(tuned, preset)
    fb_edges = lock.first_pass(context, preset, ic)
    top, fed = split_top((snalp_sim.ROOT / "netlists" / "snalp_analog.sp").read_text())

    tref = fb_edges[1]
    start, stop = tref + 1.5 * lock.PERIOD, tref + (args.cycles - 0.5) * lock.PERIOD
    folder, log, _, _ = lock.moved_run(context, preset, ic, "power", fb_edges, 0.0, args.cycles,
                                       options=probe_lines(fed, start, stop), top=top)
    wave = lock.waveforms(folder)
    times, error = lock.cycle_errors(wave, vdd, tref)
    blocks, supply = block_power(read_currents(log, fed), vdd)
    total = sum(blocks.values())

    for name, watts in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"* {name}: {watts * 1e6:.2f} uW")
    print(f"* over {args.cycles - 2} reference cycles in lock, largest phase error {max(abs(error)) * 1e12:.2f} ps")
    snalp_sim.print_figure("blocks_mw", total * 1e3)
    snalp_sim.print_figure("supply_mw", supply * 1e3)
    (context["dir"] / "power.json").write_text(json.dumps({
        "corner": args.corner, "cycles": args.cycles - 2, "window_s": [start, stop], "blocks": blocks,
        "supply_w": supply, "lock_err_max_ps": float(max(abs(error)) * 1e12), "run": folder.as_posix()}, indent=1) + "\n")
    snalp_sim.print_run_time(started)
    if abs(total - supply) > 0.02 * supply:
        raise PowerError(f"the blocks add up to {total * 1e3:.4f} mW against {supply * 1e3:.4f} mW from the supply")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, snalp_sim.SimulationError, measure.MeasureError, lock.BenchFailure, OSError, ValueError) as exc:
        print(f"power_blocks: {exc}", file=sys.stderr)
        sys.exit(1)
