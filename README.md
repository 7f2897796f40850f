# SNALP

SNALP is a per-tile integer-N charge-pump PLL for ASAP7. From a 250 MHz reference it makes 4.0 to
6.0 GHz in 250 MHz steps (N = 16 to 24), or 2.0 to 3.0 GHz in 125 MHz steps through a /2, and a power
manager retargets it whenever it changes a tile's voltage and frequency. The supply is 0.665 to 0.735 V
and the temperature -40 to 125 C.

Its charge pump is a cascode current-steering pump with a replica amplifier. When neither switch is on,
both currents meet in an idle branch, and the amplifier holds that branch at the control voltage by
trimming the source. The source therefore matches the sink at whatever voltage the loop settles to, and
no charge is shared when a switch turns. The trim has a bounded range around a fixed cascode bias, so
the pump keeps its fixed currents when the control node sits at a rail.

## Block diagram

```
               +------+ up  +---------------+ vctrl  +---------+ vco   +-------+ half  +-------+        clk_out
ref_clk ------>| PFD  |---->| CP: 3-bit Icp |---+--->| VCO     |--+--->| /2    |------>| mux   |--> obuf --> 20 fF
(250 MHz)      | TSPC |---->| replica amp   |   |    | 3-stage |  |    +-------+  +--->| 2:1   |
               +------+ dn  +---------------+   |    | 3-bit   |  +---------------+    +-------+
                  ^            ^ iunit, ibias   |    | bank    |  |                        ^ out_sel
                  | fb         |            +---+--+ +---------+  |
                  |         +------+        | LPF  |     ^ ibias  |
                  +---------| DIV  |<-------|R C1 C2|    |        |
                            | 4P+S |<-------+------+    |        |
                            +------+ vco  (vcal ladder  |        |
                               ^ p, s      onto vctrl)  |        |
                            +------+                    |        |
                            | BIAS |--------------------+        |
                            +------+                             |
```

The ring's frequency falls as the control voltage rises, so the detector's `up` (reference early)
drives the pump's sink and `dn` its source.

## Results

The first loop locks on transistors at typical. Every figure below is from the whole `signoff run`
of `make test`, on schematic (transistor) netlists. The rows not yet met or not yet built are listed in
`signoff/pending`, and the run ends in SIGNOFF OPEN.

| row | limit | tt | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | at most 4.0 | 2.61 | 2.05 | 3.25 | 3.63 | `signoff run`, osc |
| highest frequency, highest band (GHz) | at least 6.0 | 9.97 | 7.27 | 13.63 | 11.71 | `signoff run`, osc |
| smallest band overlap (%) | at least 30 | 61.9 | 31.7 | 77.9 | 64.7 | `signoff run`, osc |
| divider miscount, N = 16 to 24 at the ring's fastest (cycles) | 0 | 0 | 0 | 0 | 0 | `signoff run`, div |
| /2 miscount at the ring's fastest (cycles) | 0 | 0 | 0 | 0 | 0 | `signoff run`, out |
| shortest pulse through a select change, at 6.0 GHz (%) | at least 90 | 99.7 | 100.0 | 100.0 | 99.7 | `signoff run`, out |
| lock at N = 20: phase error at the start (ps) | at least 100 | 150 | | | | `signoff run`, lock_tt |
| lock at N = 20: hold over the last eight cycles (ps) | at most 30 | 2.7 | | | | `signoff run`, lock_tt |
| lock at N = 20: miscount over the last eight cycles (cycles) | 0 | 0 | | | | `signoff run`, lock_tt |
| power at 5.0 GHz, buffer and 20 fF load included (mW) | at most 15 | 0.19 | | | | `signoff run`, lock_tt |

The oscillator's corner speed ratio (ff_cold over ss_hot) is 1.88, and its local gain stays within
8% of the two-point gain over 50 mV. At the 5.0 GHz point of band 4 the gain is -9.65 GHz/V at tt,
so the bands span about 45% of their centre. Narrower bands lost the range at ss_hot.

