#!/usr/bin/env python3
"""Agreement bench: the real-number model against the whole transistor loop, on a phase step and an N step."""

import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "rnm"))

import numpy as np  # noqa: E402

import fit  # noqa: E402
import fit_blocks  # noqa: E402
import fittext  # noqa: E402
import lock  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import osc_measure  # noqa: E402
import snalp_sim  # noqa: E402

DECK = Path(__file__).resolve().parent / "agree.sp"
BENCH = ROOT / "tb" / "agree_tb.sv"
MODELS = ["snalp_fit_pkg.sv", "rnm_detector_pump.sv", "rnm_filter.sv", "rnm_oscillator.sv", "rnm_divider.sv"]
GENERATED_BY = ("benches/agree.py at this run's corner: the preset band's tuning, the preset code's pump, the "
                "detector and the divider measured here; the other bands and codes, the ladder and the comparator, "
                "which these runs never read, copied from {committed}")

PERIOD = loop.REF_PERIOD
N = lock.N
# N + 1 is tried first because it changes s0 alone, so no P code moves during a count
STEP_RATIOS = (N + 1, N - 1)
# The ring's gain is negative and the detector's up (reference early, feedback late) drives the sink. A step
# to N + 1 makes the feedback late and a reference moved later makes it early, so each run has its side.
WINDOW = (0.20, 0.50)
MOVE_PS = 100.0
CYCLES = 40
MODEL_SETTLE_EDGES = 3
RUN_TIMEOUT = 7200
JOBS = 2


class BenchFailure(RuntimeError):
    pass


def ratio_codes(n):
    """p and s codes for N = 4P + S, with P = 4 + p and S = s."""
    if not 16 <= n <= 24:
        raise BenchFailure(f"N = {n} is outside 16 to 24")
    for p_code in range(3):
        s_code = n - 4 * (4 + p_code)
        if 0 <= s_code <= 3:
            return p_code, s_code
    raise BenchFailure(f"N = {n} is outside 16 to 24")


# pump sides

def n_step_side(new_ratio, ratio=N):
    """The pump side that an N step drives first: up (sink) when the feedback falls late."""
    if new_ratio == ratio:
        raise BenchFailure(f"an N step from {ratio} to {new_ratio} moves nothing")
    return "sink" if new_ratio > ratio else "source"


def move_side(move):
    """The pump side that the reference moved by move (s, later when positive) drives first."""
    if move == 0:
        raise BenchFailure("a phase step of 0 ps moves nothing")
    return "source" if move > 0 else "sink"


def phase_move(new_ratio, move_ps):
    """The phase step, in s, of the size asked, on the side that the N step leaves out."""
    move = abs(move_ps) * 1e-12
    return move if n_step_side(new_ratio) == "sink" else -move


# fit and presets

def measure_fit(context, preset, jobs):
    """The blocks that these runs read, measured at the corner, in a checked fit file.

    The fit file holds every band and code, the ladder and the comparator. Only the preset's band and
    code, the detector and the divider are read by the runs, so only they are measured; the rest is
    taken from the committed fit of the corner and named as such in generated_by.
    """
    setup = fit_blocks.setup(context["corner"], context["dir"] / "fit")
    committed_path = fit.PARAMS / f"{setup.corner}.json"
    committed = fit.load_path(committed_path)
    tasks = {
        f"tuning_b{preset['band']}": (fit_blocks.measure_band, preset["band"]),
        f"pump_c{preset['code']}": (fit_blocks.measure_pump, preset["code"]),
        "pfd": (fit_blocks.measure_pfd,),
        "divider": (fit_blocks.measure_divider,),
    }

    def timed(name):
        function, *values = tasks[name]
        started = time.time()
        return name, function(setup, *values), time.time() - started

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(timed, tasks))
    results = {name: result for name, result, _ in done}
    walls = {name: wall for name, _, wall in done}
    data = merged_fit(committed, setup, preset, results,
                      GENERATED_BY.format(committed=committed_path.relative_to(ROOT)))
    data = fit.check(data, f"{setup.corner} fit")
    path = context["dir"] / "fit.json"
    path.write_text(fit.dump(data))
    fit.load_path(path)
    return path, data, walls


