#!/usr/bin/env python3
"""Bias bench: servo loop margins, bias currents and start-up, nominal and over ten mismatch seeds."""

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from operator import attrgetter
from pathlib import Path

import numpy as np

import bias_measure
import pump_seeds
import snalp_sim
from measure import MeasureError

NOMINAL = 0
SEEDS = pump_seeds.SEEDS
MM_SIGMA = pump_seeds.MM_SIGMA
VCTRL = 0.35
SWEEP = "dec 40 1k 100g"
PRINT_STEP = 1e-12
GROUND = "vss"

# code 3, amp_en and pump_en high, both sides parked
PINS = {"up": False, "upb": True, "dn": False, "dnb": True, "icp0": True, "icp1": True, "icp2": False,
        "amp_en": True, "pump_en": True}


@dataclass(frozen=True)
class Loop:
    name: str
    subckt: str
    instance: str             # the subcircuit's instance in the testbench
    gates: tuple              # devices whose gate pin is moved onto the cut's drive node
    node: str


LOOPS = (Loop("servo", "bias", "xbias", ("Ni2a", "Ni2b"), "x"),
         Loop("replica", "cp", "xcp", ("Nan1", "Nap1"), "rep"))


@dataclass(frozen=True)
class Ramp:
    name: str
    rise: float
    stop: float
    steps: tuple              # largest steps to try in turn, each after the one before collapsed
    grid: tuple = ()          # (from, to, spacing) of forced time points


# The step collapses now and then at a pin held a few uV from a rail (up, or the pump's icp0b), at
# ff_cold most often. On the fast ramp that happened at most seeds, during the ramp and up to 11 ns
# after it, so its first 20 ns are held to a grid. On the slow ramp it happens at about one seed in
# forty, and a shorter step gets through.
RAMPS = (Ramp("slow", 1e-6, 1.4e-6, (1e-9, 200e-12)),
         Ramp("fast", 100e-12, 400e-9, (200e-12, 20e-12),
              ((0, 200e-12, 2e-12), (200e-12, 2e-9, 10e-12), (2e-9, 20e-9, 50e-12))))

# bias-block devices read at the operating point, by name prefix
CORE = "nc1"
AMP = "na1"
STARTUP = ("ns1",)


def drive_node(loop):
    return f"{loop.node}_loop"


def inline_includes(text, base, depth=0):
    """The text with every .include replaced by the file it names, so that the cuts can edit any cell."""
    if depth > 8:
        raise snalp_sim.SimulationError("includes nest deeper than 8 files")
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", line, re.I)
        if not match:
            lines.append(line)
            continue
        path = Path(os.path.expandvars(match.group(1)))
        path = path if path.is_absolute() else Path(base) / path
        if not path.exists():
            raise snalp_sim.SimulationError(f"included file {path} is missing")
        lines.append(inline_includes(path.read_text(), path.parent, depth + 1))
    return "\n".join(lines) + "\n"


def subckt_span(lines, name):
    """(first, last) line numbers of the one definition of a subcircuit: its .subckt and .ends lines."""
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise snalp_sim.SimulationError(f"the cells define subckt {name} {len(starts)} times, not once")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[k], re.I):
            return starts[0], k
        if re.match(r"\s*\.subckt\b", lines[k], re.I):
            break
    raise snalp_sim.SimulationError(f"subckt {name} has no .ends of its own")


def element_words(line):
    if line.lstrip().startswith("*"):
        return []
    return re.split(r"[;$]", line, maxsplit=1)[0].split()


def device_names(text, subckt):
    lines = text.splitlines()
    first, last = subckt_span(lines, subckt)
    return [words[0].lower() for words in map(element_words, lines[first + 1:last])
            if words and words[0][0].lower() == "n"]


def cut_loop(text, loop):
    """The cells with the loop cut at its devices' gates: they move to a new node, fed from the old one
    through a 0 V source (Vprobe) and joined by a 0 A source (Iprobe) from ground, so the loading is
    unchanged. Both carry ac 0 until an injection sets one of them."""
    lines = text.splitlines()
    first, last = subckt_span(lines, loop.subckt)
    ports = [word.lower() for word in lines[first].split()[2:]]
    if GROUND not in ports:
        raise snalp_sim.SimulationError(f"subckt {loop.subckt} has no port {GROUND}")
    new = drive_node(loop)
    body = range(first + 1, last)
    used = {word.lower() for k in body for word in element_words(lines[k])}
    for taken in (new, "vprobe", "iprobe"):
        if taken in used:
            raise snalp_sim.SimulationError(f"subckt {loop.subckt} already uses the name {taken}")

    for device in loop.gates:
        hits = [k for k in body if [word.lower() for word in element_words(lines[k])[:1]] == [device.lower()]]
        if len(hits) != 1:
            raise snalp_sim.SimulationError(f"subckt {loop.subckt} holds {len(hits)} devices named {device}, not one")
        k = hits[0]
        match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(\s.*)$", lines[k])
        if not match or match.group(2).lower() != loop.node.lower():
            raise snalp_sim.SimulationError(f"the gate of {device} in subckt {loop.subckt} is not on {loop.node}: "
                                            f"{lines[k].strip()}")
        lines[k] = match.group(1) + new + match.group(3)

    others = [k for k in body if loop.node.lower() in [word.lower() for word in element_words(lines[k])[1:]]]
    if not others:
        raise snalp_sim.SimulationError(f"nothing but the cut devices is on {loop.node} in subckt {loop.subckt}")
    probes = [f"* {loop.name} loop cut by the bias bench",
              f"Vprobe {new} {loop.node} dc 0 ac 0",
              f"Iprobe {GROUND} {new} dc 0 ac 0"]
    return "\n".join(lines[:last] + probes + lines[last:]) + "\n"


