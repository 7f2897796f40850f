#!/usr/bin/env python3
"""Model bench: block measurements at the corner, RNM calibration and relock, loop rows over N, noise estimate."""

import argparse
import copy
import dataclasses
import importlib.util
import json
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL.parent / "benches"))
sys.path.insert(0, str(MODEL))

import fit  # noqa: E402
import fit_blocks  # noqa: E402
import loop  # noqa: E402
import osc  # noqa: E402
import oscfit  # noqa: E402
import pump_seeds  # noqa: E402
import snalp_sim  # noqa: E402
from measure import MeasureError  # noqa: E402


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# loaded by path: benches/noise.py shares the name of model/noise.py, and run.py is a common name
noise = load_module("snalp_model_noise", MODEL / "noise.py")
rnm = load_module("snalp_rnm_run", MODEL / "rnm" / "run.py")
FitTextError = rnm.fittext.FitError

GENERATED_BY = "model/fit.py for the model bench, from block measurements at this run's corner"
N_NOISE = 20
# the drifted table comes from the far end of the supply and temperature ranges
SUPPLY_V = (0.665, 0.735)
TEMP_C = (-40.0, 125.0)
HOT_C = 85.0
DRIFT_TARGET_GHZ = 5.0
EXTRAPOLATION_FLOOR = 0.5
N_SUPPLY = 20
SUPPLY_STEP_V = 0.010
HOLD_S = 30e-12


class ModelError(RuntimeError):
    pass


# measurement

def measure(corner, jobs, folder=None):
    """The corner's fit file in the run folder, checked; returns its path and contents."""
    started = time.time()
    if folder is None and not os.environ.get("SIGNOFF_DIR"):
        folder = snalp_sim.ROOT / "build" / "dev" / "model" / corner
    context = fit_blocks.setup(corner, Path(folder) / "fit" if folder else None)
    results, walls = fit_blocks.measure_corner(context, jobs)
    data = fit.check(fit.assemble(context, results, GENERATED_BY), f"{context.corner} fit")
    path = context.folder.parent / "fit.json"
    path.write_text(fit.dump(data))
    fit.load_path(path)
    for line in fit.summary(data, results):
        print(f"# {context.corner} {line}")
    print(f"# measurement: {sum(walls.values()):.0f} s of ngspice, {time.time() - started:.0f} s wall, fit in {path}")
    return path, data, context


# loop rows

def tuning(data):
    if "bands" not in data:
        raise ModelError("fit has no bands")
    return oscfit.OscFit({int(band): [tuple(point) for point in points] for band, points in data["bands"].items()})


def pump_sides(data, code, vctrl):
    """Measured sink and source currents (A) for a code at vctrl."""
    pump = data.get("pump")
    if not isinstance(pump, dict) or not {"vctrl_v", "source_ua", "sink_ua"} <= set(pump):
        raise ModelError("fit has no pump table (vctrl_v, source_ua, sink_ua)")
    volts = np.asarray(pump["vctrl_v"], dtype=float)
    sides = []
    for side in ("sink_ua", "source_ua"):
        values = pump[side].get(str(code))
        if values is None or len(values) != volts.size:
            raise ModelError(f"pump table has no {side} for code {code}")
        sides.append(float(np.interp(vctrl, volts, np.asarray(values, dtype=float))) * 1e-6)
    if not volts[0] <= vctrl <= volts[-1]:
        raise ModelError(f"vctrl {vctrl:.3f} V outside the pump table")
    return tuple(sides)


def loop_delay(data):
    """Half a reference period of sampling lag plus the divider's measured delay."""
    return loop.REF_PERIOD / 2 + data["divider"]["delay_ps"] * 1e-12


