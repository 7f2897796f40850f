# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
(transistor) runs unless an entry says otherwise.

## Whole loop

**No DC operating point for the whole deck.** The first whole-loop run stopped at the operating point
with every node at nan. The TSPC stages of the divider and detector have dynamic nodes with no DC
solution that ngspice can find, and gmin and source stepping both fail. Every deck that holds TSPC
logic now starts with `uic` and ramps its supplies from 0 V in 100 ps. The filter keeps its preset
through `.ic`.

**Stale detector state at the first reference edge.** With the supplies ramping, the divider gives
feedback edges before the first reference edge, and the detector latches `dn` on them. A reference
edge placed ahead of the next feedback edge then resets that stale state, and the detector reads the
next feedback edge as almost a whole period early, so the pump drives the wrong way. `lock_tt` now keeps
the pump parked (`pump_en` low) until 200 ps before the first reference edge, and places that edge
150 ps after a feedback edge found by a first pass with the same stimulus. The detector then starts
from a clean state and sees a plain 150 ps lead of the feedback.

**Filter sized for the planned gain.** The filter was first sized for -4 GHz/V. The oscillator bench
measured -9.6 GHz/V at the 5.0 GHz point at tt, and -5.7 to -14.6 GHz/V over the corners, which put the
tt code at 1, where one step is 50%. R is now 7.5 kohm with R C1 = 80 ns and C1/C2 = 16, which puts tt
at code 3 and leaves code 7 for ss_hot at N = 24.

## Oscillator and bias

**Bands of 25% lose the range at ss_hot.** At the planned 25% span a band covers only about 12% at
ss_hot, and the overlap and range rows fail there. The ring's measured corner ratio is 1.88, and the
rule e^s (1 + 7 (e^0.7s - 1)) >= 1.5 r then needs s >= 0.23 at ss_hot, which is about 45% of the
centre at tt. The header and bank were sized for that. The price is a gain of -9.6 GHz/V at tt instead
of -4 GHz/V.

**Transients abort on nodes with no capacitance.** A bench inverter's output with no capacitance made
transients abort with "Timestep too small" at a maximum step of 3 ps. Every node carries the wire-load
capacitor, and with it 3 ps works.

**Slow unit-current start-up.** The unit-current servo in the bias block is slew-limited by its 50 fF
compensation capacitor and settles about 14 ns after the supply ramp at tt. Benches that start from a
supply ramp wait 16 ns before the pump acts.

**Unit current at ss_cold.** At the ss_cold crossing the unit-current amplifier runs out of headroom
and I0 R / VDD reads 0.39 instead of 0.5. Not mended yet.

## Pump, detector and ladder

**Held DC steering rails the servo.** A static sweep with `up` or `dn` held rails the replica servo,
because the idle node then carries only one current. The static bench first records the servo's trim
against vctrl with both currents parked, then forces that trim while one side is held.

**Mismatch at ss_hot near the top of the window.** At ss_hot the source has only 165 mV of headroom at
vctrl = 0.50 V. Its output conductance turns the servo's remaining idle error (about 25 mV) into 7.6%
mismatch at code 7. Not mended yet.

**Shared trim reference limits matching under mismatch.** With 15 mV threshold mismatch, one of ten
seeds at code 5 runs the trim to its bound at 0.35 V (9.1% mismatch). The shared trim reference and
centre are single instances, so their mismatch is not averaged. Not mended yet.

**Cascode gates under mismatch.** The first static phase error runs at 15 mV found the pump dead in
three seeds of ten at tt. The cascode gates vbnc and vbpc came from the bias block's 2 uA through three
single-device mirrors in weak inversion, and over seeds 1 to 10 the spread moved vbnc from 0.12 to
0.64 V (operating points of the detector-and-pump deck), so in seeds 1, 7 and 10 the unit diode's
cascode starved and iunit sat at VDD. Each cascode gate is now divided from its own stack's diode (vbnc
at 0.89 of iunit, vbpc at 0.82 of the source diode's drop below VDD, 8 Mohm each). Over the same seeds
vbnc stays within 0.31 to 0.40 V, and the nominal sink and source currents move by under 3% at the four
corners, codes 0 and 7, with the matching unchanged (pump sweeps of `fit_pump.sp`, transistors). The
`ibias` input now only ends in a diode.

**A second seed option is ignored.** ngspice keeps the first `.option seed` of a deck, and signoff's
corner header already holds one, so a seed set after it drew the same mismatch in every run. The spe and
spur benches write the header with its seed line replaced.

**Steps at the edges.** With a 20 ps or longer step limit, the detector-and-pump deck stops with
"timestep too small" just after a reference edge (trouble at the node ref), and no smaller step recovers
it. At 5 ps everywhere a reference cycle takes about 10 s of one core. Breakpoints every 5 ps for 100 ps
after each rising edge (20 ps further out, to 300 ps, which covers the pump's switching at ss_hot), every
10 ps near each falling edge, and up to 80 ps between edges take about half the time points (390 a cycle against 830). A run
that still collapses is repeated at 5 ps. The same grid at 10 ps spacing in the whole-loop settling run
(behavioural ring) still collapsed 34 ps after a reference edge at tt, so the lock benches keep 5 ps.

**The servo at code 0.** At code 0 the idle node gets a quarter of code 3's current, so the servo takes
about four times as long to settle after a control-voltage step, and a measured cycle drifted by up to
0.07 fC (20 ps of offset). The static phase error bench runs at code 3, settles five cycles after each
0.15 V step, and brackets the zero with the offsets -15, +15 and -15 ps, so a steady drift moves both
sides alike. Against a run at a 1 ps step, the charge per cycle of the grid run agreed within 0.03 fC,
about 2 ps at code 3.

**The servo's offset sets the static phase error.** The spe bench at 15 mV over ten seeds (code 3,
0.20, 0.35 and 0.50 V, five settling cycles at the first point and three at the others) gave 46.7 ps at
tt and 57.2 ps at ff_hot, against 25 ps. Most seeds stay within 12 ps, but three reach 30 to 57 ps at
every control voltage. At ff_hot in the worst seed the idle branch sat 103 mV above vctrl. With the
pump's own mismatch taken out of that run the idle error fell to 3 mV and the static phase error to
2 ps, and with the detector's taken out instead, to -3 ps. The replica amplifier's two pairs are folded
through single-device mirrors in weak inversion, so each mirror adds about 14 mV of input offset, and
every switch turn then shares the charge of the sink and source sum nodes (a few fF) across that offset.
Not mended yet. The attempts so far:

- Each mirror device as a stack of three (the same devices in series): the worst seed fell to 20.4 ps at
  tt and 17.5 ps at ff_hot, with the idle error within 53 mV. The pump's DC sweep (`fit_pump.sp`) then
  fails to converge at ff_hot, code 7, vctrl 0.33 V (gmin and source stepping fail, and the transient
  operating point did not finish in 11 minutes), so the model bench could not measure it. Not adopted
  until the sweep converges.
- Stacked mirrors and input pairs of four single-fin devices: one seed of ten held the idle branch
  295 mV below vctrl at 0.50 V, and the bracket no longer fell with the offset. Dropped.
- Tails of twice the width (a wider trim range): no change, 34 and 63 ps in the same seed, so the trim's
  range is not the limit.

**Ladder settling.** The ladder's source resistance (about 28 kohm, of which the low-leakage switch is
16 kohm) adds to the filter's R in series with C1, so the ladder reaches its tap within 1 mV only after
1.5 us at tt. A wider switch breaks the 1 nA leakage limit at ff_hot. The sequencer must wait at least
2 us after selecting a tap.

## Divider

**Output dip of the TSPC flip-flops.** The usual TSPC output dip crossed VDD/2 once per prescaler cycle
and gave extra edges. The flip-flops' output pull-down was weakened and the stage before it
strengthened.

## Output path bench

**Glitch check at the wrong frequency.** The mux's select changes first ran with the ring at its
fastest (11.3 GHz at tt), because they shared a deck with the /2 count. The limit holds them at a
6.0 GHz oscillator. They now have their own deck at a band and vctrl found by a short search, and the
bench fails when the measured ring is more than 1.5% off 6.0 GHz.

**Runt could fall between windows.** The windows around a change ended 1.0 ns after it, but the first
whole pulse of the new clock ends up to 1.09 ns after it, so a runt there would be in no window. The
near window now runs to 1.4 ns after a change, and changes are 2.375 ns apart.

**A mux that never switched would pass.** With no switching, the pulses near a change equal the steady
ones and the ratio reads 100%. The bench now also requires the shortest steady pulse while the /2 is
selected to be at least 1.5 times the one while the ring is selected.

**Operating point failed at ff_cold.** A search deck started vctrl at 0.20 V while the supply was still
at 0 V, and gmin and source stepping both failed at time zero. vctrl now ramps from 0 V with the supply.

## Noise and the ring's size

**The ring's bias carried the core's noise.** The first noise estimate gave 28.5 ps rms at tt and 20.9
to 31.6 ps over the corners (`benches/noise.py`, model from schematic sensitivities, runs
`build/ring/before/noise`). Of this, 28 ps came from the ring's fixed part. Its diode took a 6x mirror of
the beta-multiplier core, whose one-fin 100 nm devices at 2 uA left about 1e-14 V^2/Hz of white noise on
the ibias node, and the ring moves by about -16 GHz/V on that node. A low-pass on the node would need a
pole under 40 kHz and would then take microseconds to settle. The ring's diode current now comes from a
resistor (1.4 kohm times res_scale), and the bias term fell to 0.6 ps. The resistor gives 24% more fixed
current than the core did at ff_cold and 15% less at ss_hot, so fmin at ff_cold rose to 3.73 GHz, still
under its 4.0 GHz limit.

**Scaling the ring moved the fast bands.** With every device 8 times larger and the fixed capacitor sized
only for the wire load, band 7 ran 12% faster than the first cut at tt, and the band 6/7 overlap at
ss_hot fell to 24.6% (`osc`, schematic, `build/ring/after/osc/ss_hot`). The off switches' and the
devices' fixed parasitics do not scale with the fin count. At 16 times the first cut the fixed capacitor
is 11 fF and the bank 14 times the first cut's, which keeps every band within 6% of the first cut, and the
overlap at ss_hot is 42.4% (`build/ring/att3/osc/ss_hot`). An 8x ring with a larger bank met the range
but gave 2.75 ps at ff_hot, over the 2.5 ps design target, so the ring went to 16x. Ring and buffer now
draw 0.48 mW at 5.0 GHz at tt.

**Pump flicker counted at the pulse's duty.** The first estimates gated all of the pump's noise by its
duty d, which gave a 1.8 ps pump term. Flicker is far slower than the reference, so it passes the gate as
its mean and keeps only d^2 of its power. The pump term is now 0.5 to 0.8 ps.

## Comparator, filter and code rule

**Comparator bias in weak inversion.** The first comparator's tail mirror had one device a side. At
ff_cold seed 3 the tail ran about six times its design current, the first stage's outputs fell to
0.33 V, and at 0.50 V the comparator never decided "above" (`benches/dev/vcmp_check.py`, schematic,
`build/loopcmp/vcmp_v0`). The mirror is now built from 4, 8 and 4 parallel devices, because the mismatch
is drawn per device. The input pair has 24 devices a side and the second stage 8, and the first stage's
drop is 0.11 V so that the pair stays saturated at ss_hot with both inputs at 0.50 V. The latch still
adds up to 12 mV on one seed in ten where the second stage's gain is low, and the worst offset over ten
seeds at three corners is 10.45 mV.

**Comparator step collapse.** Some seeds stopped with "Timestep too small" on the comparator's bias node
at a 10 ps step. 10 fF on that node and a 5 ps step (2 ps on a retry) cleared it. A DC run with the clock
low failed gmin stepping because the latch has two stable states while it evaluates, so DC decks hold
the clock high.

**Filter for the bandwidth window.** With C1/C2 = 16 the crossover window common to every corner's
passive spread was 6.23 to 8.46 MHz, narrower than the low codes' steps. At C1/C2 = 40 (C2 = 0.27 pF,
R C1 kept at 80 ns) it is 6.16 to 9.38 MHz (`python3 model/loop.py window`, model). ss_hot's crossover
sets the low edge and ff_cold's -3 dB point the high one. The price is about 7.5 dB more reference ripple,
and the spur bound still keeps 12.6 dB to its limit.

**Thin bandwidth margin at ff_cold.** The code rule on the osc tables of the first ring predicts a -3 dB
point of 14.61 MHz at ff_cold, N = 23 (`python3 model/loop.py predict`, model). ff_cold needs (code + 1)
of 2.2 to 2.7, across the 1.5:1 step between codes 1 and 2, so a pump 5% high would miss. A
code-to-current map with finer low steps would mend it and is not built.

## Logic and the real-number model

**Reset test blind to a missing reset.** Icarus takes the else branch of an `if` whose condition is
unknown. With the clock running before reset, a register whose reset had been removed picked up a value
at the first edge, and the reset test read no unknown bit. The test now starts the clock only once reset
is asserted, and the same mutant reads `unknown_outputs = 12` and fails.

**`$isunknown` on concatenated nets.** Icarus 13 returns 1 from `$isunknown({a, b, c})` for port nets
that are all known, so the reset test checks each bit alone.

**Loss of lock cannot see a rising-edge sample.** With the Gray count sampled on the rising edge and fb
dithered around it, each window reads 63, 64 or 65, but the window errors telescope, so the accumulated
error never passes 1 and loss of lock is never declared. Only the time to lock shows the fault. The
dithered case as first written (one restart, lock within five windows) passed with the fault applied,
because one restart still locks within five windows about one time in ten. It now restarts eight times,
and the faulty logic misses on its first restart.

**Oscillator timer in Icarus.** The model's oscillator first scheduled its count end from a
`fork ... join_none` inside an automatic task. The forked thread read the task's frame after it had been
reused, counts ended femtoseconds apart and the loop ran away. The count end is now one named timer that
a new prediction restarts with `disable`.

**First divider count twice as long.** The X-to-0 step of the toggles between the model's oscillator and
divider was taken as a count, so the first count held 32 cycles. The blocks now pass counters.

**Ladder settling is longer than recorded.** The fits measure the ladder within 1 mV on the filter after
2.1 us at tt and 3.3 us at ss_hot, where its source resistance is 36 kohm (`model/fit.py`, schematic),
against 1.5 us in the first loop's notes. The logic waited 2 us. It now waits 1000 reference cycles
(4 us).

## Fits

**Tuning ramp too fast.** At 32 V/us the slow bands had too few ring cycles in each 12.5 mV of the fit's
tuning sweep. The sweep now ramps at 24 V/us inside 0.18 to 0.52 V.

**Ladder tap taken from a fit intercept.** At ss_hot the ladder never came within 1 mV by 5 us, because
the tap voltage was a fit intercept 1.1 mV off the true tap. The tap is now vctrl at zero current, the
resistance the slope over +-0.2 uA, and the settling transient runs 8 us.

**Detector deck at ff_cold.** It hit a singular matrix during gmin stepping, from the pump's parked
mirrors at -40 C. `.options rshunt=1e10` steadies it, as in the pump's static deck.

**Comparator's first decisions.** After power-up the first decision read "above" at -24.6 mV while the
comparator was still settling. The first two decisions are dropped.

## Lock bench and the model against transistors

**Sign runs read a stale detector.** With the pump parked through the start-up, the detector latches
`dn` on the first feedback edges. A reference moved 100 ps early then reset that state, and the detector
read the next feedback edge as almost a whole period early. The lock bench now places one reference edge
on a feedback edge while the pump is still parked, enables the pump 1 ns later and moves the reference
from the next edge on. The error before the move is read on that first edge (-0.1 to -0.3 ps at every
corner).

**Fitted ring folded about its centre.** The first settling run with the fitted ring slipped a cycle: the
phase error grew from +4 ps to +2 ns in 30 cycles while the charge had the right sign. The frequency was
written with ngspice's `pow()`, which takes |x| for x < 0, so below the preset vctrl the fitted gain
changed sign. The polynomial is now written as nested products, and a unit test evaluates the netlist's
expression on both sides of the centre.

**Fitted run collapsed at ff_cold.** With a 5 ps maximum step the first pass of the fitted loop aborted
at ff_cold with "Timestep too small" on `ref_clk` as the first fb edge arrived. The bench repeats a
collapsed run at 3 ps.

**Maximum step moves the ring's period.** A 4 ps maximum step cut a cycle's steps by 25% but moved the
phase error by up to 4.2 ps in eight cycles, so the whole-loop decks keep 3 ps (`benches/dev/profile_cycle.py`).

**The settling run on transistors takes over 30 minutes.** 56 cycles took 2578 s at tt, so the lock
bench runs the specification's two-run form by default, and `--settle transistor` gives the
whole-transistor run. `lock_tt` followed: its 61 whole-deck cycles took 2476 s in CI and set CI's
critical path, so it now runs ten transistor cycles in lock (count and power) beside the fitted settling
run, and keeps `--settle transistor` for the whole-transistor run outside CI.

**A fault run of the lock bench ran every sign cycle.** With the pump swapped the first judged cycle is
already wrong, but both sign runs went on to their tenth cycle, and the fault reruns the bench at every
corner. The sign runs now stop at a breakpoint two moved cycles in, write their waveforms, and a wrong
sign there ends every run of the bench. The settling run goes beside the sign runs instead of after them.