def testbench(title, sigma, supply, control):
    pins = "\n".join(f"r{pin} {'vdd' if high else '0'} {pin} 10k\nc{pin} {pin} 0 1f" for pin, high in PINS.items())
    return f"""* {title}
.include header.sp
.include cells.sp
.param mm_sigma={sigma:g}

{supply}
vctrl vctrl 0 {VCTRL:g}

* pins through 10 kohm and 1 fF, as from a gate
{pins}

xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd 0 cp
xbias ibias_vco ibias_amp iunit vdd 0 bias
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2

* parked mirrors carry only leakage at -40 C: 10 Gohm a node steadies the solver
.options rshunt=1e10
.option method=trap

.control
{control}
.endc
.end
"""


def op_names(devices):
    names = ["v(vdd)", "v(xbias.x)", "v(xbias.tail)", "@r.xbias.ru[resistance]", "@r.xbias.rt[resistance]"]
    return names + [f"@n.xbias.{device}[ids]" for group in devices.values() for device in group]


def loop_control(devices):
    lines = ["op"] + [f"print {name}" for name in op_names(devices)]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for loop in LOOPS:
        probe, source = f"v.{loop.instance}.vprobe", f"i.{loop.instance}.iprobe"
        lines += [f"alter {probe} acmag = 1", f"ac {SWEEP}",
                  f"let v_return = v({loop.instance}.{loop.node})",
                  f"let v_drive = v({loop.instance}.{drive_node(loop)})",
                  f"wrdata {loop.name}_voltage.txt v_return v_drive",
                  f"alter {probe} acmag = 0", f"alter {source} acmag = 1", f"ac {SWEEP}",
                  f"let i_return = i({probe})",
                  f"wrdata {loop.name}_current.txt i_return",
                  f"alter {source} acmag = 0"]
    return "\n".join(lines)


def ramp_sources(ramp, vdd):
    lines = [f"vsup vdd 0 dc {vdd:g} pwl(0 0 {ramp.rise:.6g} {vdd:g})"]
    ticks = sorted({round(t * 1e15) for start, stop, spacing in ramp.grid
                    for t in np.arange(start, stop, spacing) if t > 0})
    if ticks:
        points = " ".join(f"{tick * 1e-15:.6g} 0" for tick in ticks)
        lines += [f"vgrid grid 0 pwl(0 0 {points})", "rgrid grid 0 1meg"]
    return "\n".join(lines)


def ramp_control(ramp, max_step):
    # The transient starts from its own operating point with the supply at 0 V, and the op after it
    # takes the source's dc value. With uic the first step came out with x already at 0.44 V.
    return "\n".join([f"tran {PRINT_STEP:.6g} {ramp.stop:.6g} 0 {max_step:.6g}",
                      "set wr_singlescale", "set wr_vecnames", "wrdata ramp.txt v(vdd) v(xbias.x)",
                      "op", "print v(vdd)", "print v(xbias.x)"])


@dataclass(frozen=True)
class Seed:
    servo: bias_measure.Margins
    replica: bias_measure.Margins
    core: float
    tail: float
    amp: float
    startup: float
    unit: float
    starts: dict


def run(folder, name, deck, header, cells, cancel):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header)
    (folder / "cells.sp").write_text(cells)
    log = snalp_sim.run_deck(deck, folder, name, cancel=cancel, stepped_op=True)
    # dynamic gmin stepping is routine here, every op takes it
    lowered = log.lower()
    if "source stepping completed" in lowered or "transient op finished" in lowered:
        print(f"# {folder}: an operating point needed source stepping or the transient op")
    return log