The whole loop draws 0.19 mW at 5.0 GHz, of which the ring and its buffer take about 34 uW (the
oscillator's development deck at tt, schematic). That is
far under the limit, and the noise budget, not built yet, will tell whether the ring needs more current
to meet its jitter row.

The loop runs at pump code 3 (14 uA) at tt with a 7.5 kohm, 10.7 pF and 0.67 pF filter, sized from
that measured gain for a 7.5 MHz crossover. Started 150 ps off, it overshoots to +33 ps after 50 ns
and settles into the slow tail of the filter's zero (`doc/lock_tt.png`). The tuning curves at tt are in
`doc/tuning_tt.png`.

## Blocks

Each block is one hand-written ngspice subcircuit in `netlists/`, on the kit's BSIM-CMG cards.

| block | file | ports |
|---|---|---|
| detector | `pfd.sp` | ref fb up upb dn dnb vdd vss |
| pump | `cp.sp` | up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias vdd vss |
| filter | `lpf.sp` | vctrl vss |
| oscillator | `vco.sp` | vctrl band0 band1 band2 ibias out vdd vss |
| divider | `prescaler45.sp`, `pcount.sp`, `scount.sp`, `eoc.sp`, level above `div.sp` | in p0 p1 s0 s1 out vdd vss |
| bias | `bias.sp` | ibias_vco ibias_amp iunit vdd vss |
| calibration ladder | `vcal.sp` | vctrl cal_en tap0 tap1 tap2 tap3 vdd vss |
| output | `div2.sp`, `outmux.sp`, `obuf.sp` | in out; a b sel out; in out (each with vdd vss) |
| top | `snalp_analog.sp` | ref_clk fb band0..2 icp0..2 p0 p1 s0 s1 amp_en pump_en cal_en tap0..3 out_sel clk_out vdd vss |

## Using it

The project needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3
with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design
machines. `signoff run signoff/snalp.toml` runs every bench at every corner and judges each figure
against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`.

```
make lock    # the closed loop at tt on transistors, printing its figures
make test    # the unit tests, the whole signoff run, and the open items
```

Other targets: `make osc CORNER=ss_hot` runs the oscillator bench at one corner, `make fit` refreshes
the committed oscillator fit at tt (`model/params/tt.json`), `make behavioural` closes the loop on
behavioural blocks around the real filter, `make slice` times a 20 ns whole-deck slice, and `make plots`
redraws the plots in `doc/` from the last runs.

## Calibration and lock

The logic is not built yet. It will run on the reference clock and own the band, pump code, P, S and
ladder tap. At start-up it measures each band at two ladder taps, and for every N it stores the band
whose lock point lies nearest mid-window, the pump code from that band's gain at two taps 50 mV apart
around the lock point, and the tap nearest the lock point. A retarget loads all of them on one
reference edge. The ring's gain is negative, so the low taps are the fast ones. The rules that the
benches found so far:

- After a tap is selected, the ladder needs at least 2 us to settle on the filter.
- Lock is four 64-cycle windows in a row with exactly 64 feedback cycles, counted on the reference's
  falling edge. While locked, the count error is accumulated across windows, and loss of lock is
  declared when the total reaches 2 either way. A loop 1% off frequency reads 63 or 64 in every
  window, so a rule on single windows would never see it.
- The logic watches where the loop settles and keeps a band correction that every retarget applies.
  A band table made at one supply and temperature goes stale when either moves: at 0.735 V and 125 C
  the 5.0 GHz point of band 4 moves from 0.355 V to 0.510 V, outside the window.

## Layout of the project

`netlists/` blocks, `benches/` sign-off benches and their measurement code (`benches/dev/` holds the
development decks), `model/` loop equations and fits, `signoff/` the configuration, the copied limits
and the open items, `tests/` unit tests, `doc/` the review table, design notes and plots.
