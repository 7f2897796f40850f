# SNALP

SNALP is a per-tile integer-N charge-pump PLL for ASAP7. From a 250 MHz reference it makes 4.0 to
6.0 GHz in 250 MHz steps (N = 16 to 24), or 2.0 to 3.0 GHz in 125 MHz steps through a /2, and a power
manager retargets it whenever it changes a tile's voltage and frequency. The supply is 0.665 to 0.735 V
and the temperature -40 to 125 C.

Its charge pump is a cascode current-steering pump with a unity-gain replica amplifier. When neither
switch is on, both currents meet in an idle branch, and a follower holds that branch at the control
voltage through every pulse, so no charge is shared when a switch turns. The matching is kept apart
from it: a servo compares an always-on replica of one sink unit and one source unit with a 100 ns
low-pass of the control voltage and trims every source unit, so the source matches the sink at
whatever voltage the loop settles to. The trim has a bounded range around a fixed cascode bias, so the
pump keeps its fixed currents when the control node sits at a rail. The unit current is set by four
copies of the pump's own sink unit held at VDD/2 across a filter-kind resistor.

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

The loop calibrates itself and locks at the four CI corners. Each figure below names its run and says
whether it comes from transistors (schematic netlists) or from the model. `signoff run` is the whole run
of `make test` in CI. The rows not met or not in CI yet are listed in `signoff/pending`, and the run ends
in SIGNOFF OPEN.

| row | limit | tt | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | at most 4.0 | 2.56 | 1.88 | 3.73 | 3.62 | CI of 8055f10, osc, transistors |
| highest frequency, highest band (GHz) | at least 6.0 | 9.75 | 6.81 | 14.08 | 11.70 | CI of 8055f10, osc, transistors |
| smallest band overlap (%) | at least 30 | 62.7 | 42.6 | 73.3 | 64.9 | CI of 8055f10, osc, transistors |
| divider miscount, N = 16 to 24 at the ring's fastest (cycles) | 0 | 0 | 0 | 0 | 0 | CI of 8055f10, div, transistors |
| /2 miscount at the ring's fastest and slowest (cycles) | 0 | 0 | 0 | 0 | 0 | CI of 8055f10, out, transistors |
| shortest pulse through a select change, at 6.0 GHz (%) | at least 90 | 99.8 | 99.7 | 99.8 | 99.8 | CI of 8055f10, out, transistors |
| reference spur at 5.0 GHz, worst of ten seeds, no trim (dBc) | at most -35 (stretch -38) | -70.0 | -69.5 | -49.1 | -58.1 | CI of 8055f10, spur, transistors with the ring's measured gain |
| static phase error, worst of ten seeds, no trim (ps) | at most 25 | 12.1 | 21.4 | 15.7 | 18.2 | CI of 8055f10, spe, transistors |
| pump charge against DC current times width, sink and source, worst (%) | at most 5 each | 1.8, 2.1 | 2.1, 3.3 | 2.9, 4.6 | 1.2, 2.2 | CI of 8055f10, pump, transistors |
| lowest loop bandwidth over N (MHz) | at least 6 | 7.24 | 6.70 | 8.06 | 7.08 | CI of 8055f10, model |
| highest loop bandwidth over N (MHz) | at most 15 | 12.63 | 12.00 | 13.47 | 12.05 | CI of 8055f10, model |
| lowest phase margin over N (deg) | at least 50 | 64.2 | 66.2 | 59.4 | 63.7 | CI of 8055f10, model |
| lowest loop bandwidth at the ten seeds' pump currents (MHz) | at least 6 | 5.66 | 5.27 | 6.27 | 5.43 | CI of 8055f10, model at transistor currents (missed, open item) |
| highest loop bandwidth at the ten seeds' pump currents (MHz) | at most 15 | 14.15 | 13.23 | 15.53 | 13.57 | CI of 8055f10, model at transistor currents (missed at ff_cold, open item) |
| lowest phase margin at the ten seeds' pump currents (deg) | at least 50 | 62.5 | 65.9 | 56.3 | 61.5 | CI of 8055f10, model at transistor currents |
| slowest relock over 72 retargets, own and drifted table (ns) | at most 600 | 316 | 528 | 248 | 292 | CI of 8055f10, model |
| random jitter at 5.0 GHz, estimate (ps rms) | at most 5.0 | 2.14 | 2.23 | 2.02 | 2.34 | CI of 8055f10, model from schematic sensitivities |
| model against transistors, phase step (%) | at most 20 | 2.8 | 5.7 | 6.7 | 6.5 | CI of 8055f10, agree, model and transistors |
| model against transistors, N step (%) | at most 20 | 2.1 | 1.8 | 5.1 | 2.7 | CI of 8055f10, agree, model and transistors |
| sign runs: wrong-sign cycles (judged cycles) | 0 (at least 6) | 0 (17) | 0 (20) | 0 (16) | 0 (18) | CI of 8055f10, lock, transistors |
| count over eight cycles (cycles) | 0 | 0 | 0 | 0 | 0 | CI of 8055f10, lock, transistors (sign runs) |
| settling run: start, hold, drift (ps) | at least 100, at most 30, under 5 | 110.3, 0.11, 0.44 | 110.3, 0.70, 1.72 | 110.4, 1.52, 0.73 | 110.4, 1.25, 1.15 | CI of 8055f10, lock, fitted ring and dividers |
| lock at N = 20: start, hold (ps) | at least 100, at most 30 | 110.3, 0.11 | | | | CI of 8055f10, lock_tt, fitted ring and dividers |
| lock at N = 20: miscount over eight cycles (cycles) | 0 | 0 | | | | CI of 8055f10, lock_tt, transistors |
| power at 5.0 GHz, buffer and 20 fF load included (mW) | at most 15 | 0.69 | | | | CI of 8055f10, lock_tt, transistors |
| logic bench: failed cases | 0 | 0 | | | | CI of 8055f10, logic, model with the RTL |
| logic bench: cases run | at least 12 | 120 | | | | CI of 8055f10, logic, model with the RTL |
| reset test: unknown outputs | 0 | 0 | | | | CI of 8055f10, logic, Icarus |