**Fault reruns go two corners at a time.** signoff reruns a fault's row with two jobs, so the swapped
pump's four lock benches ran in two rounds of 15 to 20 minutes and the beta-multiplier fault's four
model benches in two rounds of 15 to 21 minutes (CI run of commit a827148, 2196 s for the faults). The
tuning sweep and the first pass take about half of a lock bench's time up to its checkpoint, so a cheaper
preset would shorten the fault reruns most.

**A start-up cannot be shared between runs.** Each whole-deck run spends 16 ns (a third of a sign run) on
the bias start-up before its first reference edge. ngspice's `snsave` and `snload` would let the runs
start from one saved state, but with the OSDI devices `snload` reports "Some error in the CKT setup
fncts!" and replays the run from 0 s (a test deck of three BSIM-CMG inverters in a ring, not kept), so
every run still starts from 0 V.

**CI's run time after three attempts.** A whole-deck reference cycle costs 30 to 40 s of one core, 90%
of it in the devices' load. The attempts to make CI fit its 60 minutes on 8 cores were: a cheaper step
(4 ps cut the steps by 25% but moved the phase error by 4.2 ps, and KLU saved about 3%), a start-up
shared through `snsave` and `snload` (refused with the OSDI devices), and a bench structure that
spends fewer whole-deck cycles (sign runs stopped at a checkpoint on a wrong sign, the settling run
beside them, `lock_tt` in the two-run form). With the lock and model benches and both their faults in
CI, the best total is 5858 s (CI run of commit a827148), 38 minutes over, and the agree bench's 80
whole-deck cycles a corner stay out of CI. Both stay open items.

**The spur bench pushed CI past its limit.** In the CI run of commit c2f5a23 the spur bench took 1351
to 1834 s a corner at two processes (556 to 894 s on a quieter machine). signoff starts the benches in
the order of the limits' rows, so the spur runs came ahead of the model and lock benches, which then
started about 50 minutes into the run, and the whole run took 7609 s, past 120 minutes. The spur bench is met at
every corner but runs outside CI (`make spur`) until it is cheaper: its tuning sweep repeats the lock
bench's, and each seed runs twenty detector-and-pump cycles.

**The log check missed ngspice's analysis messages.** The runner lowers each line before matching, but
one pattern was written `doAnalyses:` with capitals and never matched. The aborts met so far also print
"timestep too small" or "aborted", which were caught. The pattern is lower case now, with a test, and a
breakpoint's "pause requested" passes only in a run that sets a checkpoint.

**The pump's source gives more charge than its DC current on a long pulse.** In the tt sign runs a
-100 ps error gave +2.36 fC and a +100 ps error -1.08 fC (23.6 and 10.8 uA over the error, against
14 uA at code 3). Measured alone, a 100 ps dn-only pulse delivers 57% more charge than the DC source
current predicts at tt (43% at ss_hot), 18% at 73 ps and none under about 50 ps, while up pulses of 200
to 800 ps deliver within 4% of the DC sink current (`benches/agree.py` runs, transistors). The likely
cause is the replica servo raising the source's trim while `dn` steers the source away from the idle
branch. It overshoots the loop to +21 ps at tt, stretches the tail, and is most of the model's 11.6%
disagreement on the phase step. Not mended yet. A charge-against-width fit in the model, or a servo that
holds its trim while a pulse is on, would close it.

**Supply ramp kicks vctrl.** The supply ramp kicks vctrl up about 9 mV through the decks' start-up, and
C1 keeps 0.24 mV of it at tt, so a preset lock starts 0.047% slow. The agree bench starts the model from
vctrl as the transistors have it at the first reference edge (11.6% against 16.2% from the preset).

## Model bench

**Stale pump code after a band correction.** On the tt table moved by +155 mV (the drift of the
design-review finding DR13), the loop at N = 24 ends in band 4 with the code that calibration chose for
band 5. Band 4's gain at 0.364 V is 30% lower, and the crossover falls to 4.8 MHz (`model/bench.py`,
model, run `build/model/tt`, drifted case). The band correction should also pick the pump code again for
the new band. Not mended yet.

**The drifted table moved the wrong way at two corners.** The model bench first moved every band by the
155 mV of DR13 (the first ring, from 0.70 V and 25 C to 0.735 V and 125 C), reversed toward the cold end
at the hot corners. At ss_hot that asked for 0.11 V in band 7, which no band correction reaches, and the
relock ran to the model's cycle limit. Measured on the present ring at the far end of both ranges, the
5.0 GHz point moves +97 mV at tt (0.735 V, 125 C), +125 mV at ss_hot (0.735 V, -40 C), -189 mV at
ff_cold (0.665 V, 125 C) and -130 mV at ff_hot (0.665 V, -40 C), so the supply sets the direction and
the temperature only adds to it (transistors, the model bench in the CI run of commit a827148). The model bench now measures the
shift in every run, on the band that holds 5.0 GHz at its corner, and moves every band by it.

**One band correction for every N.** The logic kept a single band correction and applied it to every
N's stored band. On the ss_hot table moved by the measured +125 mV, a correction learnt at an N whose
lock point had left the top of the window also moved N = 21, whose point had stayed inside, to band 5
at 0.13 V, and its relock took 828 ns (`model/rnm/run.py relock`, model). A drift in taps added to
each N's own lock tap moved only the N that leave the window, but one band down then put N = 24 at
0.214 V, farther from mid-window than 0.452 V in its stored band (604 ns), because at ss_hot a band
moves the lock point by 140 to 240 mV. Calibration now keeps the lock tap of every band for every N,
and an N that the drift takes out of the window moves to the band whose lock tap plus the drift lies
nearest tap 6. The logic grows from 3136 to 5455 cells in Yosys (662 to 1067 flip-flops).

**Extrapolated lock taps sent the loop to a rail.** On the ff_cold table moved by -189 mV, N = 17 moved
to band 2 and vctrl ran to 0.732 V, unsettled after 8000 cycles. Band 2 never reaches 4.25 GHz at
ff_cold, but its lock tap came from the chord between taps 3 and 9 carried past tap 9, where the ring's
curve flattens (`model/rnm/run.py relock` on the committed ff_cold fit, model). Only lock taps up to
the high search tap are kept for the choice now, while a band's own stored tap still measures the drift.

**The beta-multiplier fault is caught by a thin margin.** With the pump's unit current mirrored from the
beta-multiplier core, the pump runs 21% high at ff_hot and 18% at ss_hot, and `bw_max_mhz` at ff_hot
rises from 12.95 to 15.99 MHz (`build/model/fault_ff_hot`), over the 15 MHz row. The first review's
arithmetic had expected the largest swing at ss_hot, where the row still holds (14.88 MHz).

## Crossings

**First crossing run.** `make crossings` ran once on commit c2f5a23's netlists in 7808 s (its table is
`build/crossings/results.md`, transistors). The divider, the /2 and the select change met their rows at
all four crossing corners, the divider at both ends of the ring only at ss_cold (8.80 and 1.66 GHz),
because the runner had been started before the divider's slow end became an option and counted the
fast end alone at the other three. Two runs failed and one row is close:

- ss_cold: the oscillator bench stops with "fewer than four samples near vctrl = 0.4875 V". The ring
  runs, but band 0 makes only 1.66 GHz at 0.50 V, and the bench's sweep of 16 mV/ns then leaves about
  10 mV a ring cycle, so too few cycles fall near the top grid point. The bench's sweep rate must follow
  the ring's speed. Not mended yet.
- ff_cold_rc_high: the pump's DC sweep (`fit_pump.sp`, code 5) fails to converge at vctrl = 0.24 V
  (gmin and source stepping and the transient operating point all fail, trouble at the code inverter's
  output), so the block fit stops. Not looked into yet.
- ss_hot_rc_low: the smallest band overlap is 34.3%, 4.3 points over its 30%.

## Logic repairs

**Entries kept without a bracket.** Calibration stored each N's band with the lock tap that the chord
between taps 3 and 9 predicted, and took the code from the counts at the two taps around that point
whether or not they bracketed the target. A flat or reversed band was kept with cal_fail low. Keeping
only bracketing entries lost N = 20 at ss_hot, where band 6 predicts tap 4.95 but crosses at tap 5.06,
so taps 4 and 5 both count fast (295 and 17 counts over the target, worked from the committed fit), and
N = 21 at ff_hot (predicted 6.96, both counts fast at taps 6 and 7). Calibration now steps one tap
toward the crossing and counts again until the two counts bracket the target with a positive
difference. A band that reaches tap 0 or 12 first, or shows no gain, gives way to the band second
nearest mid-window, and the entry fails if that one fails too. The stored lock tap is the nearer
bracketing tap. In the logic bench both entries
are now good and as the model's table has them: ss_hot N = 20 in band 6, code 5, tap 5, and ff_hot
N = 21 in band 2, code 3, tap 7 (`python3 benches/logic.py --jobs 2`, model with the RTL). A synthetic
fit whose band 4 rises from 4.95 to 5.05 GHz between 0.35 and 0.375 V (`tests/cases`) now gives N = 20
to band 3 with code 4 and sets the gain fault bit, where the logic before this change kept band 4
with code 7 and cal_fail low (its start-up scenario in Icarus on the same fit).

**A held N that failed left the old table in force.** When the N written during a recalibration had
no entry, the logic set cal_fail and kept the band, code and lock tap it had loaded from the old table,
and the next drift was measured against them. The N in force is now reloaded from the new table on the
next edge, with the outputs held in the calibration state for that cycle, and an N in force that the
new table also lacks parks the loop. The bench's recalibration case locks N = 20 on the tt table, runs
the model at ff_hot so that the drift is not zero, starts the recalibration on the edge where a
tracking sweep ends and writes N = 30 while busy. The loop comes back in band 1 with code 3, the ff_hot
table's entry, and not in the tt table's band 4.

**The drift update overrode the clear.** On the edge where a sweep ended, the drift update came after
the recalibration's clear in the same process and won. The update is now gated with the start of
calibration. The same recalibration case checks that the drift reads 0 afterwards. On a copy of the
logic without the gate (not kept as a fault) the case read a drift of 7 taps after the recalibration
and failed (`recal` scenario alone, Verilator).

**Strobes rewrote the control register.** The recalibrate and clear-loss-of-lock strobes shared CTRL
with out_sel and debug, so a strobe written as a single bit set the tile back to 4.0 to 6.0 GHz and
enabled the amplifier. The strobes now sit in a write-one COMMAND register at address 4, and the bus
address grows to 3 bits. The bench clears a loss of lock in the /2 mode with debug set and checks that
both bits stay, and writes the old strobe positions into CTRL to check that they start nothing.

**Stale pump code after a band correction, mended.** Each band now keeps a code for every N that it can
hold. The stored band's code comes from its bracketing counts, and every other band's from its chord
between taps 3 and 9 divided by the six taps, which is the gain near tap 6, where a band correction
aims. In the bench's stale-table case (the tt table run at ff_hot) the correction moves N = 20 from
band 4 with code 3 to band 2 with code 4, band 2's own code. The model's relock on that case moved from
304 to 320 ns, and on the tt table itself stayed at 296 ns (`model/rnm/run.py relock`, model, the
logic before and after this change).

**The bench compared the logic with itself.** The STATE register was checked against the output flops
it reads, so a wrong band or code passed every case. The bench now works out each fit's table on its
own in Python from the fit's curves (counts over 8192 cycles at the ladder's taps, the same integer
rule, and 200 draws of the counts moved by up to 2 to cover the model's quantisation) and checks the
band and code on the output pins after every retarget at every corner. As a development check, a copy of
the RTL in which a retarget loads the previous N's code (not kept as a fault) failed the bench at
`lock_ss_hot_n17`, code 5 for 6, after 6 cases (`python3 benches/logic.py --jobs 2` on the copy). The tt
cases could not see it, because every tt entry has code 3.

**Larger logic.** The per-band codes, the tap steps and the band fallback take snalp_ctrl from 5455 to
7586 cells and from 1067 to 1362 flip-flops in Yosys (read_slang, `synth -flatten`), with no latch. A
first fallback that tried every band in turn, nearest mid-window first, came to 8312 cells, of which
the search for the next band took about 1300. No entry of the committed fits needs a fallback, and the
reversed-band case needs only the second band, so the logic keeps the second nearest band from the
prediction instead.

## Logic bench run time

**The logic bench on Verilator.** The bench took 1463.9 cpu_s and 755.0 wall_s with `--jobs 2` in
Icarus (59 cases, the commit before these changes), and 1528 s on one process in CI. Twenty-one
calibrations of 270,000 reference cycles cost 60 to 80 s apiece in Icarus. The scenarios now run on
Verilator 5 (`--binary --timing`, C++ at -O1), where a calibration takes 3.4 s. The bench, now with 120 cases,
took 153.7 cpu_s and 108.7 wall_s (`python3 benches/logic.py --jobs 2`), and 148.3 cpu_s and 100.4
wall_s through `signoff sim signoff/snalp.toml logic --corner tt` with two jobs. Other work shared the
machine (load near 6.5 on 8 cores), and earlier runs of the same bench gave 127.6 to 146.8 cpu_s. The build costs about 97 cpu_s of that (at
-O0 it costs 30 cpu_s, but a calibration then takes 7 times as long). The reset test stays in Icarus.
Three things in the models needed changes for Verilator, each inside `ifdef VERILATOR` so that the
Icarus runs are unchanged:

- Verilator cannot disable a named block from outside it, so the oscillator's timer waits on the
  prediction or on an event that a newer prediction raises, and a replaced wait ends without a count.
- An intra-assignment delay (`fb <= #(offset) 1'b1`) holds the calling process in Verilator, so the
  divider's pulses come from a process of their own.
- Verilator 5.046 dropped the seed update of `$dist_uniform` in the divider, so every dithered edge
  had the same offset and the dithered-lock case saw fb exactly on the reference. The dither now comes
  from a xorshift generator in both simulators.

**First failure ends the bench.** A failed case now ends its scenario, and the runner stops the other
scenarios and starts no more, printing the failures and the cases run. The lock-sample-edge fault run
fails `dither_40ps_lock` after 30 to 45 cases (how far the other scenario got) in 95.0 to 108.3 cpu_s
and 74.8 to 82.4 wall_s, against 976 s in CI. A failed case waits out its time step, because Verilator
ends a run only there, so that exactly one summary is printed.

**Relock on Verilator.** `model/rnm/run.py` now runs the model bench's relocks on Verilator too, and
the bench's two relocks share one build. All 72 retargets gave the same times, bands, codes and vctrl
as Icarus on the tt table and on the tt table run at ff_hot. The model bench's relock stage
(`run_relocks`, tt with the ff_hot fit in place of the drifted table) took 169.3 cpu_s and 86.0 wall_s
in Icarus and 83.3 cpu_s and 64.7 wall_s on Verilator.

## Block benches' run time

The figures in this section are from `signoff sim signoff/snalp.toml BENCH --corner X` on a shared
machine with other runs beside it, so cpu_s moves by about 10% from run to run. "Before" is commit
8a87134 run in a copy of the worktree, "after" is this worktree.

**The ring's tuning from plateaus.** The osc bench swept vctrl at 16 mV/ns across the window, 24 ns
a band after 3 ns of start-up, and about 3 ps a time point made the cost follow the simulated time.
vctrl now holds at seven plateaus a band (0.20 to 0.50 V every 50 mV). A plateau waits half a cycle
and counts four, at a period sized from the band above divided by 1.3 (adjacent bands differ by at most
1.24 at any corner), and band 7 is sized from 4 GHz. A plateau that still holds fewer than three
cycles reruns its band at twice the length. The ring takes up a new vctrl within its next cycle
(the first whole cycle after a 50 mV step reads within 0.1% of the settled ones), and the supply ramps in
100 ps, since the ring is steady 0.3 ns after it. The window's ends are plateaus, and the 12.5 mV table
between them is a cubic spline through the plateaus. The bench also writes the plateaus themselves
(`plateaus.csv`).

| osc, transistors | fmin_ghz | fmax_ghz | overlap_min_pct | kvco_ghz_per_v | cpu_s | wall_s |
|---|---|---|---|---|---|---|
| tt, before | 2.5637 | 9.7532 | 62.795 | -9.366 | 269.8 | 322.9 |
| tt, after | 2.5643 | 9.7509 | 62.736 | -9.235 | 90.1 | 89.6 |
| ss_hot, before | 1.8827 | 6.8058 | 42.428 | -5.933 | 237.5 | 252.1 |
| ss_hot, after | 1.8837 | 6.8063 | 42.564 | -6.100 | 142.7 | 155.2 |

The rows' figures move by at most 0.05% and 0.14 points of overlap. kvco and the local-to-two-point
gain ratio were noisy in the sweep (the ratio read 1.027 at tt and 1.061 at ss_hot, and now reads 1.010
at both), because each sample was one period with the prescaler's and the /2's load pattern on it
(about 0.3% from cycle to cycle at a fixed vctrl). At ss_hot the ring is about 1.4 times slower than at tt,
so its plateaus are longer.

The first crossing run's failure at ss_cold came from the sweep's fixed rate against a slow ring.
Sized from the band above, the plateaus follow the ring's speed, and the bench now measures there:
fmin_ghz 1.664, fmax_ghz 7.441 and overlap_min_pct 63.09 (`SIGNOFF_CORNER=ss_cold python3
benches/osc.py --corner ss_cold`, transistors, cpu_s 116.4).

**The osc bench's step.** The same bench at tt with a maximum step of 2, 3 and 4 ps:

