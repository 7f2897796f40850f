#!/usr/bin/env python3
"""Oscillator bench: eight bands over the control window, fed by the bias block and loaded by its next stages."""

import argparse
import sys
import time

import numpy as np

import plateau
import snalp_sim
from measure import MeasureError
import osc_measure

WINDOW = (0.20, 0.50)
LEVELS = np.round(np.arange(WINDOW[0], WINDOW[1] + 0.025, 0.05), 6)
GRID_STEP = 0.0125
START = 0.5e-9              # supply ramp and ring start before the first plateau
# band 7 comes first, with no faster band to size its plateaus from
FIRST_BAND_GHZ = 4.0
MAX_STEP = "3p"
RETRY_STEP = "1.5p"
TARGET_GHZ = 5.0

# supply pushing: the whole supply steps while vctrl holds its level to ground
PUSH_STEP = 0.005
PUSH_SETTLE_CYCLES = 2.0
PUSH_COUNT_CYCLES = 16.0

# the slow sweep that the lock bench still takes its tuning from
RAMP_RATE = 16e6            # V/s on vctrl: 3 to 6 mV a cycle
SETTLE = 3e-9               # supply ramp, bias start-up and ring start before the sweep
RAMP_MARGIN = 0.02


def loads():
    """The ring's next stages: the prescaler's clock, the output /2 and the output mux into the tile load."""
    return "\n".join([
        "xpre out mc pclk vdd 0 prescaler45",
        "rmc mc 0 10k",
        "Cw_mc mc 0 {cwire}",
        "xdiv2 out half vdd 0 div2",
        "xmux out half sel muxout vdd 0 outmux",
        "rsel sel 0 10k",
        "Cw_sel sel 0 {cwire}",
        "xbuf muxout clk_out vdd 0 obuf",
        "cload clk_out 0 20f",
    ])


def deck(header, cells, vdd, band, vctrl_source, stop, max_step=MAX_STEP, ramp="1n", supply_source=None,
         wave=None):
    bits = [(band >> k) & 1 for k in range(3)]
    band_sources = "\n".join(f"vb{k} band{k} 0 pwl(0 0 {ramp} {bits[k] * vdd})" for k in range(3))
    supply_source = supply_source or f"vdd vdd 0 pwl(0 0 {ramp} {vdd})"
    wave = wave or f"band{band}.txt"
    return f"""* osc bench, band {band}
{header}{cells}
{supply_source}
{vctrl_source}
{band_sources}
xbias ibias_vco ibias_amp iunit vdd 0 bias
xvco vctrl band0 band1 band2 ibias_vco out vdd 0 vco
{loads()}
* the pump's diodes on the bias outputs
Namp ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=2
Nunit iunit iunit 0 0 nmos_rvt l=40n nfin=2
Cw_band0 band0 0 {{cwire}}
Cw_band1 band1 0 {{cwire}}
Cw_band2 band2 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_ibias ibias_vco 0 {{cwire}}
.option method=trap
.tran 1p {stop:.4e} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(out) v(vctrl) i(vdd)
.endc
.end
"""


def run_with_retry(make_deck, folder, name, max_step=MAX_STEP):
    """Run at the normal step; on a collapsed step, once more at a finer one."""
    try:
        return snalp_sim.run_deck(make_deck(max_step), folder, name)
    except snalp_sim.SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        print(f"# {name}: step collapsed at {max_step}, rerun at {RETRY_STEP}")
        return snalp_sim.run_deck(make_deck(RETRY_STEP), folder, name)


def measure_band(ctx, band, periods, max_step=MAX_STEP):
    """The ring's frequency (Hz) on a plateau at each level; a plateau too short is run once more at
    twice the length."""
    for attempt in range(2):
        plateaus = plateau.plan(LEVELS, periods * 2 ** attempt, START)
        stop = plateau.stop_time(plateaus)
        run_with_retry(lambda step: deck(ctx["header"], ctx["cells"], ctx["vdd"], band, plateau.pwl(plateaus),
                                         stop, step, ramp="100p"),
                       ctx["dir"], f"osc_band{band}", max_step)
        wave = snalp_sim.read_wrdata(ctx["dir"] / f"band{band}.txt", ["time", "v(out)"])
        try:
            return plateau.frequencies(wave["time"], wave["v(out)"], ctx["vdd"] / 2, plateaus)
        except plateau.ShortPlateau as error:
            if attempt:
                raise
            print(f"# band {band}: {error}, rerun with plateaus twice as long")


def measure_pushing(ctx, band, vctrl, expected_hz, step=PUSH_STEP, max_step=MAX_STEP):
    """The ring's frequency change per volt of supply (Hz/V, positive when it speeds up with the supply) and
    its frequency at the nominal supply, from plateaus at VDD, VDD + step and VDD - step."""
    vdd = ctx["vdd"]
    supplies = np.array([vdd, vdd + step, vdd - step])
    plateaus = plateau.plan(supplies, np.full(supplies.size, 1.0 / expected_hz), START,
                            PUSH_SETTLE_CYCLES, PUSH_COUNT_CYCLES)
    name = f"osc_push_b{band}"
    run_with_retry(lambda max_step: deck(ctx["header"], ctx["cells"], vdd, band, f"vc vctrl 0 pwl(0 0 100p {vctrl:.6g})",
                                         plateau.stop_time(plateaus), max_step, ramp="100p",
                                         supply_source=plateau.pwl(plateaus, name="vdd", node="vdd"),
                                         wave=f"{name}.txt"),
                   ctx["dir"], name, max_step)
    wave = snalp_sim.read_wrdata(ctx["dir"] / f"{name}.txt", ["time", "v(out)"])
    freqs = plateau.frequencies(wave["time"], wave["v(out)"], vdd / 2, plateaus)
    return osc_measure.supply_slope(supplies[1:], freqs[1:]), float(freqs[0])


