"""The pump's DC currents over the mismatch seeds, and the loop rows at each seed's current."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import snalp_sim
from measure import MeasureError

DECK = Path(__file__).resolve().parent / "pump_dc.sp"
SEEDS = range(1, 11)          # the spe and spur benches' seeds
MM_SIGMA = 0.015
CODES = range(8)
POINTS = (0.20, 0.35, 0.50)  # the window's ends and middle
NOMINAL = 0                   # the run with no mismatch

ROW = re.compile(r"^\s*(park|sink|source)\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)(?:\s+([-+0-9.eE]+))?\s*$")
# ngspice's words when a DC sweep's first point finds no operating point
OP_FAILED = re.compile(r"operating point could not be simulated successfully", re.IGNORECASE)


def seeded_header(header, seed):
    """The corner header with its seed replaced: ngspice keeps the first seed option that it meets."""
    match = re.fullmatch(r'\s*\.include\s+"([^"]+)"\s*', header)
    text = Path(match.group(1)).read_text() if match else header
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.options?\s+seed\s*=", line, re.I)]
    return f".option seed={seed}\n" + "\n".join(lines) + "\n"


STEER_STEPS = 4               # pin steps from parked to steered in the slow form


def steps_text(vdd, sigma, codes=CODES, points=POINTS):
    """Mismatch and the control steps: at each code the parked pump, the sink and the source are each
    swept over the points. Each sweep solves its first point from scratch."""
    sweep = vctrl_sweep(points)
    pins = {"park": (0, 0), "sink": (vdd, 0), "source": (0, vdd)}
    lines = [f".param mm_sigma={sigma:g}", ".control"]
    for code in codes:
        lines += code_lines(code, vdd)
        for kind, (up, dn) in pins.items():
            lines += [f"alter vup dc = {up:g}", f"alter vdn dc = {dn:g}", sweep]
            for k, vctrl in enumerate(points):
                if kind == "park":
                    lines += [f"let trim = v(xcp.vtrim)[{k}]", f"let idle = v(xcp.idle)[{k}]",
                              f'echo "park {code} {vctrl:g} $&trim $&idle"']
                else:
                    lines += [f"let current = i(vctrl)[{k}]", f'echo "{kind} {code} {vctrl:g} $&current"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def slow_steps_text(vdd, sigma, codes=CODES, points=POINTS):
    """The same rows where a sweep's first point does not converge: at each control voltage one side's
    pin is swept from parked to steered, so that every point but the first starts from its neighbour.
    It takes about ten times as long."""
    step = (points[-1] - points[0]) / (len(points) - 1)
    inner = STEER_STEPS + 1
    lines = [f".param mm_sigma={sigma:g}", ".control"]
    for code in codes:
        lines += code_lines(code, vdd)
        for kind, pin, other in (("sink", "vup", "vdn"), ("source", "vdn", "vup")):
            lines.append(f"alter {other} dc = 0")
            lines.append(f"dc {pin} 0 {vdd * (1 + 0.5 / STEER_STEPS):g} {vdd / STEER_STEPS:g} "
                         f"vctrl {points[0]:g} {points[-1] + step / 2:g} {step:g}")
            for k, vctrl in enumerate(points):
                if kind == "sink":
                    lines += [f"let trim = v(xcp.vtrim)[{k * inner}]", f"let idle = v(xcp.idle)[{k * inner}]",
                              f'echo "park {code} {vctrl:g} $&trim $&idle"']
                lines += [f"let current = i(vctrl)[{k * inner + STEER_STEPS}]",
                          f'echo "{kind} {code} {vctrl:g} $&current"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def vctrl_sweep(points):
    step = (points[-1] - points[0]) / (len(points) - 1)
    if not np.allclose(np.diff(points), step):
        raise MeasureError("the points must be evenly spaced for the sweeps")
    return f"dc vctrl {points[0]:g} {points[-1] + step / 2:g} {step:g}"


def code_lines(code, vdd):
    return [f"alter vc{bit} dc = {((code >> bit) & 1) * vdd:g}" for bit in range(3)]


def parse_rows(text, codes=CODES, points=POINTS):
    """Sink and source currents (A, both positive when the pump works) and the parked idle error (V),
    each as {code: array over points}."""
    found = {"park": {}, "sink": {}, "source": {}}
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        kind, code, vctrl = match.group(1), int(match.group(2)), float(match.group(3))
        key = (code, round(vctrl, 6))
        if key in found[kind]:
            raise MeasureError(f"{kind} row for code {code} at {vctrl} V appears twice")
        if kind == "park":
            if match.group(5) is None:
                raise MeasureError(f"park row for code {code} at {vctrl} V has no idle voltage")
            found[kind][key] = float(match.group(5)) - vctrl
        else:
            current = float(match.group(4))
            found[kind][key] = -current if kind == "sink" else current
    result = {}
    for kind, table in found.items():
        result[kind] = {}
        for code in codes:
            values = []
            for vctrl in points:
                key = (code, round(vctrl, 6))
                if key not in table:
                    raise MeasureError(f"no {kind} row for code {code} at {vctrl} V")
                values.append(table[key])
            values = np.asarray(values, dtype=float)
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{kind} at code {code} holds a non-finite value")
            result[kind][code] = values
    for code in codes:
        for side in ("sink", "source"):
            if np.any(result[side][code] <= 0):
                raise MeasureError(f"{side} current at code {code} is not positive: the pump does not work")
    return result


def run_seed(context, seed, sigma, folder, codes=CODES, points=POINTS, timeout=1800):
    """One deck of operating points for a seed (sigma 0 gives the nominal pump)."""
    folder = Path(folder) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(seeded_header(context["header"], max(seed, 1)))
    (folder / "cells.sp").write_text(context["cells"])
    for form in (steps_text, slow_steps_text):
        (folder / "steps.sp").write_text(form(context["vdd"], sigma, codes, points))
        try:
            text = snalp_sim.run_deck(DECK.read_text(), folder, "pump_dc", timeout=timeout)
        except snalp_sim.SimulationError as error:
            log = folder / "pump_dc.log"
            if not log.exists():
                raise
            text = log.read_text(errors="replace")
            if "ngspice exit" in str(error):
                # ngspice exits 1 when a sweep's first point finds no operating point and the rows after
                # it read vectors that are not there; anything else that ends the run stays an error
                if form is slow_steps_text or not OP_FAILED.search(text):
                    raise
                print(f"* seed {seed}: an operating point failed and ngspice stopped, repeated with the pins swept")
                continue
            try:
                snalp_sim.check_log(recovered(text), "pump_dc")
            except snalp_sim.SimulationError:
                if form is slow_steps_text:
                    raise
                print(f"* seed {seed}: an operating point failed, repeated with the pins swept")
                continue
        return parse_rows(text, codes, points)


def recovered(text):
    """The log with each failed gmin or source stepping taken out where source stepping or ngspice's own
    transient operating point then completed the same point, and each singular-matrix warning taken out
    where a stepping method then completed the same point; anything else that failed stays in."""
    lines = text.splitlines()
    kept, pending, singular = [], [], []
    for line in lines:
        lowered = line.lower()
        if "gmin stepping failed" in lowered or "source stepping failed" in lowered:
            pending.append(line)
            continue
        if "singular matrix" in lowered:
            singular.append(line)
            continue
        if "source stepping completed" in lowered or "transient op finished successfully" in lowered:
            pending, singular = [], []
        elif "gmin stepping completed" in lowered:
            singular = []
        elif (pending or singular) and ("no. of data rows" in lowered or "doing analysis" in lowered):
            kept += pending + singular
            pending, singular = [], []
        kept.append(line)
    return "\n".join(kept + pending + singular)


def measure(context, folder, jobs=2, seeds=SEEDS):
    """{seed: table} for the nominal pump (seed 0) and every mismatch seed."""
    runs = [(NOMINAL, 0.0)] + [(seed, MM_SIGMA) for seed in seeds]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        tables = list(pool.map(lambda run: run_seed(context, run[0], run[1], folder), runs))
    return {run[0]: table for run, table in zip(runs, tables)}


def sides(table, code, vctrl, points=POINTS):
    """Sink and source currents (A) at a code, between the measured points."""
    if not points[0] - 1e-9 <= vctrl <= points[-1] + 1e-9:
        raise MeasureError(f"vctrl {vctrl:.3f} V lies outside the seeds' points")
    return tuple(float(np.interp(vctrl, points, table[side][code])) for side in ("sink", "source"))


def spread(tables):
    """Lowest and highest deviation (%) of a seed's current from the nominal pump, over codes and points,
    each side alike."""
    nominal = tables[NOMINAL]
    deviations = []
    for seed, table in tables.items():
        if seed == NOMINAL:
            continue
        for side in ("sink", "source"):
            for code, values in table[side].items():
                deviations.append(100.0 * (values / nominal[side][code] - 1.0))
    if not deviations:
        raise MeasureError("no mismatch seeds to compare")
    deviations = np.concatenate(deviations)
    return float(deviations.min()), float(deviations.max())


def largest_magnitude(low, high):
    return high if abs(high) >= abs(low) else low


def side_rows(sink, source, rows_at):
    """Loop rows bounded by the pump's two sides, sink and source in A.

    In lock the weaker side carries the longer pulse, so its current sets the small-signal gain. The
    lowest bandwidth and the margin come from the weaker side's current, the highest bandwidth from the
    stronger side's. rows_at(icp) gives the rows at one current."""
    if not (np.isfinite(sink) and np.isfinite(source) and sink > 0 and source > 0):
        raise MeasureError(f"pump sides must be positive, got sink {sink!r} and source {source!r} A")
    weak_side, strong_side = ("sink", "source") if sink <= source else ("source", "sink")
    currents = {"sink": float(sink), "source": float(source)}
    weak, strong = rows_at(currents[weak_side]), rows_at(currents[strong_side])
    return {"bw_low": weak["bw_low"], "pm": weak["pm"], "bw_high": strong["bw_high"],
            "icp": currents[weak_side], "icp_strong": currents[strong_side], "sink": currents["sink"],
            "source": currents["source"], "weak_side": weak_side, "weak": weak, "strong": strong}