The lock benches run the specification's two-run form, because a settling run on transistors takes
over 30 minutes. Ten reference cycles on transistors, started in lock, give the count and the sign (and
`lock_tt`'s power), and the settling run uses a ring and dividers fitted to the bench's own tuning
sweep at that corner, with every other block on transistors. The sign runs judge each cycle about
the settling run's settled error, which holds the pump's static error. The settling runs are plotted in
`doc/lock_corners.png`. The whole-transistor settling run at tt, last run as `lock_tt` in the CI run of
commit 904c670, started 150 ps off, overshot to +31 ps after 60 ns and drifted 2.1 ps over the last
eight of its 61 cycles (`doc/lock_tt.png`). That bench took its preset from the committed tt fit and
read the ring's frequency over a first period in which the pump was already correcting 150 ps through
the filter resistor, which gave its 1.2% offset. The benches now start the whole deck from a pinned
operating point and take the preset from a parked scan of every band and a short ramp of the chosen one,
which puts the ring within 0.05% of 5.0 GHz at tt, ff_cold and ff_hot and 0.09% at ss_hot (CI of 8055f10, lock).

The model's figures come from block fits that the model bench measures at its own corner. Its relock
covers all 72 retargets on the corner's table and on that table moved by the drift measured on the ring
at the far supply and temperature (+97, +125, -189 and -130 mV of the 5.0 GHz point at tt, ss_hot,
ff_cold and ff_hot).

The agree bench compares the model with the whole transistor deck from a preset lock, over 40
reference cycles after each of two steps. Its N step goes to N + 1 where that lock point lies in the
window, which drives the pump's sink, and its phase step then moves the reference 100 ps later, which
drives the source. It measures only the blocks that its model reads (the preset band's tuning, the
preset code's pump, the detector and the divider) and takes the rest of the fit file from the committed
fit.

The pump's matching is judged over ten mismatch seeds at 15 mV on every transistor, drawn by the
benches, with no trim. The spe bench runs each control voltage (0.20, 0.35 and 0.50 V) as a run of its
own at the corner's own code for N = 20, finds the offset at which the net charge per cycle is zero,
and takes the worst over the seeds. The spur bench finds each seed's static offset at the lock point
for 5.0 GHz, holds the detector there with the pump driving the filter at the lock voltage, and turns
the control node's ripple at 250 MHz into a sideband through the ring's gain, which it measures at that
corner. The pump bench drives each side alone with single pulses from 50 ps to 4 ns and with trains
at 25% to 95% of the reference period, and compares each pulse's charge with the side's DC current
times its width, which is what the model charges.

The first pump's servo trimmed the source from the idle node itself. Its single-device mirrors held the
idle node up to 100 mV off vctrl, which gave 46.7 ps of static phase error at tt, and while `dn` took the
source away from the idle node the servo raised the trim, which gave up to 61% more charge than the
DC current on a long dn pulse. The replica servo and the idle follower bring the static phase error to
12.1, 21.4, 15.7 and 18.2 ps (tt, ss_hot, ff_cold, ff_hot) and the worst charge error of either side to
2.1, 3.3, 4.6 and 2.2% (spe and pump benches, CI of 8055f10, transistors). In lock the feedback
settles 1.7, 1.1, 0.6 and 7.0 ps behind the reference (the lock bench's settling runs, same CI). Debug-mode figures
(`amp_en` low) are make targets that hold each point for 100 cycles (`make spe-debug CORNER=X`,
`make spur-debug CORNER=X`). At tt they give 63.6 ps and -56.2 dBc, with the idle node up to 0.31 V
off vctrl (development runs, transistors). The specification reports them and does not bind them.

The model bench also measures the pump's DC current at every code over the same ten seeds, by
operating points, and evaluates the loop at each seed's current with the logic's band and code. The
unit current now comes from four copies of the pump's own sink unit, which narrowed its spread from
-33% to +68% to -39% to +22% at tt, but the bandwidth at the seeds' currents still leaves the
specification's window at three corners on the low side and at ff_cold on the high side (open items).
A replica of two units a side narrowed the source's spread to -24% to +25% at tt, but not enough, and
it broke the seeds' operating points at ff_cold, so it was not taken in (design notes).

The divider and the /2 also count with the ring at its slowest (band 0, vctrl at VDD), where the
dynamic nodes hold longest. The /2 does so in CI. The divider's count at the slow end costs about
560 core-s a corner at tt at its 2 ps step, which would take the div bench over its share, so it runs
outside CI (`make divends CORNER=X`): no miscount at ff_hot (3.12 GHz) or ss_hot (1.79 GHz) in earlier
development runs.

The first run of `make crossings` (ss_cold, ff at the low supply and hot, and the passives against the
transistors both ways) met the divider, /2 and select-change rows at all four crossing corners. The
oscillator bench failed to measure at ss_cold, the pump's fit failed to converge at ff_cold_rc_high, and
the band overlap came to 34.3% at ss_hot_rc_low. The oscillator bench now measures from plateaus and
gives 1.66 to 7.44 GHz with 63.1% overlap at ss_cold (development run, transistors). The pump fit at
ff_cold_rc_high has not been looked into yet and stays an open item.

The ring was resized from the noise budget. Its fixed current came from a mirror of the beta
multiplier, whose noise alone gave 28 ps, and its devices were small. It now takes its fixed current
from a resistor and has 16 times the devices of the first cut, which brings the jitter estimate from
20.9 to 31.6 ps down to 2.2 to 2.4 ps over the corners (`benches/noise.py`, model from schematic
sensitivities). Ring and buffer draw 0.48 mW at 5.0 GHz at tt. The filter resistor is now the largest
noise term (1.3 to 1.8 ps). Phase noise by source at tt is in `doc/phase_noise_tt.png`.

The filter is 7.5 kohm, 10.7 pF and 0.27 pF. R C1 stays at 80 ns, and C1/C2 = 40 puts the -3 dB point
near 1.5 times the crossover, so the crossover window that holds both bandwidth rows at every corner's
passive spread is 6.16 to 9.38 MHz. The pump code is the one whose predicted crossover lies nearest the
window's geometric centre (7.6 MHz). The tuning curves at tt are in `doc/tuning_tt.png`.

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
| calibration ladder | `vcal.sp` | vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd vss |
| control comparator | `vcmp.sp` | vctrl vtap clk above vdd vss |
| output | `div2.sp`, `outmux.sp`, `obuf.sp` | in out; a b sel out; in out (each with vdd vss) |
| top | `snalp_analog.sp` | ref_clk fb above band0..2 icp0..2 p0 p1 s0 s1 amp_en pump_en cal_en tap0..3 out_sel clk_out vdd vss |

The logic is synthesisable SystemVerilog in `rtl/`, with `snalp_ctrl` at the top. It synthesises
in Yosys to 7586 cells with 1362 flip-flops and no latch.

## Using it

The project needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Icarus
Verilog, Verilator 5 with a C++ compiler, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed
on the design machines. `signoff run signoff/snalp.toml` runs every bench at every corner and judges each
figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`.

```
make test    # the unit tests, the whole signoff run, and the open items
make lock    # the closed loop at tt (lock_tt), printing its figures
make logic   # the logic's bench on the real-number model, and the reset test
```

Other targets: `make osc CORNER=ss_hot` runs the oscillator bench at one corner, `make fit` measures
the blocks at the four CI corners and writes `model/params/CORNER.json` (about 9 minutes of one core a
corner, `make -j4 fit` runs them at once), `make constants` regenerates the code rule's target in
`rtl/snalp_loop_constants.svh` from the filter, `make noise CORNER=X` runs the noise estimate,
`make lockbench CORNER=X`, `make model CORNER=X` and `make agree CORNER=X` run the lock, model and
agreement benches at one corner outside signoff, `make spe CORNER=X`, `make spur CORNER=X` and `make pump CORNER=X`
the static phase error, spur and pump-charge benches, `make divends CORNER=X` the divider at both ends of the ring's
range, `make crossings` each block's shortest bench at the crossing corners of `benches/crossings.toml`
(tabled in `build/crossings/results.md`),
`make behavioural` closes the loop on behavioural blocks around the real filter, and `make plots`
redraws the plots in `doc/` from the last runs.

The CI figures in the results table ("CI of 8055f10") come from `.ci/run`, which calls `make test`,
on a clean clone of commit 8055f10 on 8 cores with an empty HOME: 433 unit tests, then `signoff run`,
whose spec check passed 30 of 36 items in 2776 s with everything that failed in `signoff/pending`. The
faults took 903 s and each was caught. The beta-multiplier unit current lifts `bw_max_mhz` to 16.14 MHz
at ss_hot (15.05 at ff_hot, 13.66 at tt, 11.60 at ff_cold). The swapped pump gives 3 wrong-sign cycles of
3 judged at every corner, at the sign runs' checkpoint. The rising-edge sample fails the logic bench at
its first case of 30. The whole CI took 3702 s and ended in SIGNOFF OPEN.

Every bench prints `cpu_s`, the user and system time of the bench and of every process it started,
beside `wall_s` (CI of 8055f10, cpu_s / wall_s):

| bench | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| agree | 2046 / 1874 | 2031 / 1901 | 2137 / 2052 | 2063 / 1950 |
| lock_tt | 702 / 787 | | | |
| lock | 923 / 909 | 925 / 905 | 1223 / 1487 | 990 / 946 |
| model | 781 / 892 | 671 / 810 | 945 / 944 | 749 / 803 |
| spe | 556 / 481 | 600 / 554 | 654 / 614 | 637 / 622 |
| spur | 397 / 344 | 438 / 452 | 447 / 449 | 440 / 409 |
| pump | 55 / 40 | 53 / 37 | 60 / 43 | 53 / 36 |
| div | 147 / 241 | 170 / 234 | 141 / 200 | 137 / 188 |
| out | 108 / 104 | 125 / 110 | 121 / 117 | 99 / 85 |
| osc | 71 / 83 | 89 / 102 | 56 / 68 | 57 / 69 |
| logic | 144 / 118 | | | |
| fault-beta-unit-current (model) | 653 / 428 | 617 / 428 | 761 / 472 | 640 / 416 |
| fault-swapped-pump (lock, to the checkpoint) | 225 / 152 | 222 / 152 | 227 / 159 | 218 / 153 |
| fault-lock-sample-edge (logic) | 69 / 53 | | | |

The spec check's benches add up to 22,041 core-s and the faults to 3,633, 25,674 in all against a
budget of 36,000. The agree benches take the largest share (8,277 core-s), since each runs 80
reference cycles of the whole transistor deck.

## Calibration and lock

The logic runs on the reference clock and owns the band, pump code, P, S, the ladder tap and the pump's
enable. After reset it waits 20 us for the bias, then calibrates with the pump parked, the ladder
switched onto vctrl and the divider at 16. In every band it counts the feedback over 8192 reference
cycles at taps 3 and 9 (0.275 and 0.425 V at 0.70 V). From those counts it predicts where each band
would lock for each N and starts with the band whose lock point lies nearest tap 6 (0.35 V). It counts
that band at the two adjacent taps around the predicted point and keeps the entry only when the two
counts bracket the target and the lower tap counts more than the upper one (the gain is positive).
When both counts fall on one side, we step one tap that way and count again. For example, at ss_hot
the chord predicts tap 4.95 for N = 20 in band 6, but the curve crosses at tap 5.06, so the logic counts
taps 4 and 5, finds both fast, and brackets at taps 5 and 6. A band that reaches the window's end
(tap 0 or 12) without a bracket, or shows no gain, gives way to the band whose predicted lock point
lies second nearest mid-window, and the N fails if that band fails too. The stored lock tap is the
nearer of the two bracketing taps.

The difference dc of the two bracketing counts sets the pump code: the code whose (code + 1) dc / N
lies nearest, in ratio, to the target that puts the predicted crossover at the window's centre. Every
other band that can hold the N keeps a code of its own, taken the same way from its chord between
taps 3 and 9 (divided by the six taps), so a band correction always loads a code made for its band.
The pump's unit current and the tap step both scale with VDD, so the rule needs no supply. A target
that no band reaches inside 0.20 to 0.50 V sets cal_fail, and loading it keeps the loop on its last
good target. The whole calibration takes about 270,000 reference cycles (1.1 ms).

A write of N loads P, S, band and code on one reference edge. While the logic calibrates it owns the
loop, reads busy, and holds a written N until the end. The held N is then looked up in the new table.
If it fails, cal_fail is set and the N in force is loaded again from the new table on the next edge,
so no band, code or lock tap of the old table outlives a recalibration. If the new table lacks the N in
force as well, the loop is parked (pump off, ladder at tap 6) until a good N is written. Note that
clk_out is not valid while busy, since calibration drives the band and the divider itself.

The ring's gain is negative, so the low taps are the fast ones. The rules that the benches found:

- After a tap change the ladder needs up to 3.3 us (ss_hot) to come within 1 mV on the filter, so the
  logic waits 1000 reference cycles (4 us).
- Lock is four 64-cycle windows in a row with exactly 64 feedback cycles, counted by a Gray counter on
  fb and sampled on the reference's falling edge. While locked, the count error is accumulated across
  windows, and loss of lock is declared when the total reaches 2 either way. A loop 1% off frequency
  reads 63 or 64 in every window, so a rule on single windows would never see it.
- While locked, the logic sweeps the ladder's tap into the comparator (the switch onto vctrl open) to
  find where vctrl settled, and keeps the distance from the lock tap of the band in force as a drift,
  in taps. Calibration keeps a lock tap for every band and N that lands on the ladder at or below
  tap 9, the highest tap it counts at (beyond it the chord is extrapolated where the ring's curve
  flattens). At the next retarget, and at any loss of lock, an N whose stored lock tap plus the drift
  stays between taps 2 and 10 (0.25 to 0.45 V at 0.70 V) keeps its stored band, and any other takes
  the band whose lock tap plus the drift lies nearest tap 6, with that band's code. A recalibration
  clears the drift, and the clear wins over a sweep that ends on the same edge. A band table made at
  one supply and temperature goes stale when either moves. Measured on the ring, the 5.0 GHz point
  moves +97 mV from tt to 0.735 V and 125 C, +125 mV from ss_hot to 0.735 V and -40 C, -189 mV from
  ff_cold to 0.665 V and 125 C, and -130 mV from ff_hot to 0.665 V and -40 C (transistors, measured by
  the model bench in CI). One band moves the lock point by 140 to 240 mV at ss_hot and by far less at
  ff, which is why the choice uses every band's own lock tap rather than a fixed step.
- Relock over all 72 retargets is timed in the model on each corner's table and on that table moved
  by the measured drift (figures in the results). Raising the pump code for the first cycles after a
  retarget made the worst case slower, so the aid (`RELOCK_BOOST`) is built but left off.

The register bus has a 3-bit address. A strobe has its own register, so writing one never touches
out_sel or the debug bit.

| addr | register | access | bits |
|---|---|---|---|
| 0 | N | read, write | [4:0] target N, 16 to 24. Reads the N in force (20 after reset). A write while busy is held and applied once calibration ends. Any other value sets cal_fail and keeps the loop on its target |
| 1 | CTRL | read, write | [0] out_sel (1 selects the /2), [1] debug (clears amp_en) |
| 2 | STATUS | read | [0] lock, [1] loss of lock (sticky), [2] cal_fail, [3] busy (clk_out not valid), [4] calibrated, [5] gain fault (some band showed no gain at its lock point and was passed over) |
| 3 | STATE | read | [2:0] band in force, [5:3] pump code in force |
| 4 | COMMAND | write one, reads 0 | [0] recalibrate (ignored while busy), [1] clear loss of lock |

The logic's bench (`tb/logic_tb.sv`, run by `benches/logic.py` on Verilator 5, with the reset test in
Icarus) closes the logic's loops around real-number models of the analog blocks (`model/rnm/`), which
take their parameters from the committed fits. The pump's charge per event follows its measured currents per code against vctrl, the filter is
solved exactly between events, and the ring's phase is integrated between divider edges, so the model
has one event per divider edge. The bench works out the table that calibration must store from each
fit's curves on its own (in Python, on counts moved by up to two to cover the model's quantisation),
and checks the band and code on the logic's output pins against it after every retarget.

## Layout of the project

`netlists/` blocks, `benches/` sign-off benches, their decks and measurement code (`benches/dev/` holds
the development decks), `rtl/` the logic, `tb/` its benches, `model/` loop equations, fits, noise budget,
model bench and the real-number models in `model/rnm/`, `signoff/` the configuration, the copied limits
and the open items, `tests/` unit tests, test inputs (`cases/`) and planted faults (`faults/`), `doc/` the
review table, design notes and plots.