def rows_over_n(arrivals, data, r, c1, c2):
    """Loop rows at each N from the logic's band and code and the table's own gain, evaluated once at each
    side's measured current: the lowest bandwidth and the margin at the weaker, the highest at the stronger."""
    if not arrivals:
        raise ModelError("no arrivals from the relock run")
    table = tuning(data)
    delay = loop_delay(data)
    per_n = {}
    for n, arrival in sorted(arrivals.items()):
        band, code, vctrl = arrival["band"], arrival["code"], arrival["vctrl"]
        sink, source = pump_sides(data, code, vctrl)
        kvco = table.gain(band, vctrl)
        rows = pump_seeds.side_rows(sink, source, lambda icp: loop.loop_rows(icp, kvco, n, r, c1, c2, delay))
        per_n[n] = dict(rows, band=band, code=code, vctrl=vctrl, kvco=kvco)
    return per_n


def worst_rows(per_n):
    """(value, N) of the lowest low bandwidth, the highest high bandwidth and the lowest margin."""
    if not per_n:
        raise ModelError("no rows")
    return {
        "bw_min": min(((rows["bw_low"], n) for n, rows in per_n.items()), key=lambda item: item[0]),
        "bw_max": max(((rows["bw_high"], n) for n, rows in per_n.items()), key=lambda item: item[0]),
        "pm_min": min(((rows["pm"], n) for n, rows in per_n.items()), key=lambda item: item[0]),
    }


# drifted table

def opposite(vdd, temp):
    """The far supply and temperature from a corner. Typical goes to high supply and hot."""
    supply = SUPPLY_V[0] if vdd > sum(SUPPLY_V) / 2 + 1e-6 else SUPPLY_V[1]
    return supply, (TEMP_C[0] if temp >= HOT_C else TEMP_C[1])


def opposite_header(text, vdd, temp):
    """A corner header with its supply and temperature lines replaced."""
    for pattern in (r"^\.temp\s", r"^\.param vdd\s*="):
        if not re.search(pattern, text, re.M):
            raise ModelError(f"corner header has no line matching {pattern}")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
    return re.sub(r"^\.param vdd\s*=.*$", f".param vdd={vdd:g}", text, flags=re.M)


def header_text(context):
    """The corner header's lines, read through signoff's include where there is one."""
    match = re.fullmatch(r'\s*\.include\s+"([^"]+)"\s*', context.header)
    return Path(match.group(1)).read_text() if match else context.header