def merged_fit(committed, setup, preset, results, generated_by):
    """The committed fit with the measured parts put in."""
    data = copy.deepcopy(committed)
    data.update(generated_by=generated_by, source=fit.SOURCE, corner=setup.corner, vdd=setup.vdd, temp=setup.temp)
    band, code = str(preset["band"]), str(preset["code"])
    data["bands"][band] = results[f"tuning_b{band}"]
    volts, sink_ua, source_ua = results[f"pump_c{code}"]
    volts = [round(float(v), 6) for v in volts]
    if volts != data["pump"]["vctrl_v"]:
        raise BenchFailure("the measured pump sweep's vctrl points differ from the fit file's")
    data["pump"]["source_ua"][code] = fit.pump_magnitudes(source_ua, f"source code {code}")
    data["pump"]["sink_ua"][code] = fit.pump_magnitudes(sink_ua, f"sink code {code}")
    data["pfd"] = fit.pfd_section(results["pfd"])
    data["divider"] = {"delay_ps": round(results["divider"] * 1e12, 3)}
    r, c1, c2 = loop.filter_values(res_scale=setup.res_scale, cap_scale=setup.cap_scale)
    data["filter"] = {"r_ohm": float(f"{r:.6g}"), "c1_f": float(f"{c1:.6g}"), "c2_f": float(f"{c2:.6g}")}
    return json.loads(json.dumps(data))


def band_curves(data):
    """Each band's points inside the control window, where the fit's grid is uniform."""
    curves = {}
    for band, points in data["bands"].items():
        inside = [(v, f) for v, f in points if WINDOW[0] - 1e-6 <= v <= WINDOW[1] + 1e-6]
        curves[int(band)] = (np.array([v for v, _ in inside]), np.array([f for _, f in inside]))
    return curves


def step_ratio(data, band):
    """The first of N + 1 and N - 1 whose lock point in the same band lies inside the window."""
    grid, freq = band_curves(data)[band]
    for n in STEP_RATIOS:
        try:
            point = osc_measure.crossing(grid, freq, n / PERIOD / 1e9)
        except measure.MeasureError:
            continue
        if WINDOW[0] <= point <= WINDOW[1]:
            return n, float(point)
    raise BenchFailure(f"neither N = {STEP_RATIOS[0]} nor {STEP_RATIOS[1]} locks inside the window in band {band}")


# transistor runs

def run_params(preset, vdd, tpre, tref, tpump, tstop, tstep, new_ratio):
    p_new, s_new = ratio_codes(new_ratio)
    p_bits, s_bits = lock.bits(p_new, 2), lock.bits(s_new, 2)
    extra = {"tstep": tstep, "p0_new": p_bits[0], "p1_new": p_bits[1], "s0_new": s_bits[0], "s1_new": s_bits[1]}
    text = lock.run_params(preset, vdd, tpre, tref, tpump, tstop)
    return text + "".join(f".param {name}={value:.9g}\n" for name, value in extra.items())