| step | fmin_ghz | fmax_ghz | overlap_min_pct | kvco_ghz_per_v | cpu_s |
|---|---|---|---|---|---|
| 2 ps | 2.5644 | 9.7610 | 62.841 | -9.397 | 170.9 |
| 3 ps | 2.5643 | 9.7536 | 62.854 | -9.370 | 110.7 |
| 4 ps | 2.5642 | 9.7322 | 62.709 | -9.331 | 95.2 |

3 ps stays within 0.08% of 2 ps on every row's figure, and 4 ps moves fmax by 0.3% for a 14% saving,
so the bench keeps 3 ps. These runs had a full cycle of settling a plateau.

**The block fit's tuning from plateaus.** The fit's sweep ran 0 V to VDD in about 26 ns a band (fast
outside 0.18 to 0.52 V, 24 mV/ns inside). It now holds eleven plateaus a band: 0 and 0.10 V, the
window every 50 mV, 0.60 V and VDD. The bands run from the fastest down in one task, each sized from
the band above as in the osc bench, and a spline through the plateaus gives the file's grid (0 to
0.15 V every 50 mV, the window every 12.5 mV, 0.55 to 0.65 V and VDD), so the fit file keeps its form.
The drift case's one band at the far supply and temperature is sized from the same band at the
corner, divided by 1.6. Against the sweep at tt (`model/fit.py --corner tt --jobs 1`), every window
point agrees within 0.14%, the points outside within 0.7% (0.55 V, where the old straight-line fit over
120 mV leaned on the bend), and 25 mV chords of the two tables differ by 1.3% rms. The comparator's
ramp now spans 15 mV either side of the tap instead of 25 mV, because the fit's seed sits within
2.5 mV at the four corners, so its run is 40% shorter at the same 1 mV resolution.

| model/fit.py, tt, transistors | tuning (s) | comparator (s) | cpu_s |
|---|---|---|---|
| before | 337 | 81 | 427.5 |
| after | 168 | 53 | 263.0 |

The tuning and comparator columns are the wall times of single runs on a loaded machine, and an
earlier run of the same tuning took 133 s.

**The model's rows after the fit's change.** The model bench at tt gave bw_min_mhz 7.232, bw_max_mhz
12.559, pm_min_deg 64.21, relock_max_ns 408 and rj_ps 2.151 before (cpu_s 769.6, wall_s 467.8), and
7.044, 12.230, 64.09, 408 and 2.170 after (cpu_s 581.2, wall_s 388.5). The bandwidth rows moved
because the sweep's local gain carried the noise described above. Measured directly with five 40-cycle
plateaus 10 mV apart at a 2 ps step, band 5's gain at tt is -10.28 GHz/V at 0.309 V (N = 24, the
lowest bandwidth) and -10.67 GHz/V at 0.356 V (N = 22). The sweep's table gave -10.70 and -11.25, and
the plateau table gives -10.38 and -10.69, so the new figures are the closer ones. At ss_hot the rows read
6.479, 11.670, 66.32, 528 and 2.121 (cpu_s 623.3, wall_s 438.3), against 6.60, 11.92, 66.3, 524 and
2.11 in the CI run of commit c2f5a23, where the sweep's 25 mV chords scatter by up to 6% from the
plateau table's. The fit at ss_hot takes 244.5 s of CPU (tuning 164 s, comparator 41 s), and its
window points agree with the committed sweep fit within 0.11%.

**Divider count.** The divider counted a straddling frame and two whole frames at every N after 2 ns
of start-up, at a 1 ps step. Every frame of one N repeats the same states at the same ring phase, so
one counted frame decides the count. The frame plan is now 2.4 frames an N, with one frame more at
N = 16 because the power-up frame can run past the start-up, and the start-up is 1 ns. The step is
the smaller of 2 ps and a fiftieth of the ring's period. At tt (period 90 ps):

| div, fast end, tt, transistors | step | ring_ghz | count_err | cpu_s | wall_s |
|---|---|---|---|---|---|
| before | 1 ps | 11.084 | 0 | 415.6 | 469.8 |
| after | 1 ps | 11.084 | 0 | 270.9 | 271.5 |
| after | 1.80 ps | 11.0838 | 0 | 223.9 | 224.8 |

Every N counted right at both steps. At ss_hot (period 131 ps) the bench gave ring_ghz 7.613 and
count_err 0 at both 2 ps (cpu_s 237.0, wall_s 245.0) and 1 ps (cpu_s 361.9, wall_s 380.1). A slow-end
count at tt with the step let up to a fiftieth of its 405 ps period (8 ps) stopped with "Timestep too
small" on band0 at 0.3 ns, as the supplies came up, so the 2 ps cap stays for both ends. At 2 ps the
slow end at tt (`python3 benches/div.py --ends slow`, ring 2.471 GHz, 182 ns) counted every N right in
cpu_s 562.0, against 30 to 60 minutes a corner before. With the fast end that is about 790 core-s a
corner, over the divider's 600, so the slow end stays a make target (`make divends`). Placing each
code change just after a predicted fb edge would drop the straddling frame and about 40% of the run,
but it rests on the period run's estimate over 180 cycles and is not built.

**/2 count and select changes.** The out bench's period runs took 2 ns of start-up plus 1 ns (fast)
or 8 ns (slow), and its counts 56 ring cycles, all at 1 ps. The start-ups are now 1 ns (0.6 ns for the
band search), the period runs need six edges (0.8 and 3.5 ns), ten /2 cycles are counted at each end,
and the select run starts 1 ns earlier at the same ring phase. The first two "after" runs below had
search plateaus of 1.0 ns (see the failure below). At tt:

| out, tt, transistors | step | ring_ghz | ring_slow_ghz | div2_err | glitch_ratio_pct | glitch_vctrl_v | cpu_s | wall_s |
|---|---|---|---|---|---|---|---|---|
| before | 1 ps | 11.091 | 2.4704 | 0 | 99.999 | 0.30961 | 435.5 | 225.2 |
| after | 1 ps | 11.089 | 2.4704 | 0 | 99.720 | 0.30961 | 275.6 | 177.7 |
| after | 2 ps | 11.081 | 2.4703 | 0 | 99.881 | 0.30951 | 173.2 | 126.6 |
| after, 1.4 ns search plateaus | 2 ps | 11.081 | 2.4703 | 0 | 99.756 | 0.30971 | 156.1 | 105.7 |

The glitch ratio moves by 0.3% between runs at one step (a 0.2 ps difference in a 71.6 ps pulse), so
2 ps is within its measurement error, and the bench now runs at 2 ps, with the count runs also held
to a fiftieth of the ring's period.

The first ss_hot run of the shorter bench failed: band 5 ran at 3.30 GHz at 0.50 V, and a search
plateau of 1.0 ns left two edges to count. The band search's plateaus are now 1.4 ns, which holds
three edges down to 2.4 GHz (the old 1.2 ns with 0.25 ns of settling held them down to 3.2 GHz), and
only the plateaus that refine vctrl near 6.0 GHz are 0.8 ns. With 1.2 ns plateaus, ss_hot gave ring_ghz 7.620, ring_slow_ghz 1.7855, div2_err 0 and
glitch_ratio_pct 99.66 at band 7 and 0.327 V, in cpu_s 127.7 (wall_s 76.8), and with 1.4 ns the
same figures (99.67 at 0.327 V) in cpu_s 184.7 (wall_s 127.9) on a busier machine. The /2 at the slow
end counted 70 s against 38 s in the first run, at the same length.

## Whole-deck run time

**The old start-up left the pump's servo unsettled.** Every whole-deck run started from a supply ramp and
waited 16 ns with the pump parked. That settles the bias, but not the pump's replica servo: in a parked
run from the ramp at tt (band 4, vctrl 0.333 V) the idle node was at 0.20 V and the trim at 0.06 V when
the sign runs enabled the pump at 19 ns, against 0.33 V and 0.33 V at the operating point, and both were
still moving at 24 ns. So the sign runs drove a pump whose trim was still slewing. That is why a
-100 ps error gave +2.40 fC and a +100 ps error -1.07 fC in the tt sign runs, which we had put down to
the source's charge on long pulses (see the entry on it above). From a settled start the same runs give
+1.46 fC and -1.42 fC (lock bench at tt, transistors). The agree bench's tt figures came from runs with
the same start and should be measured again.

**Start from a pinned operating point.** ngspice cannot reload a saved state with the OSDI devices, so
each bench now solves its start. Two first attempts failed:

- The analog blocks alone (bias, parked pump, filter, ladder, comparator with its clock high, ring)
  solve in about 3 s. Given to the whole deck as `.ic` with `uic`, they did not hold. ngspice ignores an
  `.ic` on a device's internal node, so the BSIM-CMG internal nodes start at 0 V, and the charge they
  draw in the first step kicked vctrl up 8 mV and pulled iunit from 0.42 to 0.10 V. The bias took 14 ns
  to come back, so nothing was saved.
- The whole deck without `uic`, with `.option rshunt=1e10` and one ring node held at VDD by `.ic`, found
  its operating point at tt and ff_cold, but gmin and source stepping both failed at ss_hot and ff_hot.

The start that works pins every node of the top with `.ic` and leaves `uic` off. The analog nodes take
the values solved for the analog blocks at the preset, the filter takes its preset, one ring stage starts
at VDD, and the TSPC nodes start at 0 V. A 1 ps run of the whole deck lists its node names. ngspice then
only has to solve the devices' internal nodes, which it did at all four corners (by source stepping at
tt, so the lock decks' runner passes a failed gmin stepping when a later stepping completes). The bias
holds its value from 0 s (iunit moves under 0.2 mV in 10 ns at ss_hot and ff_hot), vctrl dips 0.1 to
0.3 mV as the ring starts and is back within 4 ns, and the first feedback edge comes at 1.9 ns with the
next one a reference period later. Runs now use the first feedback edge after 1.5 ns instead of the
first after 16 ns. The parked preset came out 0.019% fast at tt, against 0.052% slow before. The
behavioural settling run gets the same start, with the ring's phase pinned at 0.

**Presets from a parked search.** The lock benches swept three or more bands across the whole window
(24 ns of the ring deck each) to find the band and vctrl for 5.0 GHz. They now scan every band at 0.30
and 0.40 V in one run (1 ns a level), predict each band's 5.0 GHz point from that chord, and ramp only
the chosen band over its prediction plus and minus 0.125 V. The ramp gives the point, the gain and the
fitted ring. A first version stepped the chosen band through nine levels instead of ramping it. After
each step the bank's floating capacitors take many cycles to settle, which left about 0.1% of noise on
each level and put the preset 0.05% fast, so the chosen band is ramped as in the oscillator bench. At
tt the three band sweeps took 75 core-s and the search with the start's operating point takes 63 core-s.

**Maximum step from the printed figures.** The whole-deck decks kept a 3 ps step because 4 ps moved the
raw phase error by 4.2 ps over eight cycles. The check is now made on the figures that the lock bench
prints, with both sign runs from the new start at tt (`benches/dev/profile_cycle.py --sign`,
transistors):

| maximum step | wrong-sign cycles | judged cycles | count error | largest phase change against 2 ps | Newton iterations a sign run |
|---|---|---|---|---|---|
| 2 ps | 0 | 18 | 0 | | 77,800 |
| 3 ps | 0 | 19 | 0 | 3.5 ps | 55,400 |
| 4 ps | 0 | 17 | 0 | 8.5 ps | 44,500 |

Every figure holds its row at 4 ps at tt. The judged count moves by one or two cycles between any two
steps, because a few cycles sit within 1 ps of the 5 ps bar. The whole-deck runs were then set to 4 ps,
but the lock bench at ff_cold (`signoff sim signoff/snalp.toml lock --corner ff_cold`) read one
wrong-sign cycle of 17: in `sign_earlier` the cycle at +5.40 ps (5.51 ps from the error before the move)
gave +0.009 fC. The same two sign runs at 3 ps give 0 of 16, with that cycle at +3.81 ps and not judged
(`profile_cycle.py --sign --corner ff_cold --attempt step3`). So 4 ps does not hold `lock_sign`, and the
whole-deck runs are back at 3 ps. The behavioural settling run keeps 5 ps with its repeat at 3 ps. Note
that this cycle and its neighbours carry under 0.1 fC, so the sign of cycles just past the 5 ps bar
rests on the pump's static offset at ff_cold.

**The settling run waits for the checkpoint.** A fault run of the lock bench (the swapped pump) paid for
the tuning, a first pass and part of a settling run before its sign runs reached their checkpoint. The
settling run now starts only once both sign runs have passed the checkpoint two moved cycles in, so a
wrong sign costs only the search, a first pass and two runs to the checkpoint.

**A sign run without its count.** `lock_count` took the larger count of the sign runs that had one and
fell back to 0, so a run cut at its checkpoint counted as no miscount. The bench now fails when a sign run
lacks its count and no wrong sign ended it (`sign_totals`, with a unit test on a cut run).

**Measured saving.** The lock bench before these changes (commit 8a87134, `python3 benches/lock.py
--corner tt --jobs 2`) and after (`signoff sim signoff/snalp.toml lock`, three runs at once), with the
ss_hot figures of the CI run of c2f5a23 (same netlists and bench) for comparison. All figures are from
transistors, the settling run's from the fitted ring and dividers. The runs after the change used the
4 ps step. At the 3 ps step now kept, a sign run takes about 25% more iterations (55,400 against
44,500 at tt), which adds about 100 core-s to the lock bench and 50 to lock_tt at tt (estimated, not
rerun).

| run | cpu_s | wall_s | wrong-sign (judged) | count | start, hold, drift (ps) | preset frequency |
|---|---|---|---|---|---|---|
| lock tt, before | 1568 | 1183 | 0 (19) | 0 | 110.30, 0.11, 0.36 | -0.052% |
| lock tt, after | 890 | 566 | 0 (17) | 0 | 110.32, 0.11, 0.36 | +0.019% |
| lock ss_hot, CI run of c2f5a23 | | 2224 | 0 (17) | 0 | 110.2, 0.68, 1.82 | |
| lock ss_hot, after | 902 | 574 | 0 (19) | 0 | 110.29, 0.72, 1.90 | +0.049% |
| lock ff_cold, after at 4 ps | 1162 | 798 | 1 (17) | | ended at the wrong sign | +0.007% |
| lock_tt tt, before (`--jobs 1`) | 1088 | 1085 | | 0 | 110.30, 0.11, 0.36 | -0.052% |
| lock_tt tt, after | 693 | 491 | | 0 | 110.32, 0.11, 0.36 | +0.019% |

lock_tt prints 0.631 mW for the power both before and after. At tt a sign run
now takes 44,500 Newton iterations against 75,600, the first pass 10,400 against 31,200, and the
preset 63 core-s against 75. The settling run with the fitted ring (about 120,000 iterations) is now the
largest part of the bench.

The swapped-pump fault (`tests/faults/swapped-pump.patch` on a copy, `--corner tt --jobs 1`) ends at
the first sign run's checkpoint with 3 wrong-sign cycles of 3 in both versions. It took 454 core-s
(452 s) before and 234 core-s (250 s) after.

The agree bench now measures only the preset band's tuning, the preset code's pump, the detector and
the divider (63 s of ngspice at tt, where the full fit takes about 9 minutes of one core a corner), and
takes the rest of the fit file from the committed fit, which its runs never read. Its N step goes to
N + 1 where that lock point lies in the window, which drives the sink, and its phase step then moves the
reference 100 ps later, which drives the source. Where the step has to go to N - 1 the phase step moves
the other way.

**The agree bench from the new start.** A run at tt (`python3 benches/agree.py --corner tt --jobs 2`,
transistors against the model) took 1988 core-s and 1067 s: 63 core-s of parked search, 63 s of block
fit, a 51 s first pass and two 40-cycle runs of 166,000 and 171,000 Newton iterations (892 and 923 s).
The N step went to 21 and drove the sink, and the phase step moved the reference 100 ps later and drove
the source. It printed 12.5% for the phase step and 2.2% for the N step, because the model still started
from vctrl at the first reference edge, which the ring's start leaves 0.2 mV under the filter's
preset for a few nanoseconds. The model now starts from C1 and C2's shared voltage at that edge. Rerun
on the same transistor waveforms (the model side only), that gives 6.7% and 2.7%, with the model's
feedback 0.006% off the transistors' before the step, where the runs of the old start gave 11.6% and
3.3% at tt.

## Pump under mismatch and on long pulses