def point_at(points, target_ghz):
    """vctrl where a tuning curve ([vctrl, GHz] pairs, falling with vctrl) passes target_ghz."""
    volts = np.array([point[0] for point in points], dtype=float)
    ghz = np.array([point[1] for point in points], dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ModelError("tuning curve has too few points or unsorted vctrl")
    above = ghz >= target_ghz
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if crossings.size == 0:
        raise ModelError(f"the curve ({ghz.min():.3f} to {ghz.max():.3f} GHz) never falls through {target_ghz} GHz")
    k = crossings[0]
    return float(volts[k] + (ghz[k] - target_ghz) / (ghz[k] - ghz[k + 1]) * (volts[k + 1] - volts[k]))


def measure_drift(context, data, folder):
    """The shift in vctrl of the 5.0 GHz point at the far supply and temperature, on its band at the corner.

    Returns the shift (positive: lock points move up), the band and the far condition."""
    band, _ = tuning(data).lock_point(DRIFT_TARGET_GHZ * 1e9)
    here = point_at(data["bands"][str(band)], DRIFT_TARGET_GHZ)
    vdd, temp = opposite(context.vdd, context.temp)
    far = dataclasses.replace(context, header=opposite_header(header_text(context), vdd, temp), vdd=vdd, temp=temp,
                              folder=Path(folder) / "drift")
    there = point_at(fit_blocks.measure_band(far, band, near=data["bands"][str(band)]), DRIFT_TARGET_GHZ)
    return there - here, band, (vdd, temp)


def drifted(data, shift):
    """The fit with every band's tuning moved by shift in vctrl (positive: lock points move up, as when hot).

    Beyond the measured span the curve is carried on at its end slope, but never below half its end
    frequency, because only the slews pass through there."""
    table = tuning(data)
    moved = copy.deepcopy(data)
    for band, points in data["bands"].items():
        curve = table.curves[int(band)]
        first, last = curve.x[0], curve.x[-1]
        slope = curve.derivative()
        out = []
        for vctrl, _ in points:
            source = vctrl - shift
            if source < first:
                freq = curve(first) + slope(first) * (source - first)
                freq = max(freq, EXTRAPOLATION_FLOOR * curve(first))
            elif source > last:
                freq = curve(last) + slope(last) * (source - last)
                freq = max(freq, EXTRAPOLATION_FLOOR * curve(last))
            else:
                freq = curve(source)
            out.append([vctrl, round(float(freq) / 1e9, 6)])
        moved["bands"][band] = out
    moved["generated_by"] = f"{data['generated_by']}; tuning moved by {shift * 1e3:+.0f} mV in vctrl for the drift case"
    return fit.check(moved, "drifted fit")


# stages

def run_relocks(fit_path, drift_path, folder):
    """The relock at the fit and on the drifted table, two runs of one Verilator build at once."""
    results, errors, walls = {}, {}, {}

    def one(name, other):
        started = time.time()
        try:
            results[name] = rnm.relock(fit_path, other, folder=folder / f"relock_{name}", corner=name)
        except Exception as error:  # noqa: BLE001 - passed back to the caller below
            errors[name] = error
        walls[name] = time.time() - started

    threads = [threading.Thread(target=one, args=("fit", None)), threading.Thread(target=one, args=("drift", drift_path))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        name, error = next(iter(errors.items()))
        raise ModelError(f"relock {name}: {error}")
    return results, walls


def unsettled(relocks):
    """Retargets that never met the settling rule within the model's record, as 'case: from to' strings."""
    return [f"{name}: {pair['from']} to {pair['to']}" for name, result in relocks.items()
            for pair in result["pairs"] if not pair["settled"]]


def measure_pushing(context, per_n, folder):
    """The ring's pushing (Hz/V) at N_SUPPLY's band and settled vctrl, by the oscillator bench's own measurement."""
    if N_SUPPLY not in per_n:
        raise ModelError(f"no arrival at N = {N_SUPPLY}")
    rows = per_n[N_SUPPLY]
    ctx = {"header": context.header, "cells": context.cells, "vdd": context.vdd, "dir": Path(folder) / "pushing"}
    return osc.measure_pushing(ctx, rows["band"], rows["vctrl"], N_SUPPLY / loop.REF_PERIOD)


def noise_estimate(context, data, per_n, folder, workers):
    """rj_ps at N = 20 from the ring at the logic's band and settled vctrl; an estimate."""
    if N_NOISE not in per_n:
        raise ModelError(f"no arrival at N = {N_NOISE}")
    rows = per_n[N_NOISE]
    ctx = {"corner": context.corner, "vdd": context.vdd, "header": context.header, "cells": context.cells,
           "dir": folder}
    measured = noise.measure_ring(ctx, rows["band"], rows["vctrl"], workers=workers)
    passives = data["filter"]
    result = noise.estimate(measured, rows["icp"], rows["kvco"], N_NOISE, passives["r_ohm"], passives["c1_f"],
                            passives["c2_f"], pump_on=data["pfd"]["reset_ps"] * 1e-12,
                            unit=loop.unit_current(context.vdd, context.res_scale), temp_c=context.temp)
    return result


def noise_record(corner, per_n, result):
    """The noise estimate by source, for the phase-noise plot."""
    rows = per_n[N_NOISE]
    return {"note": result["note"], "corner": corner, "n": N_NOISE, "band": rows["band"], "vctrl": rows["vctrl"],
            "rj_ps": result["rj_ps"], "jitter_ps": result["jitter_ps"], "freq_hz": np.asarray(result["freq"]).tolist(),
            "l_dbc": {name: np.asarray(curve).tolist() for name, curve in result["l_dbc"].items()}}


def print_rows(tag, per_n):
    for n, rows in per_n.items():
        weak, strong = rows["weak"], rows["strong"]
        print(f"# {tag} N {n}: band {rows['band']} code {rows['code']} vctrl {rows['vctrl']:.3f} V "
              f"sink {rows['sink'] * 1e6:.2f} source {rows['source'] * 1e6:.2f} uA gain {rows['kvco'] / 1e9:.2f} GHz/V; "
              f"weaker ({rows['weak_side']}) fc {weak['crossover'] / 1e6:.2f} f3db {weak['f3db'] / 1e6:.2f} MHz "
              f"pm {weak['pm']:.1f}; stronger fc {strong['crossover'] / 1e6:.2f} f3db {strong['f3db'] / 1e6:.2f} MHz "
              f"pm {strong['pm']:.1f}")


def supply_step(pushing, per_n, data, r, c1, c2, step=SUPPLY_STEP_V):
    """Peak feedback error (s) at N_SUPPLY for a supply step, from the ring's pushing (Hz/V) at the weaker
    side's current, and the step that gives the hold allowed in lock."""
    if N_SUPPLY not in per_n:
        raise ModelError(f"no arrival at N = {N_SUPPLY}")
    rows = per_n[N_SUPPLY]
    try:
        peak, when = loop.frequency_step_error(pushing * step, rows["icp"], rows["kvco"], N_SUPPLY, r, c1, c2,
                                               loop_delay(data))
    except ValueError as error:
        raise ModelError(f"supply step: {error}") from error
    if peak == 0:
        raise ModelError("the supply step gives no error: the ring shows no pushing")
    return peak, when, step * HOLD_S / abs(peak)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="used only outside signoff")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (and relock runs)")
    parser.add_argument("--folder", help="run folder outside signoff (default build/dev/model/CORNER)")
    args = parser.parse_args()
    started = time.time()
    split = {}
    try:
        fit_path, data, context = measure(args.corner, args.jobs, args.folder)
        folder = fit_path.parent
        split["measurement"] = time.time() - started

        stage = time.time()
        shift, band, (far_vdd, far_temp) = measure_drift(context, data, folder)
        split["drift"] = time.time() - stage
        drift_path = folder / "fit_drift.json"
        drift_path.write_text(fit.dump(drifted(data, shift)))
        print(f"# drift case: at {far_vdd:g} V and {far_temp:g} C the {DRIFT_TARGET_GHZ} GHz point of band {band} "
              f"moves {shift * 1e3:+.0f} mV in vctrl (transistors); calibrated at the fit, run with every band so moved")
        stage = time.time()
        relocks, relock_walls = run_relocks(fit_path, drift_path, folder)
        split["relock"] = time.time() - stage

        r, c1, c2 = data["filter"]["r_ohm"], data["filter"]["c1_f"], data["filter"]["c2_f"]
        per_n = rows_over_n(relocks["fit"]["arrivals"], data, r, c1, c2)
        worst = worst_rows(per_n)
        print_rows(context.corner, per_n)
        drift_rows = rows_over_n(relocks["drift"]["arrivals"], json.loads(drift_path.read_text()), r, c1, c2)
        print_rows("drift", drift_rows)
        drift_worst = worst_rows(drift_rows)

        stage = time.time()
        jitter = noise_estimate(context, data, per_n, folder, max(1, min(args.jobs, 2)))
        split["noise"] = time.time() - stage
        (folder / "noise.json").write_text(json.dumps(noise_record(context.corner, per_n, jitter), indent=1))

        stage = time.time()
        pushing, pushed_hz = measure_pushing(context, per_n, folder)
        split["pushing"] = time.time() - stage

        # the pump's current over the mismatch seeds, and the loop rows at each seed's current
        stage = time.time()
        seeds = pump_seeds.measure({"header": context.header, "cells": context.cells, "vdd": context.vdd},
                                   folder / "seeds", args.jobs)
        split["seeds"] = time.time() - stage

        for name, key, scale, side in (("bw_min_mhz", "bw_min", 1e-6, "weaker"), ("bw_max_mhz", "bw_max", 1e-6, "stronger"),
                                       ("pm_min_deg", "pm_min", 1.0, "weaker")):
            value, n = worst[key]
            rows = per_n[n]
            current = rows["icp"] if side == "weaker" else rows["icp_strong"]
            chosen = rows["weak_side"] if side == "weaker" else ({"sink", "source"} - {rows["weak_side"]}).pop()
            snalp_sim.print_figure(name, value * scale)
            print(f"# {name} at N = {n}, band {rows['band']}, code {rows['code']}, at the {side} side's current "
                  f"({chosen}, {current * 1e6:.2f} uA)")
        for name, key in (("bw_min", "bw_min"), ("bw_max", "bw_max"), ("pm_min", "pm_min")):
            value, n = drift_worst[key]
            unit = "deg" if key == "pm_min" else "MHz"
            print(f"# drift case {name}: {value * (1 if key == 'pm_min' else 1e-6):.2f} {unit} at N = {n}, "
                  f"band {drift_rows[n]['band']} (not a row)")

        # an unsettled retarget has no relock time, so the figure is left out and the row fails
        late = unsettled(relocks)
        if late:
            print(f"# relock_max_ns not given: {len(late)} retargets never settled ({', '.join(late[:8])})")
        else:
            snalp_sim.print_figure("relock_max_ns", max(result["relock_max_ns"] for result in relocks.values()))
        for name, result in relocks.items():
            pairs = result["pairs"]
            k = max(range(len(pairs)), key=lambda i: pairs[i]["ns"])
            before = pairs[k - 1]["band"] if k else "calibrated"
            print(f"# relock {name}: {result['relock_max_ns']:.0f} ns, slowest N = {pairs[k]['from']} to "
                  f"{pairs[k]['to']} (band {before} to {pairs[k]['band']}), {relock_walls[name]:.0f} s of Icarus")

        pump_seeds.report(seeds, per_n, lambda icp, kvco, n: loop.loop_rows(icp, kvco, n, r, c1, c2, loop_delay(data)))

        peak, when, hold_step = supply_step(pushing, per_n, data, r, c1, c2)
        rows = per_n[N_SUPPLY]
        snalp_sim.print_figure("kvdd_mhz_per_mv", pushing / 1e9)
        print(f"# kvdd_mhz_per_mv: band {rows['band']}, vctrl held at {rows['vctrl']:.4f} V to ground "
              f"({pushed_hz / 1e9:.3f} GHz), supply +-{osc.PUSH_STEP * 1e3:g} mV (transistors); "
              f"positive when the ring speeds up as the supply rises")
        snalp_sim.print_figure("supply_step_peak_ps", abs(peak) * 1e12)
        snalp_sim.print_figure("supply_step_for_30ps_mv", hold_step * 1e3)
        print(f"# supply step of {SUPPLY_STEP_V * 1e3:g} mV at N = {N_SUPPLY}: the feedback edge peaks "
              f"{peak * 1e12:+.1f} ps (positive early) {when * 1e9:.0f} ns after the step, from the loop's response "
              f"to {pushing * SUPPLY_STEP_V / 1e6:+.1f} MHz at code {rows['code']}, the weaker side's "
              f"{rows['icp'] * 1e6:.2f} uA and {rows['kvco'] / 1e9:.2f} GHz/V (model); "
              f"{hold_step * 1e3:.2f} mV gives the {HOLD_S * 1e12:g} ps hold")

        snalp_sim.print_figure("rj_ps", jitter["rj_ps"])
        rows = per_n[N_NOISE]
        print(f"# rj_ps is an estimate from the ISF and .noise, not a simulated jitter: N = {N_NOISE}, "
              f"band {rows['band']}, vctrl {rows['vctrl']:.3f} V, icp {rows['icp'] * 1e6:.2f} uA measured "
              f"({rows['weak_side']}, the weaker side)")
        for source, value in sorted(jitter["jitter_ps"].items(), key=lambda item: -item[1]):
            print(f"# rj estimate by source: {source} {value:.2f} ps")

        snalp_sim.print_run_time(started)
        print("# wall split: " + ", ".join(f"{name} {value:.0f} s" for name, value in split.items()))
    except (snalp_sim.SimulationError, MeasureError, fit.FitFileError, oscfit.FitError, FitTextError, rnm.RunError,
            noise.NoiseError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