def loop_job(context, seed, cells, devices, res_scale, cancel):
    sigma = 0.0 if seed == NOMINAL else MM_SIGMA
    folder = context["dir"] / f"seed{seed}" / "loops"
    deck = testbench("Bias and replica servo loops, cut at their inputs", sigma,
                     f"vsup vdd 0 {context['vdd']:g}", loop_control(devices))
    log = run(folder, "loops", deck, pump_seeds.seeded_header(context["header"], max(seed, 1)), cells, cancel)

    # operating point
    values = bias_measure.parse_prints(log, op_names(devices))
    check_resistor(values["@r.xbias.ru[resistance]"], bias_measure.UNIT_OHMS * res_scale, "Ru")
    check_resistor(values["@r.xbias.rt[resistance]"], bias_measure.TAIL_OHMS * res_scale, "Rt")

    # loop gains
    result = {}
    for loop in LOOPS:
        voltage = bias_measure.read_columns(folder / f"{loop.name}_voltage.txt", ["v_return", "v_drive"], True)
        current = bias_measure.read_columns(folder / f"{loop.name}_current.txt", ["i_return"], True)
        if not np.array_equal(voltage["scale"], current["scale"]):
            raise MeasureError(f"seed {seed}: the {loop.name} loop's two injections have different frequencies")
        gain = bias_measure.loop_gain(voltage["v_return"], voltage["v_drive"], current["i_return"])
        try:
            result[loop.name] = bias_measure.margins(voltage["scale"], gain)
        except MeasureError as error:
            raise MeasureError(f"seed {seed}, {loop.name} loop: {error}") from None

    def total(group):
        return abs(sum(values[f"@n.xbias.{device}[ids]"] for device in devices[group]))

    result["core"] = total("core")
    result["amp"] = total("amp")
    result["startup"] = max(abs(values[f"@n.xbias.{device}[ids]"]) for device in devices["startup"])
    result["tail"] = bias_measure.tail_current(values["v(xbias.tail)"], res_scale)
    result["unit"] = float(bias_measure.unit_current(values["v(vdd)"], values["v(xbias.x)"], res_scale))
    return result


def check_resistor(simulated, expected, name):
    if abs(simulated - expected) > 1e-6 * expected:
        raise MeasureError(f"{name} is {simulated:.6g} ohm in the cells, but the bench takes {expected:.6g} ohm")


def ramp_job(context, seed, ramp, cells, res_scale, cancel):
    sigma = 0.0 if seed == NOMINAL else MM_SIGMA
    folder = context["dir"] / f"seed{seed}" / f"ramp_{ramp.name}"
    vdd = context["vdd"]
    header = pump_seeds.seeded_header(context["header"], max(seed, 1))
    for step in ramp.steps:
        deck = testbench(f"Bias start-up on a {ramp.rise * 1e9:g} ns supply ramp", sigma, ramp_sources(ramp, vdd),
                         ramp_control(ramp, step))
        try:
            log = run(folder, f"ramp_{ramp.name}", deck, header, cells, cancel)
            break
        except snalp_sim.Cancelled:
            raise
        except snalp_sim.SimulationError as error:
            if step == ramp.steps[-1] or "timestep too small" not in collapsed(folder, ramp):
                raise
            print(f"# {seed_label(seed)}, {ramp.name} ramp: step collapsed with {step * 1e12:.0f} ps at most, "
                  "repeated with a shorter one")
    values = bias_measure.parse_prints(log, ["v(vdd)", "v(xbias.x)"])
    settled = float(bias_measure.unit_current(values["v(vdd)"], values["v(xbias.x)"], res_scale))
    wave = bias_measure.read_columns(folder / "ramp.txt", ["v(vdd)", "v(xbias.x)"])
    try:
        start = bias_measure.start_time(wave["scale"], wave["v(vdd)"], wave["v(xbias.x)"], res_scale, settled,
                                        values["v(vdd)"])
    except MeasureError as error:
        raise MeasureError(f"seed {seed}, {ramp.name} ramp: {error}") from None
    return settled, start


def collapsed(folder, ramp):
    log = folder / f"ramp_{ramp.name}.log"
    return log.read_text(errors="replace").lower() if log.exists() else ""


def corner_res_scale(corner):
    if "SIGNOFF_RES_SCALE" in os.environ:
        return float(os.environ["SIGNOFF_RES_SCALE"])
    return float(snalp_sim.corners()[corner].get("params", {}).get("res_scale", 1.0))