**Pump bench.** `benches/pump.py` drives the pump with its filter through real edges (1 kohm and two of
the pump's own inverters a pin), one side at a time, with seven single pulses from 50 ps to 4 ns and
trains of four pulses at 25%, 50%, 75% and 95% of the reference period. Each pulse's charge into vctrl
is compared with the nominal pump's DC current (operating points at code 3 from 0.15 to 0.55 V)
integrated over the pulse at the vctrl that the filter gives it, which is what the model charges. The
sink starts at 0.45 V and the source at 0.25 V, because the filter resistor alone moves vctrl by about
0.1 V during a pulse at code 3. A first cut compared against the DC current at the start voltage and
read -4.9% on the sink's 95% train, which was its own drift below the sink's headroom and not the pump.

| run (transistors, code 3) | sink, worst (%) | source, worst single (%) | source, worst train (%) | cpu_s | wall_s |
|---|---|---|---|---|---|
| tt, commit 8a87134's pump | 1.95 | +56.3 | +61.1 | 72 | 43 |
| ff_hot, commit 8a87134's pump | 2.16 | +58.3 | +63.8 | 91 | 50 |
| ss_hot, commit 8a87134's pump (`signoff sim ... pump`) | 2.27 | | 47.7 (worst of both) | 89 | 55 |

The source's error grows with the width (+0.1% at 100 ps, +15% at 500 ps, +56% at 4 ns at tt) and
is largest on the first pulses of a train, which is the servo raising the trim while `dn` takes the
source away from the idle node (design review DR25 and DR34).

**Pump current over the seeds.** The model bench now measures the pump's DC sink and source currents
at every code and at 0.20, 0.35 and 0.50 V over the spe bench's ten seeds at 15 mV, by operating
points on one pump with its bias (`benches/pump_dc.sp`). The parked point is swept first, and each side
is then steered with the parked trim held and the idle node tied to vctrl. The loop rows are then
evaluated at each seed's current with the logic's band and code and the table's gain. An operating
point from scratch spent 0.5 s in gmin stepping, so the parked pump and the sink are swept (one solve
from scratch and continuation for the rest), which cut a seed from 104 to about 15 core-s at tt. At
some seeds dynamic and true gmin stepping fail and source stepping completes the point, and the bench
accepts only that case.

| run (model bench, tt, commit 8a87134's pump) | figure |
|---|---|
| pump current over the seeds | -33.2% to +68.3% of nominal |
| `bw_min_seeds_mhz` | 5.38 (seed 7, N = 24) |
| `bw_max_seeds_mhz` | 22.90 (seed 2, N = 22) |
| `pm_min_seeds_deg` | 62.0 |
| cpu_s, wall_s of the whole model bench | 1030, 610 (seeds 152 s wall) |

Three seeds run 30% to 68% high at every code and four run 15% to 33% low, so the spread is in the
unit current that every code shares rather than in single units.

**Unit current from copies of the sink unit.** The unit current was set by a PMOS pass device holding
VDD/2 across the filter-kind resistor, and a copy of that pass device fed the pump's diode. Both sit
in weak inversion at 3.5 uA, so their 21 mV of threshold difference alone moved I0 by tens of %. The
bias amplifier now drives iunit itself, through the pass device into the pump's diode, until four
copies of the pump's sink unit (cascode gate divided from iunit as in the pump) draw VDD/2 across
25 kohm. I0 is then held to those copies, and the pass device's own current no longer matters. We
chose topology over measuring the pump's current in calibration, because the calibration logic is
not part of the pump and the copies cost no run time outside the bias block. The amplifier's pair and
loads are two instances each. What is left is the threshold spread of the units' three-device stacks
against the copies', in moderate inversion. The change adds 22 transistors to the whole deck (about
550 core-s of CI). One copy and a single-device amplifier (6 transistors) gave -27.4% to +30.1%.

| run (operating points, tt, ten seeds at 15 mV, every code, 0.20 to 0.50 V) | pump current against nominal |
|---|---|
| commit 8a87134's bias | -33.2% to +68.3% |
| one copy of the sink unit, single-device amplifier | -27.4% to +30.1% |
| four copies, amplifier devices in pairs | -22.1% to +18.8% |

The nominal current rises by 3% (13.57 to 13.97 uA at code 3 and 0.35 V, tt), because the copies'
drains sit at VDD/2 where the old diode sat at its own gate. This moves the pump tables of the
committed fits in model/params, which were not regenerated.

**Unit current start-up.** With the new bias the spe bench's seed 4 at tt ran with no pump current.
The supply ramp couples the amplifier's output to VDD, and at that seed the beta-multiplier core runs
at 0.35 uA a branch, so the pair took about 100 ns to pull the output down while iunit decayed to
0 V. A skewed inverter on iunit now turns on a pull-down on the amplifier's output while iunit is under
about 0.25 V, and iunit settles within 20 ns at that seed (3 transistors).

**Replica servo and idle buffer.** The source's extra charge on long pulses came from the shared trim
moving while a pulse was on, first because `dn` left the idle node with the sink alone and the servo
saw it collapse, and second because the servo followed vctrl through the filter resistor's step of
about 0.1 V during the pulse. The servo now compares a replica (one sink unit and one source unit,
always on) with vctrl, and a unity-gain follower of vctrl holds the idle node, with complementary
halves whose tails carry about 16 I0. With the idle node held and the replica at 0.125 pF (Cidle's
share at code 3) the source still read +31% on a 4 ns pulse and -21% to +23% on trains, because the
replica's node had to follow the resistor's step and the units driving vctrl took (code + 1) times
that charge through the trim. The servo now sees vctrl through a 100 ns low-pass (1 Mohm, 0.1 pF) and
the replica's capacitor is 30 fF. The change adds 26 transistors to the whole deck (about 650 core-s
of CI).

| run (pump bench, code 3, transistors) | sink worst (%) | source worst (%) | cpu_s | wall_s |
|---|---|---|---|---|
| tt, replica at 0.125 pF, servo on vctrl | 2.4 | 31.2 | 126 | 79 |
| tt, replica at 30 fF, servo through the low-pass, before the start-up on iunit | 1.8 | 2.1 | 77 | 42 |
| ff_hot, the same | 1.2 | 2.2 | 67 | 36 |
| ss_hot, the same | 2.1 | 3.3 | 80 | 43 |
| tt, commit bde5084 | 1.8 | 2.1 | 106 | 57 |
| ff_hot, commit bde5084 | 1.2 | 2.2 | 78 | 42 |

The low-pass needs the servo's view of vctrl to start at the control voltage, so the
detector-and-pump deck sets it in its initial conditions, and the spe bench runs each control voltage
as a run of its own instead of stepping vctrl by 0.15 V within one run (with the step, Cavg drew
about 150 nA through 1 Mohm for the next 20 ns, read as -70 to -100 ps).

**Static phase error with the new pump.** The spe bench at tt (code 3, its own code for N = 20 at tt,
each control voltage a run of nine cycles, ten seeds) gives 12.1 ps, against 46.7 ps before. The idle
node sits within 57 mV of vctrl (the follower's offset, single devices), and the worst seeds are
those whose idle error is largest. The run took 712 cpu_s and 376 wall_s. At ff_hot (code 3, band 1)
the same bench gives 18.2 ps against 57.2 ps before, with the idle node within 61 mV, in 777 cpu_s
and 443 wall_s. ss_hot and ff_cold were not run.

**Pump fit at VDD.** With the new pump the fit's DC sweep (`fit_pump.sp`) read -12.6 nA from the
source's copy at vctrl = VDD (tt, code 0), over the fit file's 10 nA allowance for leakage. The idle
follower runs out of range above about 0.55 V, and the off sink switch then leaks from vctrl into the
idle node with 0.14 V across it. Halving the follower's input pairs changed nothing. The fit's steered
copies now have their idle nodes held at vctrl, as the first fit deck did, and read 1.5 nA there. The
leak is real at a rail but lies outside the control window.

**Seeds' operating points.** At tt, seed 7, code 5, the source sweep's first point failed in gmin
stepping, source stepping and ngspice's transient operating point alike, and the model bench stopped.
A seed whose deck fails is now run again with each side's pin swept from parked to steered at every
control voltage, so each point starts from its neighbour. That form converged for seed 7 but took
218 cpu_s against about 35, so it only serves as the fallback.

**Model rows with the new pump.** The model bench at tt on commit bde5084 (transistor block fits, the
seeds by operating points):

| figure | commit 8a87134 | commit bde5084 |
|---|---|---|
| pump current over the seeds | -33.2% to +68.3% | -38.6% to +21.7% |
| `bw_min_seeds_mhz` | 5.38 (seed 7, N = 24) | 5.81 (seed 8, N = 24) |
| `bw_max_seeds_mhz` | 22.90 (seed 2, N = 22) | 14.55 (seed 3, N = 22) |
| `pm_min_seeds_deg` | 62.0 | 62.7 |
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | 7.23, 12.56, 64.2 | 7.44, 12.97, 64.3 |
| `relock_max_ns` | 408 | 400 |
| cpu_s, wall_s | 1030, 610 | 1140, 668 |

The low end is now set by the source alone. At seed 8 the source runs 34% under the sink (9.2 against
11.9 uA at code 3), because the servo matches the source to the sink only on its replica, and that
seed's replica and units differ. `bw_min_seeds_mhz` still misses 6 MHz by 0.19 MHz. A replica of
several units a side, or source units with more devices in the trim stack, would narrow it at the
cost of run time in the whole deck.

**The beta-multiplier fault on the new bias.** The old patch copied the core into the pump's diode in
place of the pass device's copy, which no longer exists. The fault is now the same slip on the new
bias: the copies of the sink unit draw a current mirrored from the core (eight fins on its PMOS
diode) instead of VDD/2 across 25 kohm. At ff_hot it runs code 3 at 14.6 uA against 11.9 uA, and
`bw_max_mhz` reads 15.47 MHz (N = 23), over the 15 MHz row (model bench on a patched copy of commit
bcf0c38, 1330 cpu_s, 779 wall_s). The margin stays thin, as with the old fault, and the clean ff_hot
model bench was not run on the new pump.

## The replica pump in the loop

The replica pump, the new bias and the plateau tuning sweep all move the block fits, so the committed
fits were measured again (`make -j2 fit`, 261 to 283 s a corner) and the logic bench rerun on them:
120 cases, no failure, 143 cpu_s on Verilator. Before the sign-off run we ran the benches whose rows the
pump could move, one corner each where CI had not yet seen it (development runs, transistors unless
marked):

| run | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| spe, worst of ten seeds (ps) | 12.1 | 21.4 (code 5) | 15.7 (code 2) | 18.2 |
| pump bench, sink and source worst (%) | 1.8, 2.1 | 2.1, 3.3 | 2.9, 4.6 | 1.2, 2.2 |
| model: bw_min, bw_max (MHz), pm (deg) | 7.24, 12.63, 64.2 | 6.70, 12.00, 66.2 | 8.06, 13.47, 59.4 | 7.08, 12.05, 63.7 |
| model at the seeds' currents: bw_min, bw_max (MHz), pm (deg) | 5.66, 14.15, 62.5 | 5.27, 13.23, 65.9 | 6.27, 15.53, 56.3 | 5.43, 13.57, 61.5 |
| model: spread of the seeds' pump current (%) | 38.6 | 34.7 | 41.7 | 38.3 |
| spur, worst of ten seeds (dBc) | -70.0 | | | |
| lock: wrong-sign cycles (judged), hold, drift (ps) | | | 0 (17), 1.53, 0.73 | |

The model rows are from the model bench, the seeds' currents from transistor operating points. The
lock run at ff_cold is the first on the replica pump with the pinned start, whose operating point now
holds the replica's node and the servo's low-pass at vctrl as well. The ff_cold source error of 4.6% is
on a train at 25% of the period, the first pulses of which come before the low-pass has caught the
filter resistor's step.

The seed rows stay open. The low seed at every corner is seed 8, whose source runs about a third under
its sink, and matching the source on a replica of one unit cannot see that. A replica of several units
a side, or the pump's current measured in calibration, are the two ways left.

**The replica pump failed lock_sign at ff_hot, and was taken back out.** The whole sign-off run of
commit 9fea1b9 (clean clone, 8 cores, 3021 s with the three faults) met every row it had met before but
one: at ff_hot the earlier-reference sign run's last cycle sat at +5.90 ps against -0.51 ps before the
move, and carried +0.018 fC, so `lock_sign` read 1 wrong cycle of 19 (transistors). The sign runs take
the error before the move from the first pass, with the pump parked, so they judge from the preset's
phase rather than from the loop's own static error. Over the last cycles of both sign runs at ff_hot
the charge crosses zero near +5 to +7 ps, which is the replica pump's nominal static error there (the
charge per cycle is 0.0125 fC/ps, so an offset of about 0.08 fC). The 100 ns low-pass is not the
cause: with 10 Mohm and 10 fF in place of 1 Mohm and 0.1 pF the same run gave +0.021 fC at +5.62 ps
(development run, transistors). Since a row once met may not be missed, the first pump, its bias, its
fit deck and its spe and spur benches are back as they were, the committed fits are those of commit
e961f0b, and the replica pump's netlists and benches stay in the history (commits 0f309ed to bde5084).
Two things must be mended before it comes back: its static error at the fast corners (the follower's
systematic offset is the first suspect), and the sign runs' reference, which should be the loop's
settled error with the pump on rather than the preset's phase.

The rest of that run, for the record (CI run of 9fea1b9, replica pump, transistors unless marked):
agree 2.8, 5.7, 6.3 and 6.6% on the phase step and 2.1, 1.8, 5.2 and 2.7% on the N step (tt, ss_hot,
ff_cold, ff_hot; model against transistors), 1499 to 1575 cpu_s a corner; spe 12.1, 21.4, 15.7 and
18.2 ps at 470 to 551 cpu_s; spur -70.0, -69.5, -49.1 and -58.1 dBc at 328 to 406 cpu_s; lock 0 wrong
cycles at tt, ss_hot and ff_cold at 696 to 941 cpu_s; the swapped-pump fault could catch nothing there,
since the row failed without it.

**The pinned start fails under the swapped-pump fault at ff_cold.** In the CI of commit 6f0b9fe the
swapped-pump fault was caught at tt, ss_hot and ff_hot, but at ff_cold the analog blocks' operating
point that the lock bench solves for its start came back with every node at nan (ngspice exit 1), so
the bench exited non-zero and `lock_sign` had no value there. The parked pump is the same circuit in DC
with and without the fault, so the failure is the solver's path through a reordered matrix, not the
fault's physics. The fault stays listed as uncaught. The start needs a fallback where the operating point
fails (the supply ramp of the old start, or a second solve from other initial values), which was not
built in this run.

**Sign runs judged from the preset's phase.** With the first pump at ff_hot the settling run settles at
+5.4 ps, and in the earlier-reference sign run the cycle at +8.45 ps carried only -0.015 fC (CI of
6f0b9fe, transistors), so `lock_sign` holds there with little to spare. The sign runs start from the
preset's phase with the pump enabled a cycle before the move, so a pump's static error eats into the
5 ps bar at the fast corners whichever pump is in. This is what failed the replica pump.

## The replica pump back in the loop

**Sign runs judged about the settled error.** The `lock_sign` row counts a cycle as wrong when its
charge has the wrong sign for the phase error less the settled error. The sign runs now take that
settled error from the settling run, which has the same transistor detector, pump and filter, and
judge each cycle about it once both runs have ended. Their checkpoint has no settled error yet, so it
still judges about the error before the move, but only cycles at least 30 ps from it (the 5 ps margin
plus the 25 ps that `static_phase_error` allows). A cycle wrong there is wrong about any settled error
that the loop may hold, and a swapped pump still ends the runs there. When it does, the other run is judged by the
same rule, since there is then no settled error. With the replica pump back, the
lock bench at ff_hot settled at +7.02 ps and read 0 wrong-sign cycles of 18 judged. The cycle that had
failed the sign-off run (+5.88 ps, +0.018 fC) now lies 1.1 ps from the settled error and is not judged
(development run of commit 04977e0 under `signoff sim`, transistors, 650 cpu_s, 377 wall_s).

**The start's operating point under the swapped-pump fault.** Retrying that point with a transient
operating point of 30 ns, with gmin at 1e-10, with KLU or Sparse, and from a nodeset that a 20 ns
supply ramp gave, all failed the same way at ff_cold. The runs themselves carry `rshunt=1e10` in
`lock.sp`, and the start's operating point did not. With the same shunts the point converged in
dynamic gmin stepping at every corner, with and without the fault, and the trim voltage moved by
0.3 mV at ff_cold against the point without shunts. The swapped-pump fault at ff_cold then read 3
wrong-sign cycles of 3 judged at the checkpoint, in 215 cpu_s (development run on a patched copy of
commit 04977e0, transistors).

**The sign-off run with the replica pump back.** The CI of commit 8055f10 (clean clone, 8 cores, empty
HOME) met every row that it had met before, with spe, spur and the pump bench in it, and took 3702 s
(spec 2776 s, faults 903 s, 25,674 core-s). Against the CI of commit 9fea1b9 every figure of the
osc, div, out, model, spe, spur and pump benches but their run times came out the same, since their
netlists are the same.
The lock benches settled 1.7, 1.1, 0.6 and 7.0 ps behind the reference and read 0 wrong-sign cycles of
17, 20, 16 and 18 judged. The swapped-pump fault read 3 wrong of 3 at the checkpoint at every corner,
ff_cold included. The only misses are the two seed rows, and the flow's rows not yet built.

**Debug mode on the replica pump.** With `amp_en` low the servo and the idle follower are off and the
pump runs on its fixed cascode bias, so nothing holds the idle node. Each point was held for 103
reference cycles (development runs at tt, ten seeds at 15 mV, code 3, transistors):

| run | figure | idle node against vctrl, worst | cpu_s | wall_s |
|---|---|---|---|---|
| `make spe-debug CORNER=tt` | 63.6 ps (seed 5, 0.20 V) | 311.5 mV | 3155 | 1587 |
| `make spur-debug CORNER=tt` | -56.2 dBc | 179.5 mV | 3541 | 1784 |

The idle node drifts up to 0.31 V from vctrl, because the source and sink of a seed no longer match and
nothing servoes them, and the static phase error follows it (the error has the idle error's sign at
every point). The specification reports these figures and does not bind them.

### Pump current over the seeds, third attempt

We tried a replica of two units a side. Each device of `cp_sink_replica` and `cp_source_replica` was
made a parallel pair of the unit's device on the same nodes, so the replica averages two draws a device
and adds no node. The servo and Crep were unchanged. This adds 11 transistors (about 275 core-s of CI),
and the nominal current stays where it was (13.97 uA sink and 13.98 uA source at code 3, 0.35 V, tt).
The netlist stays on branch `seeds` (commit 3940c1b) and is not in the product, for the reasons below.

