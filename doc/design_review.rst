Design review
=============

The plan was reviewed before any design work, by working concrete cases through it with reading and
arithmetic, and each fault that could be shown was kept with its failing case. DR1 to DR12 come
from the first review of the plan, DR13 and DR14 from a second one, DR15 to DR22 from a review of
the first loop and the revised plan, DR23 to DR34 from a review of the calibrated loop, DR35 to DR48 from a review of every row in CI, DR49 to DR51 from a reading of the bias block, DR52 to DR59 from a review of drift and retarget under a power manager, DR60 to DR67 from a review of the static phase error on every part, and DR68 from a review of the detector past its linear range. The table keeps each failing case,
its severity, the fix, the test or run that covers it, and where that stands now. A status names the
run that showed it. No finding eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - The header is a PMOS on vctrl, so the ring slows as vctrl rises. A conventionally wired pump
       (reference early drives the source) runs the control node to a rail, and calibration counts
       read backwards.
     - blocks lock
     - Kvco < 0 is stated once. The detector's ``up`` steers the pump's sink, and the band search
       takes the low taps as fast and uses the gain's magnitude.
     - ``lock_tt`` at tt; ``lock.wrong_sign_cycles`` at every corner; a logic-bench start-up case
       on each corner's fit
     - Met. On transistors at tt the loop locked from a 150 ps lead of the feedback with a hold of 0.85 ps, a drift of 2.1 ps and no miscount (``lock_tt`` as a whole-transistor run, CI of commit 904c670). In CI the lock bench's sign runs give 0 wrong-sign cycles of 18 to 19 judged, and the settling runs hold within 0.9 ps, at every corner (``lock``, two-run form). In the logic bench the start-up at each corner's committed fit leaves no reachable N with cal_fail (``logic``, model with the RTL).
   * - DR2
     - With C1/C2 = 16 and the sampling lag, the closed-loop -3 dB point is 1.4 to 1.9 times the
       crossover, so a loop budgeted on the crossover misses ``loop_bw_max``.
     - misses a row
     - Both definitions are held at every corner and N, with the crossover aimed at 7.5 MHz.
     - model bench ``bw_min``, ``bw_max``, ``pm_min``; ``tests/test_loop.py`` checks crossover,
       margin and -3 dB point against the closed forms of a second-order loop
     - Both definitions are held. The model bench prints ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` over N from the logic's band and code in the real-number model's calibration, the measured pump current and the true local gain: 7.33, 12.77 and 64.3 at tt, 6.71, 12.23 and 66.2 at ss_hot, 8.03, 13.57 and 59.4 at ff_cold (``model/bench.py``, model from schematic fits), and 7.04, 12.95 and 63.7 at ff_hot, now in CI at every corner.
   * - DR3
     - Eight bands of 12% cover 1.7 to 1.8:1 at one corner, but the ring's speed moves by about
       1.9 between ss_hot and ff_cold, so 4.0 or 6.0 GHz is lost at a corner.
     - blocks fmin or fmax
     - Bands of about 25% span, sized from the measured corner ratio r by
       e^s (1 + 7 (e^0.7s - 1)) >= 1.5 r.
     - ``osc`` at four corners prints ``fmin_ghz``, ``fmax_ghz`` and ``overlap_min_pct`` (the
       corner ratio, 1.88 on the first ring, is no longer printed)
     - Met at the four corners with the resized ring: fmin 2.56, 1.88, 3.73 and 3.62 GHz, fmax 9.75, 6.81, 14.10 and 11.71 GHz, overlap at least 42.4% (``osc``, ``signoff run`` in CI, schematic). The crossings are not run yet.
   * - DR4
     - A beta-multiplier unit current makes I0 R go as 1/(mobility Cox R), which moves the bandwidth
       out of its rows at ss_hot or ff_cold. The code formula had an off-by-one.
     - misses bw and pm rows
     - The pump's unit current is 0.5 VDD over a resistor of the filter's kind.
       code = clamp(round(Icp / I0) - 1, 0, 7).
     - model bench over N at four corners; ``tests/test_loop.py`` checks the code at 0, 7 and between;
       a logic-bench case with a known gain per band
     - Built. The code rule is the same in ``model/loop.py`` and the RTL (CODE_TARGET_Q8 = 23759, generated from the filter). The logic bench's known-gain case stores codes 0 to 7 exactly as ``loop.code_for_gain`` gives them (``logic``, model with the RTL). The pump's unit current is 0.5 VDD over a filter-kind resistor, and the fault ``fault-beta-unit-current`` (the unit current from the beta multiplier) lifts the -3 dB point to 15.99 MHz at ff_hot in the model bench (development run), which ``loop_bw_max`` catches. The unit current at the ss_cold crossing is still 0.39 of VDD over R (open, with the crossings).
   * - DR5
     - The header passes from weak to strong inversion across the window, so the local gain is 0.2
       to 2 times the chord over 0.25 to 0.45 V.
     - misses bw and pm rows
     - Each N's gain is measured at two taps 50 mV apart around its own lock point.
     - ``osc`` prints ``gain_ratio_max``; the model takes bw and pm at each N's lock voltage
     - ``gain_ratio_max`` is 1.03 to 1.06 at the four corners with the resized ring (``osc``, schematic). The logic measures the gain at adjacent taps 25 mV apart around each N's lock point, and the model takes bw and pm at the settled vctrl from the corner's own tuning table.
   * - DR6
     - The ring took a bias voltage that no block makes, and a voltage-fed bench misses the bias's
       corner law.
     - misses fmax
     - The ring takes ``ibias`` through its own diode, and ``osc`` feeds it from ``bias.sp``.
     - ``osc`` with ``bias.sp`` at every corner; ``lock_tt`` prints ``preset_freq_err_pct``, the
       ring's first-cycle frequency against the fit it was preset from
     - Built. ``lock_tt`` starts the ring within 0.77% of the frequency that the tt fit gives for its preset band and vctrl (schematic).
   * - DR7
     - In lock the net charge per cycle is near zero, so the sign of ten cycles started in lock is
       a coin toss.
     - proves nothing
     - Two ten-cycle transistor runs with the reference moved by +100 ps and -100 ps, judging only
       cycles at least 5 ps from the settled error, at least six of them.
     - ``lock.wrong_sign_cycles`` and ``lock.judged_cycles`` at every corner; a planted swapped pump
     - Met. Two ten-cycle transistor runs with the reference moved by +100 ps and -100 ps from the preset lock, judged about the settling run's settled error (1.7, 1.1, 0.6 and 7.0 ps). 0 wrong of 17, 20, 16 and 18 judged at tt, ss_hot, ff_cold and ff_hot, and the planted swapped pump reads 3 wrong of 3 at the checkpoint at every corner (``lock`` and its fault, CI of 8055f10, transistors).
   * - DR8
     - In lock, fb sits near the reference edge where the Gray count is sampled, so four exact
       windows in a row come about one time in sixteen.
     - lock late or chattering
     - The count is sampled on the reference's falling edge.
     - a logic-bench case dithering fb by +-40 ps: lock within five windows, held for 100
     - Met in the logic bench: the count is sampled on the reference's falling edge, and with fb dithered by +-40 ps the logic locks within five windows on each of eight restarts and holds for 100 windows (``logic``, tt fit). ``fault-lock-sample-edge`` (the rising edge) misses that case, and signoff's fault run checks it.
   * - DR9
     - N written halfway through a band's count halves the measured gain and the stored codes.
     - blocks lock until a recalibration
     - The sequencer owns P, S, band, code and tap while it calibrates; a new N is held and applied
       after, with a readable busy bit.
     - logic-bench cases writing N at the first, middle and last cycle of a count and during the
       lock wait
     - Met in the logic bench: N written at the first, middle and last cycle of a count and during the ladder's settling wait leaves the table equal to an uninterrupted calibration, N reads the old value while busy, and the held N is applied exactly once (``logic``, tt fit).
   * - DR10
     - Near vctrl = 0 V the sink is in triode, and an unbounded replica servo shrinks the source to
       match, so the loop cannot pull back from the rail.
     - blocks lock from a rail
     - The amplifier trims the source only within a bounded range around its fixed bias.
     - pump sweep 0 V to VDD printing the lowest source and sink currents outside the window; a
       transistor lock run from vctrl = 0 V in the top band
     - Bounded trim built. At code 7 the lowest source current below 0.20 V is 15.4, 12.8 and 19.4 uA and the lowest sink current above 0.50 V is 27.9, 22.1 and 36.7 uA at tt, ss_hot and ff_cold (``benches/dev/cp_static.py``, schematic). The lock run from vctrl = 0 V is not run yet.
   * - DR11
     - From N 16 to 24 with ss_hot passives and the loop near 6 MHz, the eight held cycles end
       after 600 ns.
     - misses relock
     - R C1 stays near 80 ns, the loop gain no longer follows the corner, and the stored codes
       include the lock tap for a preset.
     - ``model.relock_max_ns`` over all 72 retargets at every corner
     - Met in the model. R C1 is kept at 80 ns, and the model bench times all 72 retargets on each corner's own table and on that table moved by the drift measured at the far supply and temperature (``model.relock_max_ns``, figures in the README).
   * - DR12
     - Whole-deck runs of about 400 BSIM-CMG devices at 1 ps may pass CI's 30-minute aim.
     - margin risk
     - Time a 20 ns slice at tt, print each bench's wall time, preset vctrl from the fit.
     - ``benches/dev/profile_cycle.py``; every bench prints ``wall_s`` into the CI log
     - A whole-deck reference cycle is 1346 steps at the 3 ps maximum step, 3.5 to 4 Newton iterations a step, and 34 to 35 s of one core at tt, ss_hot and ff_cold (``benches/dev/profile_cycle.py``, 584 transistors). The comparator takes the top to 686 transistors; ``lock_tt``'s 61 cycles and two start-ups took 2476 s in CI. Every bench prints ``wall_s``, and the README gives CI's total.
   * - DR13
     - The band table is measured at one supply and temperature. When the supply rises or the ring
       warms, the header needs a higher vctrl for the same frequency, so a stored band can put the
       lock point outside the window after a retarget, and a recalibration takes about 360 us
       against the 600 ns allowed for relock.
     - blocks lock after a retarget
     - The logic watches where the loop settles and keeps a band correction that every retarget
       applies. The relock and bandwidth benches also run with a table made at the opposite supply
       and temperature.
     - oscillator run at tt across supply and temperature (the vctrl shift of one band at 5.0 GHz);
       relock on a table from the opposite corner
     - Met in the model. Measured on the ring, the 5.0 GHz point moves +97, +125, -189 and -130 mV from tt, ss_hot, ff_cold and ff_hot to the far supply and temperature (transistors, run by the model bench at its corner). The logic learns the drift in lock and moves an N that leaves the window to the band nearest mid-window: with the tt table run at ff_hot, N = 20 leaves band 4 at 0.519 V in one retarget (``logic``, stale-table case), and every retarget on the drifted tables settles (``model.relock_max_ns``). A recalibration takes about 1.1 ms.
   * - DR14
     - A loop that sits 1% off frequency with vctrl at a rail reads 63 or 64 in every 64-cycle
       window, so a rule of "a window off by 2 or more" never reports the loss of lock.
     - loss of lock unreported
     - While locked, the count error is accumulated across windows, and loss of lock is declared
       when the total reaches 2 either way.
     - a logic-bench case with a constant 1% frequency error
     - Met in the logic bench: with the ring 1% fast at vctrl = VDD, loss of lock is declared two windows after the ramp, and with the pump cut off and the ring 1% fast, after three windows (``logic``, tt fit).
   * - DR15
     - The ring and its buffer drew 34 uW, 44 times under the oscillator's budget, and the thermal bound at that power already gave about 2.4 ps.
     - misses random_jitter
     - Build the noise budget first and size the ring from it: at most 2.5 ps estimated at the worst corner, within 1.5 mW.
     - ``model.rj_ps`` at four corners; phase noise by source (``doc/phase_noise_tt.png``)
     - Met by estimate. The first cut gave 28.5, 20.9, 31.6 and 25.4 ps at tt, ss_hot, ff_cold and ff_hot, 28 ps of it from the ring's bias mirror. With the ring at 16 times the first cut and its fixed current from a resistor the estimate is 2.22, 2.18, 2.24 and 2.39 ps (``benches/noise.py``, model from schematic sensitivities), and ring and buffer draw 0.48 mW at tt. In CI the model bench gives 2.16, 2.12, 2.06 and 2.35 ps (``model.rj_ps``, estimate).
   * - DR16
     - In lock the count is 64 wherever vctrl sits, so band tracking had no signal.
     - blocks band tracking
     - A clocked comparator with gate-only inputs compares vctrl with the ladder's selected tap, and the logic steps the tap to find vctrl and moves a band correction when it leaves 0.25 to 0.45 V.
     - logic-bench stale-table cases; the comparator's offset over ten seeds
     - Built. ``vcmp.sp`` has at most 10.45 mV offset over ten seeds at tt, ss_hot and ff_cold across 0.20 to 0.50 V, 0.30 uV of kickback at 250 MHz and 6.4 pA into vctrl at ff_hot, and draws 3.2 uW (``benches/dev/vcmp_check.py``, schematic). The tracker reads where vctrl sits to one tap, and the stale-table cases pass (``logic``).
   * - DR17
     - With C1/C2 = 16 the crossover window common to every corner was 6.0 to 8.45 MHz, narrower than the low codes' steps.
     - misses loop_bw_min or loop_bw_max
     - C1/C2 toward 40 with R C1 kept, the target at the window's geometric centre, the code by where its predicted crossover falls, the gain at adjacent taps over 8192 cycles.
     - ``model.bw_min_mhz`` and ``bw_max_mhz`` over every corner and N; unit tests of the code rule at the window's edges
     - Built. C2 is 0.27 pF (C1/C2 = 40), and the window is 6.16 to 9.38 MHz (``python3 model/loop.py window``, model). The rule's prediction on the first ring's tables has its thinnest margin at ff_cold, N = 23 (-3 dB point 14.61 MHz), so finer low code steps would add margin. In CI the model gives 6.71 to 13.57 MHz over every corner and N, with at least 59.4 degrees (``model``).
   * - DR18
     - The bandwidth rows would reprint the gain the logic stored.
     - the rows prove nothing
     - The model takes the logic's band and code, and the true local gain from the corner's own tuning table at the settled vctrl.
     - a unit test with stored and true gain 8% apart
     - Met. ``loop.bandwidth_over_n`` takes the gain from the corner's table at the settled vctrl, and the model bench does the same at the vctrl where the real-number model settles, with the pump's measured current and the divider's delay (``tests/test_loop.py``, ``tests/test_model_bench.py``). The model bench runs in CI at every corner.
   * - DR19
     - The ladder needs 1.5 us and more on the filter, so it cannot preset a retarget within 600 ns.
     - misses relock
     - Relock designed from the time-domain model with the RTL in it: band choice, band correction, and a raised code for the first cycles where it helps.
     - ``model.relock_max_ns`` over all 72 retargets at every corner and on a stale table
     - Met in the model without a preset (``model.relock_max_ns`` at every corner, own and drifted tables, figures in the README). The band choice uses every band's own lock tap, because a band's step in vctrl ranges from 140 to 240 mV at ss_hot to far less at ff. A raised code made the worst case slower (488 to 500 ns at ss_hot), so ``RELOCK_BOOST`` is built and left at 0.
   * - DR20
     - lock_tt took the settled value as the mean of the last eight cycles, so a loop still drifting passed.
     - a lock bench proves less than it says
     - Lock runs go on to a cycle bound and print the drift over the last eight cycles, which must be under 5 ps.
     - ``drift_ps`` of ``lock_tt`` and the lock bench
     - Met. The drift is the change of the mean between the last two groups of eight cycles, and the settling runs of ``lock_tt`` and the lock bench run 64 cycles and fail at 5 ps or more. The whole-transistor settling run at tt drifted 2.08 ps over 61 cycles (``lock_tt`` before its two-run form, CI) and 2.12 ps over 56 (``benches/lock.py --settle transistor``). The drifts of the CI runs are in the README.
   * - DR21
     - A whole-deck reference cycle costs about 34 s of one core, and the lock and agree benches hold about 140 such cycles a corner.
     - margin risk against CI's limit
     - Profile a cycle and make it cheaper where that costs no accuracy, run the sign runs first so a wrong sign ends the bench, drop the oscillator bench's reruns of other corners, and keep CI within 60 minutes on 8 cores.
     - ``wall_s`` per bench; CI's total in the README
     - Built, with DR23. The profile found no cheaper deck of equal accuracy: a 4 ps step moved the phase error by 4.2 ps, KLU saved about 3%, and ngspice's ``snload`` cannot restore a state with OSDI devices, so runs cannot share a start-up. The oscillator bench's reruns are dropped, the sign runs stop at a checkpoint two cycles in when the sign is wrong, the settling run goes beside them, and ``lock_tt`` takes the two-run form. With the lock and model benches and both their faults in it, CI took 5858 s (spec 3634 s, faults 2196 s), 38 minutes over budget. The agree bench (40 to 49 minutes a corner) stays out of CI (open items ``model_phase_step``, ``model_n_step``, ``ci-run-time``). With the spur bench added, the CI run of c2f5a23 took 5838 s for the spec check alone and passed 120 minutes, so the spur bench runs outside CI until it is cheaper (open item ``ref_spur``). With the whole deck started from a pinned operating point and the other cuts of DR23, the CI of commit 8055f10 held every row but the flow's, agree, spe and spur included, in 3702 s. That is within the 90 minutes of DR23's budget, but over the 60 minutes aimed at here.
   * - DR22
     - The divider and /2 are counted only at the ring's fastest, but calibration clocks them at band 0 with vctrl near VDD.
     - blocks calibration
     - The div and out benches also count at the ring's slowest.
     - ``div.count_err`` and ``out.div2_err`` at both ends of the ring's range
     - Built. ``out`` counts the /2 at both ends in CI. ``div`` counts N = 16 to 24 at the slow end only outside CI (``make divends``), because that count takes 30 to 60 minutes a corner at a 1 ps step: no miscount at ff_hot (ring at 3.12 GHz) or ss_hot (1.79 GHz), and the /2 none at either end there (development runs, transistors). The divider's slow end stays to be made cheap enough for CI.

   * - DR23
     - A whole-deck reference cycle costs 32 to 38 core-s and the 16 ns bias start-up as much per ns,
       so every row in CI with its faults needed about 58,000 core-s, and runs repeated one another.
     - blocks the release
     - A core-second budget for each bench, printed as ``cpu_s`` beside ``wall_s``: the whole deck
       started from a pinned operating point, presets from a parked search, ring curves from
       plateaus, the logic and the relocks on Verilator, debug-mode figures as make targets, a
       fault's logic run ended at its first failed case, and the limits' rows longest bench first.
     - ``cpu_s`` and ``wall_s`` of every bench; CI's total in the README
     - Built, with each saving measured at tt in development runs: lock 1568 to 890 core-s, lock_tt
       1088 to 693, osc 270 to 90, div 416 to 224, out 436 to 156, the model bench 770 to 581 before
       the seeds' currents were added, the logic bench 1464 to 154 with twice the cases, the swapped-pump
       fault 454 to 234. The CI of commit 8055f10, with every row but the flow's in it, took
       3702 s (spec 2776 s, faults 903 s, 25,674 core-s as the benches print them). The table is in the README.
   * - DR24
     - The pump's current spreads -26% to +90% over ten seeds at 15 mV, and calibration measures only
       the ring's gain.
     - misses bw rows on many parts
     - The unit current is set by four copies of the pump's own sink unit held at VDD/2 across a
       filter-kind resistor, so no near-threshold copy sets it. The model bench measures the pump's
       current at every code over the ten seeds.
     - model bench ``icp_spread_pct``, ``bw_min_seeds_mhz``, ``bw_max_seeds_mhz``, ``pm_min_seeds_deg``
       (the project's own rows)
     - Open after three recorded attempts. At tt the spread went from -33% to +68% to -39% to +22%.
       ``bw_min_seeds_mhz`` reads 5.66, 5.27, 6.27 and 5.43 MHz and ``bw_max_seeds_mhz`` 14.15, 13.23,
       15.53 and 13.57 MHz (tt, ss_hot, ff_cold, ff_hot; CI of 8055f10, model at transistor operating
       points). The low seed's source comes from the replica's units and the bias block's copies. A
       replica of two units a side gave -24% to +25% at tt and broke the seeds' operating points at
       ff_cold, so it was not taken in (design notes).
   * - DR25
     - The source gives 57% more charge than its DC current on a 100 ps dn pulse, while the model
       and agree assume DC current times width, and agree only steps N up.
     - relock and model_n_step prove less
     - The servo matches the source on an always-on replica and sees vctrl through a 100 ns
       low-pass, and a follower holds the idle node. Agree's N step drives the sink and its phase
       step the source.
     - pump bench ``sink_charge_err_pct``, ``source_charge_err_pct`` at four corners; agree
     - Met. Sink and source within 1.8 and 2.1% at tt, 2.1 and 3.3% at ss_hot, 2.9 and 4.6% at
       ff_cold, 1.2 and 2.2% at ff_hot (pump bench, CI of 8055f10, transistors). Agree's N step drives
       the sink and its phase step the source, 1.8 to 6.7% (same CI).
   * - DR26
     - Single-device mirrors in the servo hold the idle node up to 100 mV off vctrl, so the static
       phase error is 46.7 ps at tt and 57.2 ps at ff_hot.
     - misses static_phase_error
     - The idle node is held by a follower and the matching kept on the replica. Each control voltage
       is its own run, at the corner's own code.
     - ``spe`` at four corners
     - Met. 12.1, 21.4, 15.7 and 18.2 ps (tt, ss_hot, ff_cold, ff_hot; spe, CI of 8055f10,
       transistors), with the idle node up to 62 mV off vctrl. The sign runs now judge about the
       settling run's settled error (7.0 ps at ff_hot), as the ``lock_sign`` row defines it.
   * - DR27
     - Six faults in the logic, one of which turns a tile in the /2 mode into a 4.0 to 6.0 GHz tile.
     - misses bw and relock after an error; an overclock
     - The held N that fails reloads the N in force, the drift clear wins over a sweep, entries only
       where two counts bracket the target, strobes in a command register of their own, a code for
       every band and N, and the bench checks band and code against a table it works out from each fit.
     - logic bench cases; a retarget that loads the previous N's code must fail it
     - Met. 120 cases, 0 failures (logic bench on Verilator, development run on the committed fits).
       A throwaway copy that loads the previous N's code failed ``lock_ss_hot_n17`` (design notes).
   * - DR28
     - The ring moves about 19 MHz per mV of supply, twice its tuning gain.
     - no row binds it
     - The datasheet gives the pushing and the supply noise the ring needs.
     - osc bench ``kvdd_mhz_per_mv``; the model's step response
     - Measured, no row binds it. The ring pushes 19.4, 16.3, 21.6 and 15.2 MHz/mV at its lock point
       for 5.0 GHz (tt, ss_hot, ff_cold, ff_hot), so a 10 mV supply step gives 637, 633, 631 and
       543 ps of peak phase error at N = 20, and 0.47 to 0.55 mV uses up the 30 ps held in lock (model
       bench, development runs of commit fc0959a, ring on transistors). The supply must be regulated
       or the ring referred to VDD, beyond the specification.
   * - DR29
     - The debug-mode figures came from runs too short for a mode without a servo.
     - the datasheet's debug figures mislead
     - Debug-mode runs hold each point for at least 100 cycles and print the idle node's voltage, as
       make targets outside CI.
     - ``make spe-debug``, ``make spur-debug``
     - Run at tt: 63.6 ps and -56.2 dBc, idle node up to 0.31 V off vctrl (development runs,
       transistors, 3155 and 3541 cpu_s). Not run at the other corners.
   * - DR30
     - The bench shares did not add up to the budget, and a fifth fault leaves each rerun one core.
     - misses the 90-minute bar
     - Shares restated from measured runs, four faults, steps by a convergence check on the printed
       figure.
     - CI's wall time and ``cpu_s`` table
     - See the README's run-time table. Steps checked: osc 3 ps, div min(2 ps, period/50), out 2 ps,
       whole deck 3 ps (4 ps gave one wrong-sign cycle at ff_cold).
   * - DR31
     - Averaging the pump's current with parallel instances costs about 25 core-s of CI a transistor.
     - blocks the seed rows or the budget
     - Topology first: the sink unit's own copies set the unit current. The beta-multiplier fault is
       kept as the same slip on the new bias.
     - model bench seed rows; ``fault-beta-unit-current``
     - Built. The bias and pump grew by 48 transistors. The fault lifts ``bw_max_mhz`` to
       16.14 MHz at ss_hot and 15.05 MHz at ff_hot (model bench, CI of 8055f10), a thin catch.
   * - DR32
     - ``lock_count`` read 0 when a sign run was cut before its count.
     - a row proves nothing
     - Both sign runs go to ten cycles in a clean run, and a missing count fails the bench.
     - ``tests/test_lock.py`` with a cut run
     - Met (unit test).
   * - DR33
     - Keeping only bracketing entries drops ss_hot N = 20 and ff_hot N = 21.
     - blocks logic_failures
     - Step one tap towards the crossing and count again, failing only at the window's ends.
     - logic bench cases on the ss_hot and ff_hot fits
     - Met. ss_hot N = 20 gets band 6, code 5, tap 5, and ff_hot N = 21 band 2, code 3, tap 7 on the
       fits of commit 8a87134 (logic bench, development run).
   * - DR34
     - Holding the trim while a switch is on leaves the idle node floating, and trains of long dn
       pulses then give up to +190% charge.
     - relock and the model's source side prove less
     - A unity-gain follower holds the idle node at vctrl through every pulse, and the matching servo
       works on a replica of its own.
     - pump bench with single pulses and trains at 25% to 95% of the period
     - Met. Trains and single pulses within 2.2% at tt and ff_hot, 3.3% at ss_hot and 4.6% at
       ff_cold (pump bench, CI of 8055f10, transistors).
   * - DR35
     - The bandwidth at a seed's pump current took the mean of sink and source, while in lock the
       weaker side's longer pulse sets the gain, so the seed rows read about 15% high.
     - the seed rows read better than the part
     - The lowest bandwidth and the margin take the weaker side's current at the lock point, the
       highest bandwidth the stronger side's, at every seed and at the nominal pump.
     - ``tests/test_pump_seeds.py`` and ``tests/test_model_bench.py`` with unequal sides in both
       orders; model bench seed rows
     - Built. Every N is evaluated at each side's current. On the seeds the lowest bandwidth falls to 5.05, 4.74, 5.33 and 4.74 MHz and the highest rises to 15.13, 13.92, 16.76 and 14.58 MHz (tt, ss_hot, ff_cold, ff_hot), and the nominal rows move by at most 0.07 MHz (model bench, development runs of commit fc0959a, model at transistor currents). The seed rows stay open for the loop's gain on every seed.
   * - DR36
     - The pump-charge rows ran code 3 across the middle of the window only, while ss_hot runs code 7
       at the top of N, where a long pulse carries vctrl near a rail.
     - relock and agree prove less at the window's ends
     - The pump bench also runs each corner's highest code from both ends of the window outward, with
       its DC table from 0.05 to 0.65 V, and the charge rows hold the worst over both codes.
     - pump bench at four corners
     - Built. The highest stored codes are 3, 7, 3 and 4 (tt, ss_hot, ff_cold, ff_hot). The sink's end is met after its third attempt: the idle follower's output mirrors at 12 fins and 200 fF on each cascode gate give 2.57, 1.41, 3.76 and 4.13% (pump bench, development runs on a copy of commit 890068c with the change, transistors). The source's end stays open after three attempts at 7.44, 9.40, 5.01 and 8.77%: above 0.50 V its cascode and stacks have under 150 mV between them at 0.665 V, its current follows the trim, and the trim holds its start value through a pulse while the DC table is taken with the servo settled (design notes).
   * - DR37
     - The sign runs were judged about a settled error that nothing bounded, and the six judged cycles
       could all come from one run.
     - a row proves less than it says
     - A project row holds the settled error within 25 ps, and another holds each sign run to at
       least three judged cycles.
     - ``tests/test_lock.py`` with a large settled error and a run judged once; lock bench at four
       corners
     - Built. ``lock_settled_err`` and ``lock_sign_judged_each`` are project rows. At ff_hot the settled error is +7.02 ps and the weaker sign run judges 8 cycles (lock bench, development run, transistors and fitted ring).
   * - DR38
     - The unit current follows VDD, so a part calibrated at one end of the supply runs about 10% off
       its pump current at the other, and the model's drifted case moved only the tuning.
     - the bandwidth rows after a drift are unjudged
     - The drifted case scales the pump with its supply, with the bandwidth rows on the drifted table
       as project rows.
     - model bench drifted rows
     - Open, for the loop's gain on every seed and after drift.
   * - DR39
     - In debug mode the idle node floats, so the debug figures may follow the bench's hold length.
     - the datasheet's debug figures describe the bench
     - Two hold lengths must agree within 10%, or debug mode parks the idle node at a fixed level.
     - ``make spe-debug`` and ``make spur-debug`` at two hold lengths at tt
     - Closed. Debug mode parks the idle node at VDD/2 through a divider that ``amp_en`` low switches
       in (commit 2295ca1). On that design at tt, spe in debug mode reads 27.63 and 27.42 ps at 50 and
       100 cycles (0.7% apart) and the spur -70.74 and -70.95 dBc (2.4% of the sideband's amplitude
       apart), within the 10%; before the park the spur at 100 and 200 cycles was 10.2% apart. The
       datasheet says that the idle node is parked and that the figures do not follow the hold. Two
       debug runs still move after their extension and are marked so in the datasheet (spe at ff_cold,
       1.16 ps; the spur at ss_hot, one seed by 4.36 dB) (``make spe-debug`` and ``make spur-debug``,
       transistors, design notes).
   * - DR40
     - A band that calibration rejected for its gain comes back through the band correction.
     - misses bw rows after a drift
     - Clear ``reach`` for that band; a bench case on the reversed-band fit.
     - logic bench case
     - Met. A band that fails its gain check leaves ``reach``, and the reference table does the same. The case ``band_correction_gain_checked`` on the reversed-band fit passes, and it missed on the RTL before the repair (development run in the design notes). The logic bench passes 127 cases with no failure (CIs of commits c3ff655 and ae294a0, model with the RTL).
   * - DR41
     - A retarget on the edge where the band tracker ends its sweep writes a wrong drift.
     - relock and bandwidth at the next retarget
     - Disable the tracker on the edge that applies a valid N; a bench case on that edge.
     - logic bench case
     - Met. The tracker stops on the edge that applies a valid N. ``retarget_on_sweep_end`` passes, and it missed on the RTL before the repair, where the drift went from 1 to -2 (development run in the design notes; CIs of commits c3ff655 and ae294a0).
   * - DR42
     - A loss of lock clears cal_fail, the held-write cases miss the window's edges, two checks cannot
       fail, and several retargets are not checked against the model's table.
     - the bench can pass a wrong band or code
     - cal_fail cleared only by a good N or a finished calibration, offsets from the settle and window
       lengths, ``pins_match`` after every retarget, and checks that can fail.
     - logic bench
     - Met. cal_fail survives a loss of lock (``loss_keeps_cal_fail``), the held writes land on the window's edges, ``registers`` and ``ctrl_starts_nothing`` can fail, and band and code are checked against the model's table after every retarget and for every reachable band. A patch that keeps the previous N's code failed the bench at its seventh case (development runs in the design notes; CIs of commits c3ff655 and ae294a0).
   * - DR43
     - spe and spur start with ``uic`` and measure after a few cycles, so a slow settling of the trim
       can read as offset.
     - spe and spur figures may carry the start-up
     - Each bench prints its figure's change between its last two windows, extends a run once where
       it exceeds 0.5 ps or 0.5 dB, and fails a run still moving.
     - ``tests/test_spe.py``; spe and spur logs in CI
     - Built. The check found the unit-current servo in the bias block swinging at ff_cold and ff_hot
       (phase margin -5 and 6 deg), 5.9 and 4.7 ps and 39.2 and 6.7 dB between the last two windows in
       the CI run of commit aa97904. With the servo repaired (DR49) and each run started from an
       operating point of the bias block and the parked pump, the largest changes are 0.09, 0.06, 0.41
       and 0.10 ps for spe and 0.04, 0.38, 0.25 and 0.07 dB for the spur (tt, ss_hot, ff_cold,
       ff_hot, CI of commit 216fd74, transistors), and no run is extended. A run still moving takes
       the worse of its last two windows.
   * - DR44
     - A pump gain measured through the filter capacitor's ramp reads Icp / C and brings in the R C
       spread.
     - breaks rows met today
     - A measured gain must read the resistor's step against the taps, through a force input.
     - a short transistor bench of that sequence; model seed rows
     - Open, for the loop's gain on every seed and after drift.
   * - DR45
     - One code serves both sides, so only the spread that the sides share can be removed by a
       measurement or a degeneration.
     - the seed rows stay out of reach by the routes listed
     - The spread is split into a common part and a side ratio, each budgeted on its own.
     - model bench common spread and side ratio
     - Open, for the loop's gain on every seed and after drift.
   * - DR46
     - The charge rows extended as first planned cannot be met, because the DC curve under the
       resistor's step moves a code-7 current by up to 39%.
     - a row met today would fail for the wrong reason
     - Each pulse is judged against the DC current integrated along its own vctrl, and the model's
       pump takes its current at the instantaneous vctrl.
     - pump bench; ``tests/test_pump_measure.py``
     - Built. Every pulse is judged against the DC current integrated along its own vctrl (``tests/test_pump_bench.py``), and the model's pump takes each step's current at the vctrl of its middle, within 0.3% of the integral (``tests/test_rnm_models.py``).
   * - DR47
     - A 2x run under the configuration's one name empties the 1x report, and a later design change
       leaves the datasheet mixing designs.
     - the datasheet mixes designs
     - The configuration is named after its wire load, every run the datasheet reads carries the
       state of ``netlists/`` and ``rtl/``, and the generator refuses mixed states.
     - ``make datasheet`` refusing a mixed set in a unit test
     - Built. The configuration is ``snalp-$wires``, the stamp is ``benches/design_state.py``, and ``tests/test_datasheet.py`` shows a mixed set refused. The datasheet's 1x report is the spec check in the CI of ae294a0, and its 2x run (commit a3528f9), crossings, power run and debug runs at tt (clean clone of ae294a0) are all of design state ``4bdc79d33ec5``; at 2x the static phase error at ss_hot (27.61 ps) misses, and every other row met at 1x is met at 2x but the flow's four, which that run did not hold. These runs give the same figures as their runs on design state ``f963aa923cda``, before the logic's repairs.
   * - DR48
     - A set_max_delay between clocks in asynchronous groups is dropped in OpenSTA, and fb runs near
       990 MHz during acquisition.
     - the flow's slack rows prove less
     - No clock groups on the crossing, fb at its fastest, and a flow bench that fails with no timed
       crossing path.
     - flow bench
     - Met. The SDC bounds the crossing with ``set_max_delay -ignore_clock_latency`` and ``set_false_path -hold``, with no clock groups, and times fb at 1010 ps (``tests/test_flow.py`` holds it against the fastest committed fit). The flow bench fails when any of the 16 Gray capture registers ends no max-delay path from fb (``tests/test_flow.py``), and it timed all 16 at both corners on the routed logic, with 0 violations, 40.47 ps of setup slack (slow) and 20.59 ps of hold slack (fast) at the worse corner, and the derate read back at 5.00% (CI of commit ae294a0, flow bench). ``fault-flow-derate`` was caught there by ``flow_derate``.
   * - DR49
     - The unit-current servo's poles at ``ga``, ``iunit`` and ``x`` sit within a decade, so it has 16
       degrees of phase margin at tt, 6 at ff_hot and -5 at ff_cold, and ``iunit`` swings near
       900 MHz at some seeds, which spe and spur read as unsettled figures.
     - a bias loop that oscillates; two rows' figures unsettled
     - At least 45 degrees and 10 dB at every corner and seed with the pump's real load, the loop cut
       without changing its loading. 400 fF with 1 kohm at ``ga`` puts a zero under the ``iunit``
       pole.
     - bias bench rows ``bias_servo_phase_margin``, ``bias_servo_gain_margin``,
       ``bias_replica_phase_margin``; ``spe_settled``, ``spur_settled``
     - Met: 74.5 degrees and 42.0 dB at the worst corner and seed (ff_cold), the replica servo 80.6
       degrees or more (bias bench, CI of commit 216fd74, transistors). ``spe_settled`` and
       ``spur_settled`` are met at every corner in the same run (DR43).
   * - DR50
     - A start judged against the run's own last value, and timed from t = 0, passes a bias that never
       arrived.
     - a start row that proves nothing
     - The copies' current (from ``x`` and the resistor) against a DC operating point of the same
       deck, timed from VDD at 99%, a run still drifting by more than 0.1% over its last 100 ns fails,
       and the start-up device's steady-state current is printed.
     - bias bench rows ``bias_start_fast``, ``bias_start_slow``, ``bias_startup_current``;
       ``tests/test_bias_measure.py``
     - Met: 45.9 ns at the worst on a 100 ps ramp and 4.0 ns on a 1 us ramp (both at ss_hot), ``Ns1``
       at most 3.1 nA (bias bench, CI of commit 216fd74, transistors).
   * - DR51
     - The core's ln K term stood near its offset's sigma, and the servo's tail and ``ibias_amp``
       copied the core, so the tail spread 0.77 to 5.09 uA over the seeds at ff_cold.
     - the bias may not start; margin and slew set by mismatch
     - The tail is a resistor (60 kohm), and the core is K = 16 of four instances a device.
     - bias bench rows ``bias_tail_min``, ``bias_tail_max``, ``bias_core_min``
     - Met: the tail 1.95 to 3.54 uA and the core 0.94 to 3.47 uA over every corner and seed (bias
       bench, CI of commit 216fd74, transistors).
   * - DR52
     - The drifted table takes tt to 0.735 V and 125 C, where supply and heat partly cancel, so it is
       not the worst drift that one die sees.
     - the relock row unjudged where it fails
     - Drifted tables both ways at every corner: calibrated where the ring is slowest and run where
       it is fastest, and the reverse.
     - model bench relock on both drifted tables
     - Open, for the band recovery.
   * - DR53
     - The band tracker runs only in lock, so a stored band that no longer reaches is never corrected
       and the loop stays unlocked for as long as that N is held.
     - a retarget that never locks within the operating range
     - Out of lock with vctrl past an end tap for a set count, step the band away from the pinned end,
       measure again and store the band that reaches; in lock, store the reading as a correction for
       the next write of N.
     - logic bench cases on tables scaled by the supply pushing
     - Open, for the band recovery.
   * - DR54
     - The lock flag is a frequency count that rises 1024 to 1536 ns after a retarget, and it rose in
       the stale-table runs while the phase error stood at 1.5 to 1.9 ns.
     - a tile clocked off frequency while told the clock is good
     - The STATUS lock bit is qualified by the phase and rises within 256 ns of the relock.
     - lock cell bench at every corner; logic bench cases on the bit's latency
     - Open, for the phase-qualified lock bit.
   * - DR55
     - The flag cannot rise within 256 ns of the relock while the lock detector needs four 64-cycle
       windows.
     - the bound of DR54 unreachable as planned
     - Keep the windows for the internal lock; build the STATUS bit from a short frequency check
       restarted at the retarget and eight clean cycles of the phase cell.
     - logic bench: the STATUS bit's latency over the 72 relocks
     - Open, for the phase-qualified lock bit.
   * - DR56
     - A delayed reference edge sampling ``up`` and ``dn`` sees one sign of error only, and no fixed
       delay fits every corner's reset width.
     - the flag blind to half the errors, or never set
     - Sample ``up`` XOR ``dn`` at the leading edge of either, delayed by at least 25 ps with margin.
     - lock cell bench at every corner, errors of both signs inside and outside the window
     - Open, for the phase-qualified lock bit.
   * - DR57
     - Stepping to a faster band at once in lock overclocks a live tile (about +22% at ss_hot).
     - tile timing failures and a chattering flag
     - In lock a reading past an end tap is stored as a correction and applied at the next write of N.
     - logic bench case on the other drifted table
     - Open, for the band recovery.
   * - DR58
     - Stepping toward the end where vctrl is pinned is backwards on the band index.
     - recovery that fails where a band reaches
     - Above the top tap step to band - 1, below tap 0 to band + 1.
     - logic bench cases in both directions
     - Open, for the band recovery.
   * - DR59
     - A recovered band stored with its measured tap breaks the drift frame, and no relock after a
       recovery or right after calibration is timed.
     - recovery that repeats; a relock row that never sees its case
     - Store the recovered band with its calibration-frame tap; time the first write of every N after
       a calibration.
     - model bench and logic bench relocks on both drifted tables
     - Open, for the band recovery.
   * - DR60
     - The static phase error is met on the CI's ten seeds only: over 40 more seeds at tt the worst is
       31.18 ps and three sigma 31.2 ps.
     - a binding row met on a lucky set of parts
     - Design for 25 ps at three sigma, and run 40 more seeds at two corners outside CI.
     - ``spe.py --seeds 11 ... 50`` at tt, outside CI (``make spe-seeds`` not built yet); spe rows in CI
     - Open, for the static phase error on every part (``spread-spe-tt``): at tt 30.68 ps worst and
       31.6 ps at three sigma over seeds 11 to 50 (spe bench, design state 58932f2546df, transistors);
       other draws fail at ss_hot, ff_cold and ff_low_hot.
   * - DR61
     - At the lowest code the static error is a fixed charge per cycle, up to 45.35 ps at
       ff_cold_rc_high.
     - a crossing row missed by 20 ps
     - Split the error into fixed charge and mismatch, and balance the fixed charge at the switches.
     - ``crossing_spe`` rows in CI
     - Open, for the static phase error on every part.
   * - DR62
     - At the window's top on the low supply the source's stack is out of headroom (30.49 ps at
       ss_hot_rc_low).
     - a systematic error at one end of the window
     - Give the source its headroom at 0.50 V and 0.665 V, or show it out of reach.
     - spe at 0.50 V at ss_hot and ss_hot_rc_low
     - Open, for the static phase error on every part.
   * - DR63
     - The replica drains into ``rep`` while the on units drain into the summing nodes, one switch drop
       away, and the servo's offset adds to it.
     - the window's top cannot meet 25 ps at three sigma as planned
     - The replica sees the on units' drain voltage at every code, and the servo's input pairs are
       averaged.
     - spe at 0.50 V at ss_hot and ss_hot_rc_low at the highest stored code
     - Open, for the static phase error on every part.
   * - DR64
     - A three-sigma check at N = 20's code at four corners leaves out the cases that set the row.
     - the design declared done on cases that do not set the row
     - The figure is abs(mean) plus three times sigma at its 90% upper bound, over the four corners,
       ss_hot_rc_low and ff_cold_rc_high; ``crossing_spe`` takes ff_low_hot.
     - ``make spe-seeds``; ``crossing_spe``
     - Open, for the static phase error on every part.
   * - DR65
     - The spe bench's straight line through -15 and +15 ps misses the kink at zero offset and reads
       short on the weaker side's branch.
     - the bench reads better than the part in the tail
     - A second short run brackets a zero that falls away from zero offset on its own branch.
     - spe bench unit tests with unequal slopes in both orders
     - Open, for the static phase error on every part.
   * - DR66
     - The rule for the shared charge is stated against the reset width, where a fixed charge gives
       Q / Icp whatever the reset width, and dummy switches add capacitance on the summing nodes.
     - an attempt passes its own rule and misses the row
     - Bound the fixed charge by Icp at the lowest code, hold the summing nodes' capacitance as a
       budget line, and run the pump's end cases at ff_hot with every attempt.
     - pump bench; spe at code 1
     - Open, for the static phase error on every part.
   * - DR67
     - The static-error repair and the loop-gain repair change the same units and share the same
       headroom.
     - later work silently reopens the row
     - The static error first, one headroom budget, and the loop-gain work reruns the static error's
       acceptance.
     - the loop-gain work's closing runs
     - Open, for the loop's gain on every seed and after drift.
   * - DR68
     - The detector forgot its state when its input fell, so a fast retarget could not relock.
     - blocks relock
     - Npq holds q until reset, and the model takes the blind time.
     - ``detector`` rows at every corner, ``make relock``
     - Met (CI of d9e0547).