def seed_rows(tables, per_n, loop_rows):
    """Loop rows at each seed's currents, on the logic's band, code and settled vctrl and the table's gain.

    Each N is evaluated at both sides' currents: the lowest bandwidth and the margin take the weaker side,
    the highest bandwidth the stronger. loop_rows(icp, kvco, n) returns the rows at one current; per_n is
    the model bench's rows at the fitted pump. Returns {seed: {n: rows}}."""
    if not per_n:
        raise MeasureError("no N to evaluate")
    result = {}
    for seed, table in tables.items():
        if seed == NOMINAL:
            continue
        result[seed] = {}
        for n, rows in per_n.items():
            sink, source = sides(table, rows["code"], rows["vctrl"])
            result[seed][n] = side_rows(sink, source, lambda icp: loop_rows(icp, rows["kvco"], n))
    if not result:
        raise MeasureError("no mismatch seeds to evaluate")
    return result


def worst_over_seeds(rows):
    """(value, seed, N) of the lowest low bandwidth, the highest high bandwidth and the lowest margin."""
    flat = [(seed, n, values) for seed, per_n in rows.items() for n, values in per_n.items()]
    if not flat:
        raise MeasureError("no rows")
    low = min(flat, key=lambda item: item[2]["bw_low"])
    high = max(flat, key=lambda item: item[2]["bw_high"])
    margin = min(flat, key=lambda item: item[2]["pm"])
    return {
        "bw_min": (low[2]["bw_low"], low[0], low[1]),
        "bw_max": (high[2]["bw_high"], high[0], high[1]),
        "pm_min": (margin[2]["pm"], margin[0], margin[1]),
    }