**Where the spread came from.** We reran seeds 8, 3, 5 and 10 at tt with the mismatch of one group of
devices at a time removed, through a scratch driver over `benches/pump_seeds.py` and a scratch copy of
the netlists where that group's `delvtrand` is multiplied by 0. The draw is still taken, so every other device keeps its own offset (checked on the steering
switches, which changed nothing). These runs let singular-matrix warnings through and still checked
every row. The source's lowest figure at seed 8 was -38.6%:

| mismatch removed from | seed 8 sink (%) | seed 8 source (%) | source over the four seeds (%) |
|---|---|---|---|
| nothing | -13.7 to +6.9 | -38.6 to -28.7 | -38.6 to +21.7 |
| replica sink unit | -13.7 to +6.9 | -30.2 to -20.0 | -30.2 to +16.0 |
| replica source unit | -13.7 to +6.9 | -33.7 to -24.1 | -33.7 to +17.3 |
| the eight output source units (seed 3 did not converge) | -13.7 to +6.9 | -29.1 to -27.5 | -29.1 to +18.4 |
| the eight output sink units | -10.8 to -9.0 | -38.6 to -28.7 | -38.6 to +21.7 |
| every source unit's trim stack (seed 3 did not converge) | -13.7 to +6.9 | -35.4 to -29.9 | -35.4 to +19.1 |
| every source unit's fixed stack | -13.7 to +6.9 | -38.8 to -30.6 | -38.8 to +21.3 |
| every sink unit's devices | -10.8 to -9.0 | -28.8 to -18.5 | -28.8 to +16.1 |
| the bias block's four copies | -7.6 to +13.4 | -34.0 to -23.7 | -34.0 to +22.2 |
| servo pairs and mirrors, or trim reference | unchanged | unchanged | unchanged |

Each run took 87 to 302 cpu_s. At seed 8 the source is low by about the same amount at every code,
so the error is common to all units and not in single units. The two replica units give about 8 and
5 points of it, the copies in the bias block about 5 points on both sides, and the output source units
only spread it by a few points. The servo, the trim reference and the centre are inside the servo's
loop, so their offsets cancel. The sink's worst figure (+19.0% at seed 3) is code 0, a single output
unit against the copies.

**Attempts.** Every added device takes its own draw, so the seeds' offsets past the replica are new
draws, and the figures of one seed are not comparable across netlists. Ten seeds give the spread.

| run (tt, seeds 1 to 10 at 15 mV, every code, 0.20 to 0.50 V) | sink (%) | source (%) | cpu_s | wall_s |
|---|---|---|---|---|
| replica of one unit a side (commit 36c0b2d) | -13.7 to +19.0 | -38.6 to +21.7 | 272 | 142 |
| replica of two units a side | -14.2 to +22.6 | -24.2 to +24.7 | 300 | 159 |
| replica of four units a side (33 transistors) | seed 3 failed | | | |
| two units a side, every unit stack, copy and reference at l=40n | -11.2 to +21.9 (seed 9 failed) | -20.1 to +20.4 | 494 | 335 |

The replica of four units a side failed to converge at seed 3 in both forms of the operating points
(ngspice exit 1 in the swept form), and seed 8 went to the swept form as well, so we stopped it there.
Longer stack devices raise the overdrive at the same current (gm/I at 3.5 uA falls from 9.9 to 8.6/V
for the three-device sink stack), but seed 9 then failed in both forms and the nominal sink at 0.20 V
fell by 3% on headroom. Neither was kept.

**Checks at tt and ff_cold with two units a side.**

| run | figure | cpu_s | wall_s |
|---|---|---|---|
| pump bench, tt (`benches/pump.py`) | sink 1.78%, source 2.46% | 53 | 28 |
| spe bench, tt, ten seeds (`benches/spe.py --jobs 2`) | 17.9 ps (seed 8 at 0.50 V, idle -53 mV) | 515 | 277 |
| seeds, ff_cold, nine seeds (seed 7 failed) | sink -15.0 to +23.4%, source -27.4 to +28.1% | 744 | 515 |
| seeds, ff_cold, commit 36c0b2d's pump (ten seeds) | sink -14.0 to +20.6%, source -41.7 to +23.6% | 492 | 491 |

The spe figure rose from 12.1 ps, and the worst seed is again the one whose idle node sits furthest from
vctrl. The added draws move the offsets of every device drawn after them, so the spe bench's seeds are
new draws as well.

**Seed 7 at ff_cold does not converge.** With two units a side, seed 7 at ff_cold failed in both forms
of the operating points (dynamic gmin, true gmin, source stepping and the transient operating point all
fail, first on the source at code 0 and 0.35 V), so the model bench would stop there. Raising `itl1` and
`itl2` to 500 did not help (the first form then failed at its first operating point, 276 cpu_s for that
seed alone).