def sweep_band(ctx, band):
    """One transient: vctrl ramps slowly across the window; every cycle gives a frequency sample."""
    low = WINDOW[0] - RAMP_MARGIN
    high = WINDOW[1] + RAMP_MARGIN
    ramp = (high - low) / RAMP_RATE
    stop = SETTLE + ramp
    source = f"vc vctrl 0 pwl(0 0 1n {low} {SETTLE:.4e} {low} {stop:.4e} {high})"
    run_with_retry(lambda step: deck(ctx["header"], ctx["cells"], ctx["vdd"], band, source, stop, step),
                   ctx["dir"], f"osc_band{band}")
    wave = snalp_sim.read_wrdata(ctx["dir"] / f"band{band}.txt", ["time", "v(out)", "v(vctrl)"])
    t = wave["time"]
    keep = t >= SETTLE
    mid, freq = osc_measure.period_frequencies(t[keep], wave["v(out)"][keep], ctx["vdd"] / 2)
    vctrl = np.interp(mid, t, wave["v(vctrl)"])
    grid = np.round(np.arange(WINDOW[0], WINDOW[1] + GRID_STEP / 2, GRID_STEP), 6)
    return grid, osc_measure.resample(vctrl, freq, grid, 1.5 * GRID_STEP) / 1e9


def sweep_bands(ctx, max_step=MAX_STEP):
    """Bands from the fastest down, each band's plateaus sized from the band above."""
    periods = np.full(LEVELS.size, 1e-9 / FIRST_BAND_GHZ)
    plateaus = {}
    for band in range(7, -1, -1):
        plateaus[band] = measure_band(ctx, band, periods, max_step)
        periods = plateau.periods_below(plateaus[band])
    return plateaus


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--max-step", default=MAX_STEP, help="the deck's largest step, for the convergence check")
    args = parser.parse_args()
    started = time.time()
    ctx = snalp_sim.bench_context("osc", args.corner)

    plateaus = sweep_bands(ctx, args.max_step)
    grid = np.round(np.arange(WINDOW[0], WINDOW[1] + GRID_STEP / 2, GRID_STEP), 6)
    curves = {band: (grid, plateau.curve(LEVELS, plateaus[band], grid) / 1e9) for band in range(8)}

    with open(ctx["dir"] / "plateaus.csv", "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for band in range(8):
            for v, f in zip(LEVELS, plateaus[band]):
                handle.write(f"{band},{v:.4f},{f / 1e9:.6f}\n")
    with open(ctx["dir"] / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for band, (grid, freq) in curves.items():
            for v, f in zip(grid, freq):
                handle.write(f"{band},{v:.4f},{f:.6f}\n")

    # the window's ends are plateaus, and the curve is monotonic between them
    bands = [plateaus[band] / 1e9 for band in range(8)]
    fmin = float(np.min(bands[0]))
    fmax = float(np.max(bands[7]))
    overlap = osc_measure.overlap_min_pct(bands)

    worst = 0.0
    for band in range(8):
        grid, freq = curves[band]
        _, ratios = osc_measure.gain_ratios(grid, freq, 0.05)
        worst = max(worst, osc_measure.gain_ratio_worst(ratios))

    # band whose curve meets 5.0 GHz nearest mid-window
    candidates = []
    for band in range(8):
        grid, freq = curves[band]
        try:
            point, gain = osc_measure.gain_at_frequency(grid, freq, TARGET_GHZ)
        except MeasureError:
            continue
        candidates.append((abs(point - 0.35), band, point, gain))
    if not candidates:
        raise MeasureError(f"no band reaches {TARGET_GHZ} GHz")
    _, kvco_band, kvco_point, kvco = min(candidates)

    snalp_sim.print_figure("fmin_ghz", fmin)
    snalp_sim.print_figure("fmax_ghz", fmax)
    snalp_sim.print_figure("overlap_min_pct", overlap)
    snalp_sim.print_figure("gain_ratio_max", worst)
    snalp_sim.print_figure("kvco_ghz_per_v", kvco)
    print(f"# kvco taken in band {kvco_band} at vctrl = {kvco_point:.4f} V")

    # pushing at the 5.0 GHz point of the kvco band
    kvdd, nominal = measure_pushing(ctx, kvco_band, kvco_point, TARGET_GHZ * 1e9, max_step=args.max_step)
    snalp_sim.print_figure("kvdd_mhz_per_mv", kvdd / 1e9)
    print(f"# kvdd_mhz_per_mv: band {kvco_band}, vctrl held at {kvco_point:.4f} V to ground ({nominal / 1e9:.3f} GHz "
          f"at {ctx['vdd']:g} V), ring, bias and loads on one supply stepped by +-{PUSH_STEP * 1e3:g} mV; "
          f"positive when the ring speeds up as the supply rises")
    snalp_sim.print_run_time(started)


if __name__ == "__main__":
    try:
        main()
    except (snalp_sim.SimulationError, MeasureError, OSError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        sys.exit(1)