def report(tables, per_n, loop_rows):
    """Print the seeds' figures: icp_spread_pct and the loop rows' worst over the seeds."""
    low, high = spread(tables)
    for seed, table in tables.items():
        if seed == NOMINAL:
            continue
        ratios = [table[side][code] / tables[NOMINAL][side][code] - 1.0
                  for side in ("sink", "source") for code in CODES]
        idle = max(float(np.max(np.abs(table["park"][code]))) for code in CODES)
        print(f"# seed {seed}: pump current {100 * np.min(ratios):+.1f}% to {100 * np.max(ratios):+.1f}% of nominal, "
              f"parked idle error up to {idle * 1e3:.1f} mV")
    snalp_sim.print_figure("icp_spread_pct", abs(largest_magnitude(low, high)))
    print(f"# icp spread over the seeds: {low:+.1f}% to {high:+.1f}% (sink and source, every code, "
          f"{POINTS[0]:.2f} to {POINTS[-1]:.2f} V)")
    rows = seed_rows(tables, per_n, loop_rows)
    worst = worst_over_seeds(rows)
    for name, key, scale, side in (("bw_min_seeds_mhz", "bw_min", 1e-6, "weaker"),
                                   ("bw_max_seeds_mhz", "bw_max", 1e-6, "stronger"),
                                   ("pm_min_seeds_deg", "pm_min", 1.0, "weaker")):
        value, seed, n = worst[key]
        at = rows[seed][n]
        current = at["icp"] if side == "weaker" else at["icp_strong"]
        snalp_sim.print_figure(name, value * scale)
        print(f"# {name} at seed {seed}, N = {n}, code {per_n[n]['code']}, at the {side} side's current "
              f"({current * 1e6:.2f} uA; sink {at['sink'] * 1e6:.2f}, source {at['source'] * 1e6:.2f} uA)")
    ratio, seed, n = max((values["icp_strong"] / values["icp"], seed, n)
                         for seed, per_seed in rows.items() for n, values in per_seed.items())
    print(f"# side ratio, stronger over weaker at the lock points: up to {ratio:.3f} (seed {seed}, N = {n})")