The spread still misses the 15% target on both sides, spe at tt rose by 5.8 ps, and the model bench
would stop at ff_cold, so the pump keeps its replica of one unit a side and the two seed rows stay open
after three recorded attempts (the bias's single copy, its four copies, and this replica). Code 0 rests on one unit a side. With gm/I of
9.9/V and 15 mV over three devices in series, one sink unit alone varies by about 9% (one sigma), so a
ten-seed worst case near 15% needs units of more devices or at a higher overdrive, not only a better
replica. The copies in the bias block are the next common term. Doubling them as parallel pairs would
cost 16 transistors and a 12.5 kohm resistor. The model bench and the loop rows were not rerun on this
netlist.

## The pump at the window's ends

**Bench.** The pump bench now also drives each corner's highest code from the ends of the window
outward: the sink from 0.20 V and the source from 0.50 V. The code is the highest that the logic's
reference table (the logic bench's own computation on the committed fit) stores for any N, and the
bench prints it with its N and band: code 3 at tt and ff_cold, 4 at ff_hot (N = 23) and 7 at ss_hot
(N = 21, where count noise can store 6 or 7). The DC table now runs from 0.05 to 0.65 V, one deck a
code. Every pulse is judged against the DC current integrated along its own measured vctrl. Code 3
across the middle was already judged that way, so both cases share one rule. At code 7 a run of
every pulse would drift vctrl by about 0.11 V, so the end cases step the filter's ground end back
after each single pulse and each train by the charge that the DC table predicts for it, and each
train is followed by a period's gap for that. The middle cases run as before, and their figures
came out as in the CI of 8055f10.

On the pump of commit 356c682 at ff_hot, the DC table's swept form at code 4 ends with singular-matrix warnings that dynamic gmin
stepping then resolves, and every row is there. The bench accepts only that case, as the block fit
does.

**Results.** Development runs of `benches/pump.py --jobs 2`, transistors. The first column is the
pump of commit 356c682 in the first two figure columns and the pump with the follower's wider output
mirror described below in the last two:

| corner | case | sink worst (%), 356c682 | source worst (%), 356c682 | sink worst (%), wider mirror | source worst (%), wider mirror |
|---|---|---|---|---|---|
| tt | code 3, middle | +1.77 (single, 50 ps) | -2.06 (train, 95%) | +1.85 (single, 50 ps) | -2.21 (single, 50 ps) |
| tt | code 3, ends | -4.20 (single, 50 ps) | -7.59 (train, 95%) | -2.92 (single, 50 ps) | -7.58 (train, 95%) |
| ss_hot | code 3, middle | +2.14 (single, 50 ps) | -3.29 (train, 95%) | +2.24 (single, 50 ps) | -3.30 (train, 95%) |
| ss_hot | code 7, ends | -3.32 (single, 50 ps) | -9.63 (single, 50 ps) | -1.93 (single, 50 ps) | -9.87 (single, 50 ps) |
| ff_cold | code 3, middle | -2.90 (train, 25%) | +4.62 (train, 25%) | -3.02 (train, 25%) | +4.78 (train, 25%) |
| ff_cold | code 3, ends | +5.69 (train, 25%) | -4.58 (train, 75%) | +6.01 (train, 25%) | -4.57 (train, 75%) |
| ff_hot | code 3, middle | -1.22 (single, 4 ns) | -2.16 (train, 95%) | -1.19 (single, 4 ns) | -2.24 (train, 25%) |
| ff_hot | code 4, ends | -6.75 (single, 50 ps) | -9.02 (train, 95%) | -4.06 (single, 50 ps) | -9.03 (train, 95%) |

The bench took 98 to 142 cpu_s and 50 to 95 wall_s a corner, against about 55 cpu_s before (the most
at ff_hot on the pump of commit 356c682, whose DC table fell back to its swept form). The middle cases give the figures of the
CI of 8055f10. At the window's ends the source misses 5% at tt, ss_hot and ff_hot, and the sink at
ff_cold (and at ff_hot before the mirror was widened).

**Cause at the sink's end.** Below 0.20 V the idle follower is near the bottom of its range and the
idle node sits above vctrl (at tt, code 3: 14 mV at 0.20 V, 44 mV at 0.10 V, 71 mV at 0.05 V, parked
operating points). Every switch then shares the charge of the sink's summing node, which is why the
50 ps pulses are the worst. With the idle node forced to vctrl by an ideal follower (a development
probe only), the sink's end case reads -1.3% at tt, -0.8% at ss_hot, -1.3% at ff_hot and +4.9% at
ff_cold. The PMOS half's output mirror (Nbpl, Nbpo) sat in triode with idle near 0.1 V, so it was
widened from 4 to 12 fins, which adds no transistor. The idle error at tt fell to 7 mV at 0.20 V and
26 mV at 0.10 V. The sink at ff_cold still grows through the 25% train (+2.7% to +6.0%) with an
ideal follower as well, so that part is not the follower, and it was not found.

| run (`make spe`, ten seeds, transistors) | 356c682 (CI of 8055f10) | wider mirror | cpu_s | wall_s |
|---|---|---|---|---|
| ss_hot (code 5) | 21.4 ps | 21.9 ps (seed 5 at 0.50 V) | 509 | 292 |
| ff_cold (code 2) | 15.7 ps | 14.5 ps (seed 1 at 0.50 V) | 557 | 328 |

**Cause at the source's end.** The DC table is taken with the servo settled at each vctrl. During a
pulse the servo sees vctrl through its 100 ns low-pass, so the trim stays where the start voltage put
it. Above 0.50 V the source's stack and cascode run out of headroom, which the servo hides in DC by
trimming harder. At tt, code 3, with the trim held at its value for 0.50 V, the source gives 12.77 uA
at 0.55 V and 10.21 uA at 0.60 V, against 13.46 and 11.64 uA in the DC table (-5.1% and -12.3%). That
matches the -5 to -8% of the long pulses, and the ideal follower does not change it (-7.2% at tt,
-8.3% at ss_hot). The mend needs a source whose current at a fixed trim holds up to about 0.60 V at
0.665 V, or a model and a table that take the trim from the mean vctrl. Neither is done.

**Real-number model.** The model's pump took each side's current at the start of a pulse and then
every 250 ps while one side alone was on, which at ss_hot code 7 put a pulse's charge up to 1.8% over
the current integrated along vctrl. Each step now ends when vctrl has moved about 5 mV (10 to 250 ps),
and the current for the step is taken at the vctrl predicted for its middle. This comes within 0.3% on
pulses of 50 ps to 4 ns from either end, with about as many events as before. The logic bench at tt
(`signoff sim signoff/snalp.toml logic --corner tt`) then passed 120 cases with no failure in 108
cpu_s and 76 wall_s.

**Pump fit at ff_cold_rc_high.** `model/fit.py` at that crossing, with the crossing's header as
`benches/crossings.py` writes it, finished every block on the netlists of commit 356c682 (before the
wider mirror) (pump codes 0
to 7 in 5 to 6 s each, code 5 at 18.3 uA at 0.346 V), in 182 cpu_s and 181 wall_s with one ngspice run
at a time. The failure at 0.24 V was on the first pump, and the fit deck needed no change.

## Weaker pump side and supply pushing

**The seed rows took the mean of the pump's sides.** The model bench evaluated the loop at the mean of
sink and source, both at each mismatch seed and at the nominal pump. In lock the weaker side carries the
longer pulse and sets the small-signal gain, so a seed with one weak side read too wide a low bandwidth
and too narrow a high one. Each N is now evaluated at both sides' currents. The lowest bandwidth and the
margin take the weaker side and the highest bandwidth takes the stronger, and the printed lines name
the side. On the same seed simulations the rows move as below (model at transistor currents,
development runs of `python3 model/bench.py --jobs 1` on commit fc0959a, whose mean reproduces the CI
of 8055f10).

| row | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| lowest bandwidth at the seeds, mean then sides (MHz) | 5.66, 5.05 | 5.27, 4.74 | 6.27, 5.33 | 5.43, 4.74 |
| highest bandwidth at the seeds, mean then sides (MHz) | 14.14, 15.13 | 13.24, 13.92 | 15.53, 16.76 | 13.57, 14.58 |
| lowest margin at the seeds, mean then sides (deg) | 62.5, 61.2 | 65.9, 65.4 | 56.3, 53.5 | 61.5, 59.7 |
| largest side ratio at the lock points | 1.29 | 1.30 | 1.44 | 1.38 |

The worst low bandwidth at every corner comes from seed 8, whose source runs 33% under nominal at
code 3 at tt while its sink is 15% under. The side ratios exceed the 1.22 that the crossover window and a
code step leave (design review, DR45), and the seeds' highest bandwidth now misses at tt as well. The servo
holds the nominal pump's sides within 2%, so the nominal rows move by 0.06 MHz and 0.03 deg at most.

| nominal row, mean then sides | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| lowest bandwidth (MHz) | 7.25, 7.24 | 6.69, 6.63 | 8.06, 8.06 | 7.08, 7.04 |
| highest bandwidth (MHz) | 12.62, 12.63 | 12.00, 12.03 | 13.48, 13.47 | 12.05, 12.10 |
| lowest margin (deg) | 64.2, 64.2 | 66.2, 66.2 | 59.4, 59.4 | 63.7, 63.7 |

**The ring follows the supply.** With vctrl held to ground at the 5.0 GHz lock point, the ring speeds up
by 15 to 22 MHz per mV of supply, 1.7 to 2.7 times its tuning gain. The cause is that vctrl is referred to
ground while the tuning header sees VDD - vctrl, and the fixed part's current is (VDD - Vsg)/R. In the
locked loop at N = 20 a 10 mV supply step gives a peak feedback error of 540 to 640 ps, and about
0.5 mV alone uses up the 30 ps held in lock. The product therefore needs a clean or regulated supply for
the ring. Referring the filter and the header to VDD, or taking the fixed current from a
supply-independent source, would remove most of it. Neither is done yet.

| figure | tt | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|
| pushing, osc bench (MHz/mV) | 19.36 (band 4) | | | 15.15 (band 1) | transistors |
| pushing, model bench (MHz/mV) | 19.40 (band 4) | 16.30 (band 6) | 21.60 (band 0) | 15.16 (band 1) | transistors |
| peak error for a 10 mV step (ps) | 638 | 633 | 631 | 543 | model |
| step that gives 30 ps (mV) | 0.47 | 0.47 | 0.48 | 0.55 | model |

The runs are the development runs above and `python3 benches/osc.py` at tt and ff_hot on the same
commit. Band 4 reaches 5.0 GHz inside the control window only at tt, so the osc bench takes the pushing
in the band where it takes its gain (the band that meets 5.0 GHz nearest mid-window), and the model
bench in the band and at the settled vctrl of its own lock at N = 20.

## Settling of the spe and spur benches

The spe and spur benches start every run with `uic`, and the trim and bias nodes have no initial
conditions. We now read each figure over windows that start one reference cycle apart (three cycles
for the static phase error, two for the ripple) and print the change between the last two. A run
whose change exceeds 0.5 ps (spe) or 0.5 dB (spur) goes on for 10 more cycles and takes its figure
from its last window, and a run that still moves by more than the floor then fails the bench. The
deck pauses after the base windows, so a settled run costs one extra cycle over the old plan.

| run (commit 5639550, transistors) | figure | largest change | runs extended, still moving | cpu_s | wall_s |
|---|---|---|---|---|---|
| `make spe CORNER=ss_hot` | 21.37 ps | 0.06 ps | 0, 0 | 551 | 310 |
| `make spe CORNER=ff_cold` | 15.47 ps | 4.70 ps | 9, 5 (bench fails) | 723 | 411 |
| `make spur CORNER=ff_cold` | -50.9 dBc | 17.4 dB | 8, 5 (bench fails) | 561 | 341 |

**The replica servo oscillates at ff_cold.** The spur check at ff_cold moved by up to 17 dB from one
window to the next. At seeds 3 and 10 the trim node (`xcp.vtrim`) swings 174 and 160 mV peak to peak
at 920 and 880 MHz after the start and keeps doing so to the end of the run (70 ns), while the
replica node sits 57 and 72 mV under vctrl. Seeds 4 and 5 swing 75 and 86 mV, and seed 2 settles
cleanly. The source current follows the trim, so the charge of each cycle moves with the swing's
phase, and the spe and spur figures at ff_cold depend on the cycle at which they are read. The
swing is the same with a 5 ps step on trap (173 mV) and with gear (170 mV), so it is not the
integration. It is likely that the servo loop (trim, replica source, 30 fF replica node, the two
folded pairs and back to the trim) has too little phase margin with ff_cold's gains, and the
start-up kicks it into a limit cycle. It has not been fixed here. The pump netlist belongs to its
designer, and a fix (a larger replica capacitor or compensation on the trim node) must be checked
against the pump bench's long-pulse rows, since the small replica node is what lets the trim follow
vctrl. At ss_hot and tt the changes stay under 0.1 ps.

**Debug mode settles away from the rails.** With `amp_en` low the idle node does not run to a rail.
It moves towards a level at which one side of the pump leaves saturation and the mismatch current
balances, with a time constant near 100 ns. At tt, seed 1 at 0.20 V reached 0.422, 0.457 and 0.469 V
after 200, 300 and 400 ns, and the replica node sat at 0.14 to 0.49 V, whatever vctrl was. Held for
100 cycles, spe in debug mode gave 63.40 ps with the idle node up to 311 mV from vctrl and a largest
change of 0.19 ps, and no run was extended (`benches/spe.py --debug --hold 100`, tt, 3313 cpu_s, 1673
wall_s).

## The trim's swing at the fast corners

**The swing comes from the unit current, not from the replica servo.** Saving more nodes in the spur
bench's search run at ff_cold shows the whole bias moving at the trim's frequency. At seed 3 `iunit`
swings 147 mV peak to peak, the bias block's sense node `xbias.x` 278 mV and `vbp` 90 mV, while the
idle node moves 3 mV. The trim follows because the centre, the pairs' tails and the source bias all
hang on `iunit`. Two checks clear the replica servo:

- Its loop, broken at the pairs' replica inputs in a parked pump (`.ac` about the operating point),
  has 80 to 87 degrees of phase margin and 30 dB or more of gain margin at ff_cold (nominal and
  seeds 1 to 10), ff_hot, tt and ss_hot, with its crossover at 110 to 630 MHz.
- Four times `Crep` (120 fF) cuts the replica node's ripple fourfold and leaves the swing at 917 and
  890 MHz and 159 and 147 mV (seeds 3 and 10).

The unit-current servo in `bias.sp` has too little margin. Broken at the gates of its pair's `x` side,
with no mismatch, it gives the figures below. Its crossover lies where the pump's unit diode at `iunit`
and the `x` node add their poles. The idle follower's tail gates (48 fins on `tailn_g`) are part of
the load on `iunit`, but with them taken off the loop still has only 7 degrees at ff_cold. The swing
is sustained at ff_hot as well, where the trim swings 164 and 117 mV at seeds 3 and 10.

| unit-current servo, nominal | ff_cold | ff_hot | tt | ss_hot |
|---|---|---|---|---|
| phase margin (deg) | -5 | 6 | 16 | 42 |
| crossover (MHz) | 840 | 530 | 530 | 300 |

These are development runs on commit 99792b8 (`.ac` of a parked pump with the bias block, and short
transients of the spur bench's deck).

The spur bench at ff_hot fails the same way on this commit, while ss_hot settles:

| run (commit 99792b8, transistors) | figure | largest change | runs extended, still moving | cpu_s | wall_s |
|---|---|---|---|---|---|
| `make spur CORNER=ff_hot` | -53.0 dBc | 6.67 dB | 9, 3 (bench fails) | 779 | 484 |
| `make spe CORNER=ss_hot` | 21.90 ps | 0.07 ps | 0, 0 | 762 | 437 |

The pump bench on the same commit gives 3.02% and 4.78% (sink and source) at ff_cold, with 6.01% and
4.57% at the window's ends, and 2.24% and 3.30% at ss_hot, with 1.93% and 9.87% at the ends
(`signoff sim signoff/snalp.toml pump`, 148 and 112 cpu_s, 81 and 58 wall_s).

**The fix belongs to the bias block, and it is not made here.** The pump netlist is unchanged, since
nothing in it would fix the bias servo's margin without working round it. We tried these changes to
the compensation at `ga`:

| compensation at `ga` | ff_cold | ff_hot | tt | ff_cold over seeds 3, 5, 8, 9, 10 | start-up at ff_cold |
|---|---|---|---|---|---|
| 50 fF (today) | -5 deg | 6 deg | 16 deg | 0 to 23 deg (seeds 3, 8, 10) | `iunit` up within 1 ns |
| 300 fF | 50 deg | 67 deg | 75 deg | 54 to 78 deg | `iunit` up at 1.6 to 2 ns, step collapses |
| 100 fF with 6 kohm in series | 53 deg | 64 deg | 74 deg | 50 to 77 deg | `iunit` held near 0.27 V for several ns |

Both changes stop the swing at seeds 3 and 10 (trim under 5 mV peak to peak over the last 20 ns of a
short run). Each has a problem of its own. With 300 fF the bias comes up after the benches' 10 ps start grid has
ended, and the step collapses at about 1.6 ns. The benches repeat a collapsed run at 5 ps only when
it is not checkpointed, so the spe and spur runs then stop with "0 reference and 0 feedback edges".
With 100 fF and 6 kohm the spe and spur benches at ff_cold settle at nine seeds of ten, but not at
seed 4 (table below). There `iunit` stays near 0.28 V, against 0.42 to 0.43 V at seeds 1, 3 and 10,
and creeps up by about 1 mV every 10 ns, so the trim drifts and the replica node sits 31 mV under
vctrl. Seed 4 is slow with today's 50 fF as well, where `iunit` sits at 0.58 to 0.69 V and falls about
1 mV a ns. The bias servo's slew and start-up at seed 4 must therefore be looked at together with its
margin.

| run (commit 99792b8 with 100 fF and 6 kohm at `ga`, transistors) | figure | largest change | runs extended, still moving | cpu_s | wall_s |
|---|---|---|---|---|---|
| `benches/spe.py --corner ff_cold --jobs 2` | 123.7 ps (seed 4) | 2.64 ps | 3, 3 (bench fails) | 791 | 456 |
| `benches/spur.py --corner ff_cold --jobs 2` | -60.6 dBc | 0.97 dB | 6, 1 (bench fails) | 601 | 362 |
| `benches/spur.py --corner ff_hot --jobs 2` | -66.7 dBc | 0.47 dB | 9, 0 | 682 | 414 |

Without seed 4 the largest static phase error is 14.5 ps with a largest change of 0.40 ps, and the
spur's largest change is 0.48 dB.
With the same change the pump bench at ff_cold gives 1.28% and 2.15% (sink and source), with 4.14%
and 5.18% at the ends (`benches/pump.py --jobs 2`, 140 cpu_s, 74 wall_s).

At seeds 3 and 10 the replica node still sits 57 and 72 mV under vctrl once the swing has stopped,
so that offset is the servo's own and not a product of the swing.

## Debug mode and the hold length

In debug mode (`amp_en` low) the servo and the idle follower are off, and the figures could follow the
bench's hold length (100 cycles by default). We ran each bench at tt at two holds, two ngspice runs at
a time.

| run (tt, ten seeds, transistors) | figure | idle node off vctrl | largest change | cpu_s | wall_s |
|---|---|---|---|---|---|
| `spe.py --debug --hold 100`, commit 5639550 (today's netlists) | 63.40 ps | 311 mV | 0.19 ps | 3313 | 1673 |
| `spe.py --debug --hold 200`, commit 897cdf7 (wider idle mirror) | 60.47 ps (seed 5 at 0.20 V) | 306 mV | 0.46 ps | 7784 | 4034 |
| `spur.py --debug --hold 100`, commit 897cdf7 | -58.2 dBc (seed 5) | 186 mV | 0.82 dB (seed 3, -81 dBc) | 2748 | 1396 |
| `spur.py --debug --hold 200`, commit 897cdf7 | -58.6 dBc (seed 5) | 181 mV | 1.18 dB (seeds 3 and 4, -80 and -88 dBc) | 5739 | 3024 |

The two spur runs agree within 0.3 dB (4% of the sideband's amplitude). The seeds that still move
after their extension lie 21 to 30 dB under the worst one. The two spe runs differ by 4.6%, inside the
10% that the review asks for, but they are not on the same netlist: the spur runs and the 200-cycle spe run had the idle follower's wider lower mirror, since taken out, and the 100-cycle spe run has today's netlists. The follower is off in
debug mode, so we expect the mirror to change little there, but a pair on one netlist is still owed.
The idle node does not run to a rail. It settles with a time constant near 100 ns to a level of the
seed's own, between 0.18 and 0.52 V, whatever vctrl is, so a hold of 100 cycles (400 ns) is already
four time constants long. The debug figures are therefore set by the units' mismatch and not by the
hold, and debug mode does not park the idle node.

At ss_hot, on the netlists of commit 356c682, spe in debug mode gave 62.6 ps with the idle node 241 mV
off vctrl (3392 cpu_s), and spur -72.2 dBc, with seed 8 still moving by 0.64 dB after its extension
(2495 cpu_s). These were development runs and are not on today's netlist.

## The wider idle mirror taken back out

The idle follower's lower mirror at 12 fins (commit 75b8ff5) brought the sink's end case within 5% at
ff_hot, but the whole CI run of commit aa97904 on that netlist ended in an error: the model bench's
pump currents over the mismatch seeds failed at seed 3 at tt and at seed 1 at ff_cold, in both forms of
the operating points ("Transient op failed, timestep too small" in the swept form), so every model row
had no value at those two corners. The development runs of the mirror had checked the pump bench and
spe, not the seeds. The mirror went back to 4 fins (commit 45c1691), which is the pump that the model
bench had run at all four corners (commit fc0959a). The sink's end case stays open at ff_cold and
ff_hot. A wider mirror must come with the seeds' operating points converging at every corner.

## The unit-current servo repaired

**Its loop.** The amplifier in `bias.sp` compares `x` with VDD/2, drives `ga`, and `Np` feeds `iunit`,
where the pump's unit diode sits under every unit's gate, the four copies' gates and the idle
follower's tail gates. The copies pull `x` through 25 kohm. So the loop has three poles: `ga` (the
amplifier's output and its compensation), `iunit` (the diode's 1/gm against some hundreds of fF of
gates) and `x` (25 kohm against the copies' drains). The gain from `iunit` to `x` is about
VDD/(2 n UT), near 10, so with 50 fF at `ga` the crossover landed at 400 MHz to 1 GHz, on top of the
`iunit` pole. We measure the loop by Middlebrook's double injection, cut at the gates of `Ni2a` and
`Ni2b` with the pump parked at code 3 and vctrl at 0.35 V, nominal and over the ten seeds.

| unit-current servo, nominal / worst seed | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| phase margin before (deg) | 13.3 / 7.9 | 39.8 / 34.0 | -7.0 / -11.4 | 4.1 / -0.9 |
| gain margin before, worst seed (dB) | 3.5 | 12.1 | -5.6 | -0.4 |
| servo's tail before (uA) | 2.64, 1.18 to 3.66 | 2.27, 1.53 to 2.71 | 3.10, 0.77 to 5.09 | 3.24, 1.58 to 4.71 |
| phase margin after (deg) | 94.9 / 92.8 | 94.8 / 93.9 | 79.8 / 74.5 | 91.8 / 89.5 |
| gain margin after, worst seed (dB) | 44.5 | 48.1 | 42.0 | 45.1 |
| crossover after (MHz) | 81 to 120 | 32 to 42 | 209 to 354 | 98 to 143 |
| servo's tail after (uA) | 2.22 to 2.74 | 1.95 to 2.35 | 2.81 to 3.54 | 2.70 to 3.13 |
| replica servo's phase margin after (deg) | 84.9 / 83.3 | 87.4 / 87.1 | 82.9 / 80.6 | 83.6 / 82.4 |

All figures here are transistor runs. The "before" rows are development runs of a probe deck of our
own on the netlist of commit 752c4b4 (the same cut and injection, tail from the mirror's own current). The "after" rows are
`python3 benches/bias.py --corner X --jobs 3` on commit b3da179, and the bias bench in the CI of
commit 216fd74 gave the same figures.

**The tail and the core.** The old tail was a mirror of the beta-multiplier core, so its current
followed the core's draw and the mirror's own draw: 0.77 to 5.09 uA over the seeds at ff_cold. A
weak seed slewed `ga` slowly, which is why the start-up needed a pull-down on `ga`, and a strong seed
had the least margin. We tried, in order (development runs of the same probe deck on each variant,
transistors):

1. The core at K = 16 of four instances a device and the tail as four mirror instances, with 300 fF at
   `ga`. The core holds its running point, but the tail still spread 0.72 to 4.96 uA at ff_cold,
   because a weak-inversion mirror turns 10 mV of draw into 30% of current. Phase margin 32 to 85
   degrees over the seeds at ff_cold.
2. The tail as a resistor (60 kohm from the pair's sources), with 300 fF. The tail now spreads by
   5% over the seeds, but the crossover at ff_cold reached 366 MHz and the worst seed had 40.8
   degrees and 10.0 dB.
3. 500 fF alone: 67.7 to 76.1 degrees at ff_cold, at the cost of a slower start.
4. 400 fF with 1 kohm in series, a zero near 400 MHz under the `iunit` pole: 74.5 degrees or more at
   every corner and seed, 42 dB of gain margin. Taken. 250 fF with 1.6 kohm gave 58.8 degrees and
   200 fF with 2 kohm 52.6 at ff_cold, which left less room for the doubled wire loads.

The core keeps K = 16 of four instances a device, so its offset sigma is near 15 mV against a ln K
term of 70 to 120 mV, and the bench reads its current at 0.94 to 3.47 uA over every corner and seed.
It feeds only `ibias_amp` now (1.1 to 2.9 uA, four instances against Nc4's four).

**The start-up on `ga` taken out.** We first released the pull-down on `ga` from `x`, with a PMOS on
`x` against a copy of the core. It released with `x` already near 0.45 V, `iunit` overshot to 0.6 V
within 2 ns of the ramp, and our development deck's step collapsed there at tt and ff_cold. With the resistor
tail the servo needs no start-up device: while `x` sits at VDD the tail node rises with it, and the x
side pulls `ga` down with about three times its running current, which falls back as `x` comes down.
`Ns1` in the core is the only start-up device left, and it carries at most 3.1 nA at the operating
point (ff_hot). From a 100 ps ramp the unit current is within 1% of its operating point 17 to 46 ns
after VDD reaches 99% (ff_cold fastest, ss_hot slowest), and from a 1 us ramp at most 4.0 ns after,
against the logic's wait of 20 us (bias bench, CI of 216fd74, transistors).

**Operating points.** With the K = 16 core the model bench's seed operating points failed more often:
at ff_cold the nominal pump failed in both of its forms, and ss_hot and ff_hot each had one seed that
failed twice. Most of the failed logs held only a singular-matrix warning inside a gmin stepping that
then completed. A `.nodeset` in `bias.sp` now puts the core and the servo in their running basin, and
the seeds' runner accepts a singular-matrix warning where the stepping that raised it completed. All
44 seed decks then solved in their first form at the four corners (development runs of
`pump_seeds.measure`, transistor operating points, 270 to 840 cpu_s a corner).

**The fault on the new bias.** `fault-beta-unit-current` feeds the copies from a 32-fin mirror of the
core instead of the resistor. At ss_hot it lifts `bw_max_mhz` to 19.31 MHz (model bench on a patched
copy of commit b3da179, 524 cpu_s), so `loop_bw_max` still catches it.

**Pump bench on the new bias.** Code 3 across the middle: 1.77 and 2.06% at tt, 2.14 and 3.29% at
ss_hot, 1.27 and 1.79% at ff_cold, 1.19 and 2.16% at ff_hot (sink and source). At the window's ends:
4.20 and 7.59%, 3.32 and 9.63%, 5.28 and 5.18%, 6.75 and 9.02%. The source's end case at ff_cold now
reads 5.18% (4.58% before). `python3 benches/pump.py --corner X --jobs 2` on commit b3da179, 95 to
99 cpu_s each, transistors.

**spe and spur start from the operating point.** From a 100 ps supply ramp the repaired bias takes
17 to 46 ns to come within 1% of its unit current, and the spe and spur benches measure from 20 to
28 ns on. Each of their runs now starts from a DC operating point of the bias block and the parked
pump at the run's corner, seed, code, mode and vstart (`benches/pump_start.py`), given to the cycle
deck as `.ic` lines, with the supplies and controls at their values from t = 0. ngspice draws the
mismatch in the order of the instance lines, so the operating-point deck holds the same instances in
the same order as the cycle deck, with the detector at 0 V on every pin, where it only draws. The
seeds then keep the draws that they had before this change (checked by printing `delvtrand` of bias,
pump and detector devices from both decks). The devices' internal nodes take no `.ic` and start at
0 V, so the first step still kicks the bias and the trim; at ss_hot `iunit` is back within 0.1% by
8 ns and the trim within 1 mV by 20 ns, before the first measured cycle. A supply-ramped start of
40 cycles with the same draws gave the same figures within 0.1 ps.

A first form put the bias and the pump first among the instances, which gave every seed new draws.
With those draws spe at ss_hot read 28.8 ps (seed 9 at 0.50 V, code 5), over the specification's
25 ps, and a 40-cycle ramped start at the same draws gave 28.5 to 29.1 ps, so that figure is the
settled one. The ten fixed seeds that CI judges are the ones kept, but this sample shows that the
static phase error at ss_hot has little margin against 15 mV of mismatch: a draw outside the ten
reaches 29 ps. We note it for the work on the loop's gain over the seeds, since the replica's
matching is the likely cause of both; it has not been analysed yet.

**The spur bench holds its offset from the first cycle.** Its steady run used to run the lead and
settling cycles at zero offset and move the detector to the seed's zero-charge offset on the first
measured cycle, so each run began its windows with a step to settle from, and seven to nine runs of
ten were extended at every corner. The offset is now held from the first cycle. With the repaired
bias the figures stay within 0.1 dB and no run is extended:

| run (transistors) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| spe, commit e6bcac5 (ps, change) | 12.31, 0.09 | 19.99, 0.06 | 15.59, 0.41 | 18.54, 0.10 |
| spur, offset from the measured cycles, commit e6bcac5 (dBc, change, extended) | -71.03, 0.44, 7 | -70.43, 0.27, 7 | -62.30, 0.49, 9 | -68.00, 0.18, 9 |
| spur, offset held from the first cycle (dBc, change, extended) | -71.03, 0.04, 0 | -70.32, 0.38, 0 | -62.31, 0.25, 0 | -67.92, 0.07, 0 |
| spe cpu_s / wall_s | 485 / 255 | 514 / 288 | 555 / 322 | 543 / 315 |
| spur cpu_s / wall_s, offset held | 326 / 177 | 357 / 210 | 398 / 245 | 384 / 236 |

These are `python3 benches/spe.py --corner X --jobs 2` and `python3 benches/spur.py --corner X
--jobs 2`, four at a time. On the old bias the same benches gave 12.1, 21.4, 15.7 and 18.2 ps and
-70.0, -69.5, -49.1 and -58.1 dBc (CI of 8055f10), the last two read from a swinging bias.

## The pump's window ends, second round

**Where the source's end case goes.** A probe of our own (development deck: the pump at ss_hot, code
7, source steered onto a swept vctrl, with the servo's low-pass input either tied to vctrl or held at
0.50 V) gives, at 0.50 V: the summing node at 0.521 V, the source unit's cascode source at 0.582 V
(61 mV across the cascode) and 83 mV across the stacks, both far under the 4 UT (136 mV at 125 C) that
saturation needs. With the trim held, the current falls from 19.86 uA at 0.50 V to 15.76 uA at 0.55 V
and 9.93 uA at 0.60 V; with the servo settled it reads 16.96 and 11.33 uA, because the servo trims
harder as the stack loses headroom. The 0.10 to 0.20 V that the filter resistor adds during a code-7
pulse therefore takes the source into a region where its current follows the trim, and the trim
cannot follow within a pulse. Splitting the 144 mV differently between cascode and stacks does not
help: counting 4 UT for each of the cascode and the stack, a cascoded source saturates only up to
about 0.37 V at 0.665 V and 125 C.

**Attempts on the source's end (`pump_charge_source_ends`).** Pump bench at ss_hot unless named
(`python3 benches/pump.py --corner X --jobs 1` on development copies of commit 890068c, transistors,
about 93 cpu_s each):

| attempt | source's end, worst (%) | what it showed |
|---|---|---|
| before (CI of 216fd74) | 9.63 (single, 50 ps) | |
| 1. servo's view of vctrl at 2 ns instead of 100 ns (`Ravg` 20 kohm) | 19.29 (single, 50 ps) | the trim then follows the resistor's step inside each pulse; every row gets worse (middle 9.2 and 12.1%, sink's end 13.7%) |
| 2. cascode gates at 0.75 of the source diode's drop instead of 0.82 | 8.96 (single, 50 ps); 6.3% at 4 ns, 7.8% on trains | more room for the cascode, less for the stacks; the held-trim slope above 0.50 V stays about -20% per 50 mV |
| 3. the idle follower's output mirrors at 12 fins, and 200 fF on each cascode gate (landed, see below) | 9.40 (train, 95%); 7.44, 5.01 and 8.77% at tt, ff_cold and ff_hot | the 50 ps pulses improve (-9.6 to -7.6%) once the idle node follows vctrl; the long pulses and trains keep the held trim's error |

Two more probes (same deck, ss_hot): a 24-fin switch reads 13.11% on the pump bench (its own charge on the
50 ps pulses), and source units with no cascode give a held-to-settled gap of 11.6% at 0.55 V against
7.1% today. The row stays open after three attempts. What is left is not a pump error in the sense of
the row: during a pulse the pump's DC current is the one at the trim that vctrl_avg set, and the
bench's reference (and the model) take the servo-settled table. The route that remains is a model
and a DC table that take the source's current at the held trim (a second axis, vctrl_avg), which the
bench would then judge against; it changes the fit, the real-number pump and the bench, and is not
built yet.

**The sink's end (`pump_charge_sink_ends`), attempts 2 and 3.** The first attempt (the follower's lower
mirror at 12 fins, commit 75b8ff5) broke the seeds' operating points and was taken out. With the
repaired bias's `.nodeset` the same width now solves every seed deck.

- Attempt 2: both of the follower's output mirrors (`Nbnl`, `Nbno`, `Nbpl`, `Nbpo`) at 12 fins. With
  4 fins the idle node sat 100 mV under vctrl at 0.50 V with the sink parked at code 7 (ss_hot, probe
  above). Sink's end case 3.14, 2.24, 4.33 and 5.03% at tt, ss_hot, ff_cold and ff_hot.
- Attempt 3: the same, and 200 fF from `vbnc` to ground and from `vbpc` to VDD. Each cascode gate comes
  from a divider of about 0.8 Mohm, and at ff_hot the code-4 run from 0.20 V walked `vbnc` by 33 mV
  (the deck of attempt 2 with `vbnc` saved); with the capacitors it moves 0.3 mV. Sink's end case 2.57,
  1.41, 3.76 and 4.13%, met at every corner. Code 3 across the middle: 1.91 and 2.03% at tt, 2.14 and
  3.27% at ss_hot, 1.11 and 1.64% at ff_cold, 1.10 and 2.15% at ff_hot (sink and source).

**The spe and spur benches' start.** The first spe run on attempt 3 read 153.8 ps at tt, with the trim
and the replica node at 0 V at every seed. The cycle deck starts with `uic`, which takes every node
without an `.ic` as 0 V, the supply rails among them, so the first step drove VDD across the new 200 fF
on `vbpc` and threw the replica servo to a rail it did not leave. The cycle deck now gives the rails
an `.ic` at VDD. The trim then starts at 0.63 V instead of 0.97 V and is at its operating point within
about 5 ns.

| run (`benches/spe.py`, `benches/spur.py`, `--jobs 2`, development copy of attempt 3, transistors) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| spe before, CI of 216fd74 (ps) | 12.31 | 19.99 | 15.59 | 18.54 |
| spe, attempt 3 (ps, largest change) | 15.27, 0.09 | 17.07, 0.06 | 17.96, 0.39 | 19.33, 0.12 |
| spe cpu_s | 450 | 486 | 522 | 507 |
| spur before, CI of 216fd74 (dBc) | -71.03 | -70.32 | -62.31 | -67.92 |
| spur, attempt 3 (dBc, largest change) | -70.21, 0.05 | -69.69, 0.29 | -62.21, 0.24 | -67.92, 0.03 |
| spur cpu_s | 322 | 343 | 383 | 363 |

The widest figure is now 19.33 ps at ff_hot, against 19.99 ps before at ss_hot. At tt seed 1's figure
at 0.50 V moved from +11.5 to +15.3 ps with the idle node there from +11 to +28 mV: the wider upper
mirror lifts the idle node at the window's top.

The model bench on attempt 3 (`python3 model/bench.py --corner X --jobs 2`) solved all 44 seed decks at
every corner, and its rows moved by 0.01 MHz or less: lowest bandwidth at the seeds 4.80, 4.50, 5.08
and 4.56 MHz, highest 15.09, 13.42, 16.72 and 14.56 MHz.

## Doubled wire loads, crossings and debug mode on the mended pump

All runs in this section are on the netlists of commit 70f206b (design state `b15a35cf009e`), transistors
unless a row is the model's, and stamped for the datasheet.

**Wire load 2x** (`make wires2x`, spec check 2,225 s). Two rows miss at 2x: the static phase error at
ss_hot reads 27.44 ps against 25 ps, and the sink's end case at ff_hot 5.01% against 5%. The bias
bench gave no value at tt and ss_hot, as in the CI of f9b7d82 (see "The bias start on the held cascode
gates"), so its rows are not compared there. At ss_hot the doubled loads slow the ring,
band 6's gain at 5.0 GHz falls to -5.77 GHz/V, and the code rule takes code 6 where 1x takes 5. At
0.50 V the source is out of headroom at that current (see "The pump's window ends, second round"), and
eight seeds of ten read -13 to -27 ps there. The spur loses 7.7 dB at tt and 10.2 dB at ff_hot (-62.5
and -57.7 dBc) at the same code and band; we have not isolated its cause. The sink's end case at ff_hot
reads 5.01%, against 4.13% at 1x. The datasheet is to table every row at both loads once CI is green.

**Crossings** (`make crossings`, 2,915 s of wall time, `build/crossings/results.md`). Every block
bench ran at all four crossing corners. The oscillator at ss_cold, which had stopped with too few samples
near the top grid point, now runs (plateaus replaced the sweep), and the block fit at ff_cold_rc_high
completes. The divider, the /2, the select change and the ring's range meet their rows everywhere; the
smallest band overlap is 34.3% at ss_hot_rc_low. The static phase error misses at three crossings, each
listed in `signoff/pending`:

| crossing | spe (ps) | code | note |
|---|---|---|---|
| ss_cold | 18.37 | 3 | met |
| ff_low_hot (ff, 0.665 V, 125 C) | 25.55 | 3 | 0.55 ps over |
| ss_hot_rc_low (ss, 0.665 V, 125 C, passives 0.8) | 30.37 | 7 | the highest code at the low supply, as at 2x |
| ff_cold_rc_high (ff, 0.735 V, -40 C, passives 1.2) | 45.31 | 1 | eight runs extended |

The low-supply cases share the source's lack of headroom at 0.50 V. ff_cold_rc_high runs code 1, the
lowest current, where a fixed mismatch current is the largest share; it has not been analysed yet.
The spe bench costs about 500 cpu_s a corner, so the three could be CI rows; they stay listed until
the source's headroom is designed, with the loop's gain on every seed.

**Debug mode** (`make spe-debug spur-debug`, hold 100 cycles at four corners and 200 at tt):

| run | tt h100 | tt h200 | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| spe (ps) | 67.39 | 64.81 | 53.08 | 94.56, still moving | 73.20 |
| spur (dBc) | -58.46 | -57.79 | -70.78 | -48.57 | -54.95 |
| idle node error, spe run (mV) | 323 | 316 | 223 | 382 | 252 |
| cpu_s, spe and spur | 2967, 2835 | 5555, 5286 | 3048, 2892 | 3088, 2890 | 3011, 2869 |

The two holds at tt agree within 3.8% for spe and 0.67 dB (8% of the sideband's amplitude) for the
spur, inside the 10% that the design review asks, so debug mode does not park the idle node. At
ff_cold the spe run in debug mode does not settle: all ten seeds were extended and the last change was
5.2 ps. Debug mode's figures are reported and not bound by the specification.

**Power by block at tt** (`make power`): 694.0 uW in all, the ring 476.3 uW and the pump 92.7 uW
(91.4 uW before the wider follower mirrors).

## The bias start on the held cascode gates

The clean-clone CI of commit f9b7d82 (the pump of commit 70f206b) ended its spec check in an error after 2,334 s
of its spec check. The bias bench failed at tt and ss_hot: on the nominal part's 100 ps supply ramp the
unit current still moved by 0.154% (tt) and 0.350% (ss_hot) over the run's last 100 ns, against the
bench's 0.1%, so the bench exits and its nine rows have no value at those corners. Every other row of
that run came out as in the development runs above (spe 15.27, 17.07, 17.96 and 19.33 ps; spur -70.21,
-69.69, -62.21 and -67.92 dBc; the sink's end 2.57 and 1.41% at tt and ss_hot). The 2x run on the same
netlists failed the bias bench in the same way at the same two corners.

The likely cause, not yet shown by a run of its own: `Cbyn` (200 fF) hangs on `vbnc`, whose divider
(0.9 and 7.1 Mohm) takes its current from the unit diode at `iunit`, so after the ramp the divider's
current, about 1.5% of I0, settles with a time constant near 160 ns, inside the servo's loop. The
mends to weigh are a lower-impedance divider or a smaller capacitor with a buffered gate, each checked
against the sink's end case, the bias bench's start and spe. Until then `.ci/run` is not green on this
pump.

The same CI run's faults took 884 s and caught two of three. `fault-beta-unit-current` was not caught:
on the patched copy the model bench at ff_cold stopped with "Transient op failed, timestep too small" in
the pump's DC table, so `loop_bw_max` had no value there and no item went from pass to fail. The run
ended SIGNOFF FAIL. The patch and the pump's operating point at ff_cold are to be looked at together with
the bias start.

### The cause shown, and the mend

The development runs below are transistor runs on dev copies of the netlists, one bench at one corner
each (bias bench `--jobs 2`, pump bench `--jobs 1`).

The nominal part's I0 after the 100 ps ramp at ss_hot, with the divider first cut to a quarter of its
impedance (225 kohm and 1.775 Mohm, `Cbyn` kept), still dipped 3.3% below its operating point at 60 ns
and came back with a time constant near 46 ns: the unit diode's own cascode `Ndc` sat on `vbnc`, so the
diode could not carry its current until `Cbyn` had charged, and the servo, with a loop gain near 30 dB,
held I0 only to a few percent of that. This shows the cause. Three forms, each run at the corner that
binds it:

| form | start, fast ramp (ns): tt, ss_hot, ff_cold, ff_hot | sink's end at ff_hot (%) |
|---|---|---|
| divider at a quarter, `Cbyn` kept | 93.6, 139.5, not run, 72.0 | 4.03 |
| divider at a quarter, no `Cbyn` | not run, 45.6, not run, not run | 4.83 |
| as the first, `Ndc`'s gate from its own divider (kept) | 40.1, 88.5, 17.1, 19.6 | 4.03 |

The bench's limit on the start is 200 ns, and the CI of 216fd74, before `Cbyn`, read 29.0 and 45.9 ns at
tt and ss_hot. Without `Cbyn` the sink's end keeps only 0.17% of margin, so `Cbyn` stays. The kept form
(commit c3e6b2d) gives `Ndc` its own divider of the same ratio with no capacitor, so the servo's loop
no longer holds the filtered node. The switched units and the source bias's sink copies stay on `vbnc`
with `Cbyn`. Each divider takes about 0.2 uA from the servo's pass device. The sink's end with the
first form, whose DC point is the kept one's, read 2.56, 1.44, 3.76 and 4.03% at tt, ss_hot, ff_cold
and ff_hot, and the source's 7.44, 9.33, 5.01 and 8.75%. The source's end stays in
`signoff/pending`.

The bias bench's first run at tt on the quarter divider stopped on a singular-matrix warning met
during dynamic gmin stepping of seed 7's ramp operating point, which the stepping then completed. The
pump benches already accepted such a warning inside a completed stepping; the shared log check now
does the same wherever a deck allows stepped operating points, and a warning that no stepping resolves
before the analysis's data still fails (unit tests with both orders and three unresolved forms).

The beta-unit-current fault's model bench at ff_cold, which stopped in the pump's DC table in the CI
of f9b7d82, completed on the patched copy of the quarter-divider netlists (`bw_max_mhz` 10.87,
`bw_max_seeds_mhz` 22.59 at ff_cold). The pump's DC table already retries a failed sweep with its pins
swept from parked to steered; nothing in the deck was changed for the fault.

## Doubled wire loads, crossings and debug mode on the kept bias start

All runs in this section are on commit a36987f (design state `6d588d6ede0a`, the netlists of commit
c3e6b2d), transistors unless a row is the model's, and stamped for the datasheet.

**Wire load 2x** (`make wires2x`, spec check 2,709 s). One row misses at 2x that is met at 1x: the
static phase error at ss_hot reads 27.61 ps against 25 ps (27.44 ps on commit 70f206b). The bias bench
now gives every value at both loads. The sink's end case at ff_hot reads 4.91%, inside its 5%
(5.01% on commit 70f206b, before the unit diode's cascode gate had its own divider). The closest rows
left at 2x are the sink's end at ff_hot (0.09 points of margin) and `spe_settled` at ff_hot (0.46 ps
against 0.5 ps). The spur at ff_hot reads -58.87 dBc. The open rows stay open at 2x: the source's end
at 5.04 to 9.52% and the seed rows at 4.67 MHz (lowest) and 16.84 MHz (highest).

**Crossings** (`make crossings`, 3,820 s of wall time, `build/crossings/results.md`). Every block
bench ran at all four crossing corners. The divider, the /2, the select change and the ring's range
meet their rows everywhere, and the smallest band overlap is 34.3% at ss_hot_rc_low. The static phase
error at ff_low_hot now reads 24.66 ps and is met by 0.34 ps (25.55 ps on commit 70f206b). Two
crossings still miss and stay in `signoff/pending`:

| crossing | spe (ps) | code | runs extended |
|---|---|---|---|
| ss_cold | 18.37 | 3 | 3 |
| ff_low_hot (ff, 0.665 V, 125 C) | 24.66 | 3 | 0 |
| ss_hot_rc_low (ss, 0.665 V, 125 C, passives 0.8) | 30.49 | 7 | 0 |
| ff_cold_rc_high (ff, 0.735 V, -40 C, passives 1.2) | 45.35 | 1 | 8 |

ss_hot_rc_low runs the highest code at the low supply, where the source's end is out of headroom at
0.50 V (the open row `pump_charge_source_ends`). ff_cold_rc_high runs code 1, the lowest current, where
a fixed mismatch current is the largest share of the pump current; it has not been analysed yet.

**Debug mode** (`make spe-debug spur-debug`, hold 100 cycles at the four corners and 200 at tt, two
ngspice runs each, eight at a time):

| run | tt h100 | tt h200 | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| spe (ps) | 67.22 | 64.63 | 53.80 (signed -53.80) | 93.84, still moving | 66.60 |
| spe's last change (ps), runs extended | 0.25, 0 | 0.42, 0 | 0.17, 0 | 5.17, 10 | 0.20, 0 |
| spur (dBc) | -58.50 | -57.66 | -69.89 | -48.65 | -56.81 |
| idle node off vctrl, spe run and spur run (mV) | 323, 208 | 316, 207 | 229, 58 | 382, 247 | 250, 137 |
| cpu_s, spe and spur | 4207, 4043 | 7160, 6787 | 4287, 4193 | 4172, 3917 | 3959, 3793 |

The two spe runs at tt differ by 2.59 ps, 3.9% of the 100-cycle figure. The two spur runs differ by
0.85 dB, 10.2% of the sideband's amplitude at 100 cycles (9.3% of that at 200), against the 10% that the
design review sets; on commit 70f206b the same pair differed by 0.67 dB (8%). The worst seed is seed 5
in both runs, and the seeds 20 dB or more under it move by up to 6 dB between the holds. We count the
spur as following the hold, and at ff_cold the spe run in debug mode does not settle at all (every seed
extended, 5.2 ps between the last two windows). Both come from the idle node floating while the
follower is off. Debug mode is therefore to park the idle node at a fixed level, with the amplifier
still off; that is not built yet, and these debug figures describe the bench's hold as well as the
part. The specification reports debug mode's figures and binds none of them.

**Power by block at tt** (`make power`, 367 cpu_s): 694.4 uW in all, the ring 476.3 uW, the pump
92.8 uW, the output buffer with its 20 fF load 67.0 uW and the bias 19.4 uW.

## Debug mode with the idle node parked

**Failure.** With `amp_en` low the idle follower is off, and nothing held the idle node: the parked
units' mismatch walked it to where a source or sink ran out of headroom (0.18 to 0.52 V), up to 382 mV
from vctrl. On commit a36987f at tt the debug spur read -58.50 and -57.66 dBc at holds of 100 and 200
cycles, 10.2% of the sideband's amplitude apart against the 10% of the design review, and at ff_cold
the debug spe run did not settle (93.84 ps, every seed extended, 5.17 ps between its last two windows).
The figures followed the bench's hold as much as the part.

**Fix** (commit 2295ca1). In debug mode a divider of two 10 kohm resistors to VDD/2 holds the idle
node at a fixed level. A PMOS switch on `amp_en` and an NMOS switch on `amp_enb` put it across the
supply only while `amp_en` is low, so in normal mode no current flows there and the follower alone holds
the node. Its Thevenin resistance is 5 kohm, so a parked mismatch of 5 uA (code 3, a bad seed) moves the
node about 25 mV, and it draws about 35 uA (24 uW) from VDD in debug mode only. The two switches take
no mismatch draw: each is a few hundred ohm in series with 10 kohm, and a draw would shift every later
device's draw and so give each seed new offsets, which would move the figures of every seed row.

A development run at tt first held seeds 5 and 6 (the two seeds furthest apart before) at 100 and 200
cycles (`benches/spe.py --corner tt --debug --seeds 5 6`, a dev copy, transistors): 27.42 and 26.54 ps,
3.3% apart, with the idle node within 17 mV of VDD/2 at every point (920 and 1,583 cpu_s).

**Runs on design state `f963aa923cda`** (the netlists of commit 2295ca1; `make spe-debug spur-debug`,
hold 100 cycles at the four corners and 50 at tt, two ngspice runs each, eight at a time; transistors,
ten seeds at 15 mV):

| run | tt h50 | tt h100 | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| spe (ps) | 27.63 | 27.42 (seed 5, 0.20 V) | 51.45 (seed 6, 0.50 V, signed -51.45) | 32.21 (seed 5, 0.20 V), still moving | 45.14 (seed 5, 0.20 V) |
| spe's last change (ps), runs extended | 0.07, 0 | 0.25, 0 | 0.16, 0 | 1.16, 5 | 0.25, 0 |
| spur (dBc) | -70.74 | -70.95 (seed 5) | -72.19 (seed 9), still moving | -65.74 (seed 3) | -69.06 |
| spur's last change (dB), runs extended | 0.34, 0 | 0.06, 0 | 4.36, 1 | 0.41, 0 | 0.02, 0 |
| idle node against vctrl, spe run and spur run, worst (mV) | 163, 18 | 162, 18 | 176, 13 | 163, 9 | 158, 10 |
| cpu_s, spe and spur | 2158, 1988 | 4138, 3828 | 4158, 3790 | 4063, 3770 | 4042, 3958 |

The two holds at tt agree: spe moves by 0.7% and the spur by 0.21 dB (2.4% of the sideband's
amplitude), inside the 10% of the design review. The spe runs' idle error is now the control voltage's
distance from VDD/2 with a few tens of mV of the seed's mismatch (+110 to +163 mV at 0.20 V and
-124 to -176 mV at 0.50 V over the four corners), and the worst spe sits at the window's ends, where that step is shared with vctrl at every
switch turn: at 0.35 V every seed reads within 19 ps. The spur runs lock near the middle of the window
(0.31 to 0.37 V), so their idle error is 9 to 18 mV and the spur falls from -58.50 to -70.95 dBc at tt
and from -48.65 to -65.74 dBc at ff_cold.

Two runs still move after their extension; neither is analysed yet, and the specification binds no
debug figure. At ff_cold five seeds at 0.20 V change by 0.56 to 1.16 ps between the last two windows,
of both signs, against 5.17 ps before the park. At ss_hot seed 9 changes by 4.36 dB; its offset is
0.05 ps, against 3.2 to 14.6 ps at the other seeds, and every other seed changes by 0.02 dB or less.

## The beta-multiplier fault's model run stopped on an operating point

**Failure.** In the CI of commit eb70cd3 (clean clone, design state `f963aa923cda`), the fault
`fault-beta-unit-current` was not caught: its model bench at tt gave no value, so the fault's row
`loop_bw_max` had one of four corners missing (ss_hot 19.58 and ff_hot 16.77 MHz, both over the
15 MHz, and ff_cold 10.87 MHz were in). At seed 5, code 7, the pump's DC deck (`pump_dc`) found no
operating point for the source's first sweep point at 0.20 V: gmin stepping, source stepping and the
transient operating point all failed, and ngspice exited 1 because the rows after it read vectors that
were not there. The pump bench's slow form (each side's pin swept from parked to steered, so that each
point starts from its neighbour) exists for this case, but it was taken only when ngspice exited 0;
an exit 1 stopped the bench. The deck is the same as on commit 3118cc1, whose CI caught the fault, and
the only change in between is the debug park's divider, two nodes more in the pump; we take it to have
changed the solver's path at that seed, which no run has shown.

**Fix.** `pump_seeds.run_seed` now also takes the slow form when ngspice exits with ngspice's
"operating point could not be simulated" in the log, once, and fails if the slow form fails too or if
the exit had another cause (unit tests for the three cases). Development run on the fault's copy at tt,
seed 5 (`ngspice -b pump_dc.sp` with the slow form's steps, transistors): every row of the eight codes
completes in about 8 minutes, with the source at code 7 at 27.01, 28.62 and 28.16 uA at 0.20, 0.35 and
0.50 V, and the log passes the bench's check.
The whole model bench at tt on a copy with the fault's patch (`python3 model/bench.py --corner tt
--jobs 4`, 755 cpu_s, 484 wall_s) then completes: seed 5 takes the slow form, and `bw_max_mhz` reads
13.45 MHz, as in the fault's run in the CI of 3118cc1. With ss_hot and ff_hot over the 15 MHz in the
CI of eb70cd3, the row would go from pass to fail. The CI of fcb7300 then caught the fault: seed 5 at
tt took the slow form, and `bw_max_mhz` read 19.58 MHz at ss_hot and 16.77 MHz at ff_hot.

## The static phase error past the ten CI seeds

**Failure.** The static phase error row is met on the ten CI seeds at tt (15.3 ps), but the same bench
on 40 more seeds (11 to 50) reads 31.18 ps at seed 13, 0.20 V. One seed of 40 is over 25 ps. The
sample sigma is 9.75, 7.33 and 7.82 ps at 0.20, 0.35 and 0.50 V, and |mean| + 3 sigma is 31.2 ps at
0.20 V (`python3 benches/spe.py --corner tt --jobs 4 --seeds 11 ... 50`, transistors, design state
`f963aa923cda`, 2,072 cpu_s).
**Cause.** Not split yet. The worst seed's idle-node error is -25.5 mV, while the largest over the 40
seeds is 71.7 mV, so the idle node alone does not rank the seeds; no run has separated the error's parts.
**Fix.** None yet. The row is an open item (`spread-spe-tt`). The spur over the same 40 seeds is
-66.8 dBc at worst and is met.

## Logic repairs after the design review

The development runs below put the new bench and reference table (`tb/logic_tb.sv`, `tb/reset_tb.sv`,
`benches/logic.py`, `model/rnm/run.py`) on the RTL of 479b053 in a copy, model with the RTL. The plain
bench (`python3 benches/logic.py`) stops at the first miss, so each scenario that holds a new case was
also run alone on the same Verilator image with `+keep_going`, which lets the bench go on past a miss.

**A band rejected for its gain came back through a band correction (design review, DR40).** Calibration
set a band's `reach` bit from its chord and never cleared it when the band failed its gain check, so a
correction could load that band with its untested chord code while cal_fail stayed low. S_GAIN_NEXT now
clears `reach` for the band it gives up. The reference table in `benches/logic.py` does the same and
now also lists the bands a correction may take, and the bench checks every `reach` bit and that band's
code against it after each calibration. The new case runs on the reversed-band fit with the ring slowed
to 0.91, so N = 20 settles in band 3 two taps below its lock tap 4 (drift -2) and the next write of
N = 20 must take the correction. On 479b053 the loop went to band 4 with code 4, and the keep-going run
missed `table_model_reversed_band` (N = 20 reaches band 4) and `band_correction_gain_checked`. Repaired,
it stays in band 3 with code 4.

**A retarget on the tracker's last sweep edge wrote a wrong drift (DR41).** The tracker was still enabled
on the edge that applied the new N, so a sweep ending there gave the old loop's position against the
new N's lock tap as the drift one edge later. The tracker is now disabled on the edge of every valid
retarget. The new case locks N = 24 at tt, writes N = 21 on the edge where a sweep ends and writes
N = 24 again before any sweep at N = 21. On 479b053 the drift went from 1 to -2 and N = 24 came back
in band 6 instead of band 5 (`retarget_on_sweep_end` missed). Repaired, the drift stays at 1.

**A loss of lock cleared cal_fail (DR42).** A loss re-applies the N in force, and that path cleared the
flag of an invalid N written before it. cal_fail is now cleared only by a good N written or a finished
calibration. The new case writes N = 30 at tt, forces a loss with the pump cut off and the ring 1%
fast, and reads STATUS after the relock. On 479b053 it read 00010011 with cal_fail clear, and
`loss_keeps_cal_fail` was the plain bench's first miss (1 failure after 27 cases).

**Held writes missed the window's edges (DR42).** The held-write cases allowed 500 cycles of settling
where the measurement settles for 1000, so "first" landed 500 cycles into the settle and "last" 501
cycles before the window's end. The bench now takes the offsets from the measurement's
`SETTLE_CYCLES` and `COUNT_LOG2`, and a case fails unless the measurement's state and timer on the
write's edge are the intended ones (the settle at timer 0 for the first edge, where the start count is
taken, and the window at timer 0 for the last).

**Two register checks could not fail (DR42).** `registers` compared STATE with the flops that drive it
and now checks STATE against the model's table for N = 21. `ctrl_starts_nothing` checked that nothing
was cleared while nothing was set. It now writes the old strobe positions into CTRL with loss of lock
set, and fails if either sticky bit changes or a calibration starts.

**Retargets not checked against the table (DR42).** Band and code are now checked against the model's
table after the held N, the unreachable target and the good N after it, drift recovery, the loss-clear
relock and each of the 72 relocks. For the relocks `model/rnm/run.py` writes the table of the fit that
calibrated, any band the table allows for a correction is accepted with its own code, and a relock off
the table fails the model bench's relock stage. A copy of the repaired RTL in which a retarget loads
the code only at the end of a calibration, so that every later N keeps the previous N's code, failed
the bench at `lock_ss_hot_n17`, code 5 for 6, after 7 cases. Run alone with `+keep_going` it also
missed `lock_ss_hot_n21`, `lock_ff_hot_n23` and `lock_reversed_band_n21`, and its ss_hot relock
(`run.relock` on `model/params/ss_hot.json`) failed with 16 of the 72 retargets off the table, every
arrival at N = 17 and N = 21. On the repaired RTL the relocks at tt, ss_hot and tt on ff_hot pass the
check and give the same times, bands and codes for all 72 retargets as 479b053.

**The tracker's settled tap as a register.** TRACK at address 5 reads the tap count of the last
finished sweep in bits [3:0] (the taps below vctrl, so vctrl to one 25 mV tap) and in bit 4 whether a
sweep has finished since the last retarget or the start of a calibration. The bench reads it after the
reversed-band drift case and after each stale-table case and checks it against the model's vctrl to
one tap. On 479b053 the address reads 0, so both cases miss there. The reset test now reads address 5
too. A copy without the reset of the new bit reads `unknown_outputs = 2`.

**Cost.** In Yosys (read_slang, `synth -flatten`) snalp_ctrl goes from 7586 to 7724 cells and from 1362
to 1363 flip-flops, with no latch. A first form that cleared `reach` with a second indexed write came
to 7887 cells. One write per edge, with the value chosen by state, costs nothing over the tracker and
register changes. The logic bench has 127 cases and took 119.1 cpu_s and 82.7 wall_s
(`python3 benches/logic.py`, two jobs), against 120 cases, 111.1 cpu_s and 74.6 wall_s for 479b053
run just after it on the same machine. Most of the difference is the longer Verilator build of the
bench.

## The flow bench's check before placement

- **Failure.** In its first run on the synthesised netlist (outside CI, commit ae294a0's tree before commit), the check read the committed 5% derate as 4.99998% late at slow. It would have stopped a good flow before placement.
- **Cause.** The path reports' six digits leave a rounding residue in the ratio of the derated and bare delays.
- **Fix.** The derate is compared at the 0.01% to which it is printed, the same figure that `flow_derate` judges (`tests/test_flow.py`). The same run also showed the timing folder being made before the flow's folder was emptied, which lost it; the folder is now made after.
- **Run.** The bench on commit ae294a0 then went through the whole flow with the figures of the run without the check, and the derate patch stopped it after synthesis at 0% (CI of ae294a0).

## The detector's memory

- **Failure.** Past its linear range the detector gave no drive or the wrong drive. The detector bench on commit 4ac3003 (transistors, tt) found all 11 cases from -30% to +30% of frequency and at the ring's ends short or of the wrong sign: at +5% up was high 19.6% of the time and dn 13.8%, where the model's detector keeps dn high. The relock bench (ring and divider fitted) took 468 ns from N = 24 to 21 at tt with 5 cycles slipped, against 292 ns after the fix.
- **Cause.** In `pfd_ff` the pull-up Npq had its gate on clk, so q fell with its own input's falling edge. Each output lasted at most its input's high time, and the detector kept no state from one cycle to the next.
- **Fix.** Npq's gate takes q, as a weak keeper, so q holds until rst. The count and order of drawn devices are unchanged, so every seed keeps its mismatch. The spe bench at ff_cold then read 17.00 ps on the ten CI seeds, against 18.03 ps before.
- **Fit deck.** `fit_pfd.sp` then found no operating point, since the held states have none that ngspice finds, so its supplies ramp from 0 V with `uic`.
- **Model.** Next to the mended circuit the model's detector still caught an edge that the transistors lose just after a reset (for example an fb edge 143 ps after the resetting edge at ss_hot, where reset_ps is 84 ps), one cycle of drive too many near each slip and 10 to 12% of a case's drive. The flip-flops cannot set again until their reset line has fallen, about 2.1 reset widths after the resetting edge. The fit now measures that blind time (`benches/fit_blind.sp`) and the model ignores every edge within it. The detector bench then reads the drive within 0.24% of the model's at tt and 0.31% at ss_hot.
- **Whole loop.** The whole transistor loop at tt, from vctrl at N = 24's lock point in band 5 with N = 21 written (the ring 14% fast, `benches/lock.sp`'s drive, a development run of 520 ns on d9e0547), relocked in 292 ns by the model's measure with the settled error taken from its last eight cycles. It slipped no cycle, and vctrl rose to 0.414 V before settling at 0.380 V. In the CI of d9e0547 the detector rows are met at every corner with the drive within 0.31% of the model's.
- **Spread.** The spe bench on seeds 11 to 50 at tt (design state 58932f2546df) reads 30.68 ps at worst (seed 13, 0.20 V) and |mean| + 3 sigma of 31.6, 25.5 and 25.7 ps at 0.20, 0.35 and 0.50 V, against 31.18 ps and 31.2, 24.7 and 25.2 ps on the detector before its keeper. The keeper leaves the spread where it was, and the row stays open at three sigma.