def simulate(context, jobs):
    """{seed: Seed} for the nominal circuit and every mismatch seed."""
    # cells, cut and whole
    text = inline_includes(context["cells"], snalp_sim.ROOT)
    cut = text
    for loop in LOOPS:
        cut = cut_loop(cut, loop)
    names = device_names(text, "bias")
    devices = {"core": [name for name in names if name.startswith(CORE)],
               "amp": [name for name in names if name.startswith(AMP)],
               "startup": [name for name in names if name in STARTUP]}
    for group, found in devices.items():
        if not found or group == "startup" and len(found) != len(STARTUP):
            raise snalp_sim.SimulationError(f"subckt bias lacks its {group} devices")
    res_scale = corner_res_scale(context["corner"])

    seeds = [NOMINAL, *SEEDS]
    cancel = threading.Event()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        # the slow ramps first: they take longest
        work = {}
        for ramp in RAMPS:
            for seed in seeds:
                work[pool.submit(ramp_job, context, seed, ramp, text, res_scale, cancel)] = (seed, ramp.name)
        for seed in seeds:
            work[pool.submit(loop_job, context, seed, cut, devices, res_scale, cancel)] = (seed, "loops")
        done, _ = wait(work, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            cancel.set()
            for future in work:
                future.cancel()
            raise failed[0].exception()

    # per seed
    found = {(seed, kind): future.result() for future, (seed, kind) in work.items()}
    results = {}
    for seed in seeds:
        loops = found[seed, "loops"]
        starts = {}
        for ramp in RAMPS:
            settled, starts[ramp.name] = found[seed, ramp.name]
            # a ramp deck's own operating point must be the loop deck's, or the circuit has two
            if abs(settled - loops["unit"]) > 1e-3 * loops["unit"]:
                raise MeasureError(f"{seed_label(seed)}: I0 is {loops['unit'] * 1e6:.4f} uA at the loop deck's "
                                   f"operating point but {settled * 1e6:.4f} uA at the {ramp.name} ramp's")
        results[seed] = Seed(starts=starts, **loops)
    return results


def seed_label(seed):
    return "nominal" if seed == NOMINAL else f"seed {seed}"


def worst(results, name, value, highest, scale):
    """Print the figure over the seeds, and the seed that set it on a line of its own."""
    pick = max if highest else min
    seed = pick(results, key=lambda key: value(results[key]))
    snalp_sim.print_figure(name, value(results[seed]) * scale)
    print(f"# {name}: {seed_label(seed)}")


def report(results):
    print("# seed      servo pm  gm    fc     replica pm  gm    fc     core   tail   amp    Ns1    I0     "
          "fast   slow")
    print("#           deg       dB    MHz    deg         dB    MHz    uA     uA     uA     nA     uA     "
          "ns     ns")
    for seed, entry in results.items():
        print(f"# {seed_label(seed):9s} {entry.servo.phase_margin_deg:6.1f} {entry.servo.gain_margin_db:5.1f} "
              f"{entry.servo.crossover_hz * 1e-6:6.1f}    {entry.replica.phase_margin_deg:6.1f} "
              f"{entry.replica.gain_margin_db:5.1f} {entry.replica.crossover_hz * 1e-6:6.1f}  "
              f"{entry.core * 1e6:5.2f}  {entry.tail * 1e6:5.2f}  {entry.amp * 1e6:5.2f}  {entry.startup * 1e9:5.3f}  "
              f"{entry.unit * 1e6:5.3f}  {entry.starts['fast'] * 1e9:5.1f}  {entry.starts['slow'] * 1e9:5.2f}")

    # worst over the seeds
    worst(results, "servo_pm_min_deg", lambda entry: entry.servo.phase_margin_deg, False, 1)
    snalp_sim.print_figure("servo_pm_nominal_deg", results[NOMINAL].servo.phase_margin_deg)
    worst(results, "servo_gm_min_db", lambda entry: entry.servo.gain_margin_db, False, 1)
    worst(results, "servo_crossover_min_mhz", lambda entry: entry.servo.crossover_hz, False, 1e-6)
    worst(results, "servo_crossover_max_mhz", lambda entry: entry.servo.crossover_hz, True, 1e-6)
    worst(results, "replica_pm_min_deg", lambda entry: entry.replica.phase_margin_deg, False, 1)
    snalp_sim.print_figure("replica_pm_nominal_deg", results[NOMINAL].replica.phase_margin_deg)
    worst(results, "replica_gm_min_db", lambda entry: entry.replica.gain_margin_db, False, 1)
    for name, key in (("tail", "tail"), ("core", "core"), ("ibias_amp", "amp")):
        worst(results, f"{name}_min_ua", attrgetter(key), False, 1e6)
        worst(results, f"{name}_max_ua", attrgetter(key), True, 1e6)
    worst(results, "start_fast_max_ns", lambda entry: entry.starts["fast"], True, 1e9)
    worst(results, "start_slow_max_ns", lambda entry: entry.starts["slow"], True, 1e9)
    worst(results, "startup_current_max_na", lambda entry: entry.startup, True, 1e9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corner", default="tt", help="the corner outside signoff")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("bias", args.corner)
    print(f"# bias bench at {context['corner']}: nominal and seeds {SEEDS[0]} to {SEEDS[-1]} at "
          f"{MM_SIGMA * 1e3:g} mV, pump parked at code 3, vctrl at {VCTRL:g} V")
    report(simulate(context, args.jobs))
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
