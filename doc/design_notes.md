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