def run_agree(context, name, params, ic):
    folder = context["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(context["header"])
    cells = context["cells"] + "".join(f'.include "{ROOT / "netlists" / level}"\n'
                                       for level in ("div.sp", "snalp_analog.sp"))
    (folder / "cells.sp").write_text(cells)
    (folder / "run.sp").write_text(params)
    (folder / "ic.sp").write_text(ic)
    started = time.time()
    log = snalp_sim.run_deck(DECK.read_text(), folder, "agree", timeout=RUN_TIMEOUT, stepped_op=True)
    if "non-existent node" in log.lower():
        raise snalp_sim.SimulationError(f"{name}: an initial condition names a node that the deck lacks")
    return folder, time.time() - started


def transistor_edges(folder, vdd):
    wave = snalp_sim.read_wrdata(folder / "agree.txt", lock.COLUMNS)
    ref = measure.edge_times(wave["time"], wave["v(ref_clk)"], vdd / 2)
    fb = measure.edge_times(wave["time"], wave["v(fb)"], vdd / 2)
    return ref, fb


def first_pass(context, preset, ic):
    """Pump parked and no reference: the first two feedback edges after the start-up, and the filter's
    voltage at the first."""
    stop = lock.START_NS * 1e-9 + 2.25 * PERIOD
    never = lock.beyond(stop)
    params = run_params(preset, context["vdd"], never, never, never, stop, never, N)
    folder, wall = run_agree(context, "first_pass", params, ic)
    res_scale, cap_scale = lock.corner_spreads(context["corner"])
    _, c1, c2 = loop.filter_values(res_scale=res_scale, cap_scale=cap_scale)
    return start_state(folder, context["vdd"], c1, c2) + (wall,)


def start_state(folder, vdd, c1, c2):
    """The first two feedback edges, and the voltage that the filter's charge at the first one gives.

    The ring's start dips vctrl by a fraction of a millivolt on C2, which C1 then takes back, so the
    model starts from the two capacitors' shared voltage rather than from vctrl.
    """
    wave = snalp_sim.read_wrdata(folder / "agree.txt", lock.COLUMNS)
    fb = lock.first_edges(measure.edge_times(wave["time"], wave["v(fb)"], vdd / 2))
    vctrl, v_zero = (float(measure.sample(wave["time"], wave[name], [fb[0]])[0])
                     for name in ("v(xpll.vctrl)", "v(xpll.xlpf.nz)"))
    return fb, (c1 * v_zero + c2 * vctrl) / (c1 + c2)


def case_timing(fb_edges, move, step_cycle, cycles):
    """Reference placement, step instant and stop time of a case.

    The reference meets the first feedback edge (tpre) with the pump parked, and its train starts
    one feedback period later, moved by move. An N step lands half a period after train edge
    step_cycle, clear of the count's end, so the divider takes it at its next end of count.
    """
    tpre = fb_edges[0]
    tref = fb_edges[1] + move
    if step_cycle is None:
        tstep = tref - PERIOD / 2
        tstop = tref + (cycles - 0.5) * PERIOD + 50e-12
    else:
        tstep = tref + (step_cycle + 0.5) * PERIOD
        tstop = tstep + cycles * PERIOD + 50e-12
    return tpre, tref, tstep, tstop


def transistor_case(context, preset, ic, name, fb_edges, move, step_cycle, new_ratio, cycles):
    tpre, tref, tstep, tstop = case_timing(fb_edges, move, step_cycle, cycles)
    deck_step = tstep if step_cycle is not None else lock.beyond(tstop)
    params = run_params(preset, context["vdd"], tpre, tref, tpre + lock.PUMP_DELAY, tstop, deck_step, new_ratio)
    folder, wall = run_agree(context, name, params, ic)
    ref, fb = transistor_edges(folder, context["vdd"])
    return {"ref": ref, "fb": fb, "tstep": tstep, "folder": folder, "wall": wall}


# model runs

def build_model(folder, vstart):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchFailure(f"{tool} not found on PATH")
    sources = [ROOT / "model" / "rnm" / name for name in MODELS] + [BENCH]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise BenchFailure(f"missing model sources: {', '.join(missing)}")
    image = folder / "agree_tb.vvp"
    command = ["iverilog", "-g2012", f"-Pagree_tb.V_START={vstart:.9g}", "-o", str(image)]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchFailure(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def parse_model_edges(text):
    """Reference and feedback edges (s), the reference placement and the step instant from the bench's record."""
    ref, fb, start, step, end = [], [], None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words and words[0] in ("ref", "fb") and len(words) == 3:
                (ref if words[0] == "ref" else fb).append(float(words[1]) * 1e-12)
            elif words and words[0] == "start" and len(words) == 3:
                start = (float(words[1]) * 1e-12, float(words[2]) * 1e-12)
            elif words and words[0] == "step" and len(words) == 2:
                step = float(words[1]) * 1e-12
            elif words and words[0] == "end" and len(words) == 3:
                end = (int(words[1]), int(words[2]))
            else:
                raise ValueError
        except ValueError as exc:
            raise measure.MeasureError(f"model record line {number} is garbled: {line!r}") from exc
    if start is None or end is None:
        raise measure.MeasureError("model record has no start or end line")
    if end != (len(ref), len(fb)):
        raise measure.MeasureError(f"model record holds {len(ref)} ref and {len(fb)} fb edges, its end line says {end}")
    return {"ref": np.array(ref), "fb": np.array(fb), "tpre": start[0], "tref": start[1], "tstep": step}


def model_case(folder, image, fit_text, preset, name, move, step_cycle, new_ratio, cycles):
    p_code, s_code = ratio_codes(N)
    p_new, s_new = ratio_codes(new_ratio)
    record = folder / f"{name}.txt"
    train = cycles + (step_cycle + 1 if step_cycle is not None else 0)
    plusargs = {
        "fit": fit_text, "out": record, "band": preset["band"], "code": preset["code"],
        "p": p_code, "s": s_code, "p_new": p_new, "s_new": s_new,
        "settle_edges": MODEL_SETTLE_EDGES, "step_cycle": -1 if step_cycle is None else step_cycle,
        "cycles": train, "period_ps": f"{PERIOD * 1e12:.6f}", "move_ps": f"{move * 1e12:.6f}",
        "pump_delay_ps": f"{lock.PUMP_DELAY * 1e12:.6f}",
    }
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|FIT ERROR)", result.stdout + result.stderr, re.M):
        raise BenchFailure(f"model run {name} failed, see {folder / (name + '.log')}")
    edges = parse_model_edges(record.read_text())
    if step_cycle is None:
        edges["tstep"] = edges["tref"] - PERIOD / 2
    elif edges["tstep"] is None:
        raise measure.MeasureError(f"model run {name} records no step")
    return edges


# comparison

def step_response(ref, fb, tstep, cycles, period=PERIOD):
    """Phase error (fb minus ref) at the last reference edge before tstep, and at the cycles after it.

    Returns the error before, and the errors and their instants after, less the error before."""
    ref = np.asarray(ref, dtype=float)
    times, error = measure.pair_edges(ref, fb, period)
    if times.size != ref.size:
        raise measure.MeasureError(f"{ref.size - times.size} reference edges have no feedback edge within half a period")
    before = np.nonzero(times < tstep)[0]
    after = np.nonzero(times > tstep)[0]
    if before.size == 0:
        raise measure.MeasureError("no reference edge before the step")
    if after.size < cycles:
        raise measure.MeasureError(f"{after.size} reference edges after the step, need {cycles}")
    after = after[:cycles]
    return float(error[before[-1]]), times[after], error[after] - error[before[-1]]


def agreement(model, transistor):
    """Largest |model - transistor| over the cycles as a percentage of the transistor's peak, with the
    peak and the cycle of the largest difference."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise measure.MeasureError(f"responses must be 1-D and of equal length, got {model.shape} and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a response holds a non-finite value")
    peak = float(np.max(np.abs(transistor)))
    if peak <= 0:
        raise measure.MeasureError("the transistor response is zero")
    difference = np.abs(model - transistor)
    worst = int(np.argmax(difference))
    return float(difference[worst] / peak * 100), peak, worst


def write_comparison(path, times, transistor, model):
    with open(path, "w") as handle:
        handle.write("cycle,t_ns,transistor_ps,model_ps,difference_ps\n")
        for k, (instant, a, b) in enumerate(zip(times, transistor, model)):
            handle.write(f"{k},{instant * 1e9:.4f},{a * 1e12:.3f},{b * 1e12:.3f},{(b - a) * 1e12:.3f}\n")


def model_runs(folder, fit_text, preset, vstart, cases, cycles, tag=""):
    folder.mkdir(parents=True, exist_ok=True)
    image = build_model(folder, vstart)
    return {name: model_case(folder, image, fit_text, preset, name + tag, case["move"], case["step_cycle"],
                             case["ratio"], cycles) for name, case in cases.items()}


def preset_period(fb, tpre):
    """Feedback period with the pump parked, from the last two feedback edges up to tpre."""
    fb = np.asarray(fb, dtype=float)
    parked = fb[fb <= tpre + 1e-15]
    if parked.size < 2:
        raise measure.MeasureError("fewer than two feedback edges before the reference starts")
    return float(parked[-1] - parked[-2])


def compare(name, run, model, cycles, print_cycles=True):
    before_t, times, transistor = step_response(run["ref"], run["fb"], run["tstep"], cycles)
    before_m, _, response = step_response(model["ref"], model["fb"], model["tstep"], cycles)
    error_pct, peak, worst = agreement(response, transistor)
    if print_cycles:
        print(f"* {name}: error before the step {before_t * 1e12:.2f} ps (transistors), {before_m * 1e12:.2f} ps (model)")
        print(f"* {name}: cycle  transistor_ps  model_ps  difference_ps")
        for k in range(cycles):
            print(f"* {name}: {k:5d}  {transistor[k] * 1e12:12.2f}  {response[k] * 1e12:8.2f}  "
                  f"{(response[k] - transistor[k]) * 1e12:13.2f}")
    print(f"* {name}: largest difference {error_pct:.1f}% of the {peak * 1e12:.1f} ps peak, at cycle {worst}")
    return times, transistor, response, error_pct, peak


def model_stage(context, fit_path, preset, fb_edges, vstart, runs, cases, cycles):
    """The model from the transistors' start, compared cycle by cycle; returns the figures.

    The model starts from the filter's voltage as the first pass has it at the first reference edge.
    The same runs from the preset vctrl are printed beside them for reading.
    """
    folder = context["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    fit_text = folder / "fit.txt"
    fittext.convert(fit_path, fit_text)
    models = model_runs(folder, fit_text, preset, vstart, cases, cycles)
    figures = {}
    for name in cases:
        times, transistor, response, error_pct, peak = compare(name, runs[name], models[name], cycles)
        write_comparison(context["dir"] / f"{name}.csv", times, transistor, response)
        figures[f"{name}_err_pct"] = error_pct
        figures[f"{name}_peak_ps"] = peak * 1e12

    model_period = preset_period(models["phase_step"]["fb"], models["phase_step"]["tpre"])
    transistor_period = fb_edges[1] - fb_edges[0]
    print(f"* start: vctrl {vstart:.5f} V (preset {preset['vctrl']:.5f} V); feedback at "
          f"{N / transistor_period / 1e9:.5f} GHz x 1/N on transistors, {N / model_period / 1e9:.5f} in the model")
    figures["start_vctrl_v"] = vstart
    figures["start_freq_offset_pct"] = (model_period / transistor_period - 1) * 100

    # the same from the preset vctrl
    preset_models = model_runs(folder / "preset", fit_text, preset, preset["vctrl"], cases, cycles, "_preset")
    for name in cases:
        *_, error_pct, _ = compare(f"{name}_preset", runs[name], preset_models[name], cycles, print_cycles=False)
        figures[f"{name}_preset_err_pct"] = error_pct
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="used only outside signoff")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--move-ps", type=float, default=MOVE_PS, dest="move_ps")
    args = parser.parse_args()
    started = time.time()
    context = snalp_sim.bench_context("agree", args.corner)
    corner, vdd = context["corner"], context["vdd"]
    if "SIGNOFF_DIR" not in os.environ:
        context["dir"] = ROOT / "build" / "agree" / corner
    context["dir"].mkdir(parents=True, exist_ok=True)

    # presets from the parked search, then the blocks that the runs read
    tuned, preset, ic = lock.presets(context, vdd)
    lock.print_presets(tuned, preset, f"{corner}: ")
    preset["kvco"] = tuned["kvco"]
    fit_path, data, walls = measure_fit(context, preset, args.jobs)
    print(f"* fit: {', '.join(sorted(walls))} measured at {corner}, {sum(walls.values()):.0f} s of ngspice, "
          f"in {fit_path}")
    snalp_sim.print_figure("fit_wall_s", time.time() - started)
    new_ratio, new_point = step_ratio(data, preset["band"])
    move = phase_move(new_ratio, args.move_ps)
    print(f"* N step {N} to {new_ratio}, lock point {new_point:.4f} V in band {preset['band']}")
    print(f"* n_step drives the pump's {n_step_side(new_ratio)} and phase_step (reference moved "
          f"{move * 1e12:+.0f} ps) its {move_side(move)}")
    snalp_sim.print_figure("n_step_to", new_ratio)
    snalp_sim.print_figure("phase_step_move_ps", move * 1e12)

    # transistor runs
    transistor_start = time.time()
    fb_edges, vstart, first_wall = first_pass(context, preset, ic)
    print(f"* first pass: feedback edges at {fb_edges[0] * 1e9:.4f} and {fb_edges[1] * 1e9:.4f} ns, "
          f"filter at {vstart:.5f} V at the first, {first_wall:.0f} s")
    cases = {
        "phase_step": {"move": move, "step_cycle": None, "ratio": N},
        "n_step": {"move": 0.0, "step_cycle": 0, "ratio": new_ratio},
    }
    with ThreadPoolExecutor(max_workers=max(1, min(2, args.jobs))) as pool:
        runs = dict(zip(cases, pool.map(
            lambda item: transistor_case(context, preset, ic, item[0], fb_edges, item[1]["move"],
                                         item[1]["step_cycle"], item[1]["ratio"], args.cycles), cases.items())))
    for name, run in runs.items():
        print(f"* transistors {name}: {run['wall']:.0f} s")
    snalp_sim.print_figure("transistor_wall_s", time.time() - transistor_start)

    # model runs and comparison
    model_start = time.time()
    figures = model_stage(context, fit_path, preset, fb_edges, vstart, runs, cases, args.cycles)
    snalp_sim.print_figure("model_wall_s", time.time() - model_start)
    print("* transistors: the whole loop (phase_step, n_step); model: the real-number blocks on this run's fit")
    for name, value in figures.items():
        snalp_sim.print_figure(name, value)
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, measure.MeasureError, fit.FitFileError, fittext.FitError, BenchFailure,
            lock.BenchFailure, OSError, ValueError, KeyError) as exc:
        print(f"agree: {exc}", file=sys.stderr)
        sys.exit(1)
