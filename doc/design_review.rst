Design review
=============

The plan was reviewed before any design work, by working concrete cases through it with reading and
arithmetic, and each fault that could be shown was kept with its failing case. DR1 to DR12 come
from the first review of the plan, DR13 and DR14 from a second one. The table keeps each failing case,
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
     - Met at tt: the pump's ``up`` steers the sink, and ``lock_tt`` locks from a 150 ps lead of the feedback with a hold of 2.7 ps and no miscount (schematic). The every-corner sign runs and the logic bench are not built (open items).
   * - DR2
     - With C1/C2 = 16 and the sampling lag, the closed-loop -3 dB point is 1.4 to 1.9 times the
       crossover, so a loop budgeted on the crossover misses ``loop_bw_max``.
     - misses a row
     - Both definitions are held at every corner and N, with the crossover aimed at 7.5 MHz.
     - model bench ``bw_min``, ``bw_max``, ``pm_min``; ``tests/test_loop.py`` checks crossover,
       margin and -3 dB point against the closed forms of a second-order loop
     - The bandwidth measures pass their closed-form tests. The model bench is not built (open item).
   * - DR3
     - Eight bands of 12% cover 1.7 to 1.8:1 at one corner, but the ring's speed moves by about
       1.9 between ss_hot and ff_cold, so 4.0 or 6.0 GHz is lost at a corner.
     - blocks fmin or fmax
     - Bands of about 25% span, sized from the measured corner ratio r by
       e^s (1 + 7 (e^0.7s - 1)) >= 1.5 r.
     - ``osc`` at four corners prints ``fmin_ghz``, ``fmax_ghz``, ``overlap_min_pct`` and
       ``corner_ratio``
     - Met at the four corners (``osc``, schematic): fmin 2.61, 2.05, 3.25 and 3.63 GHz and fmax 9.97, 7.27, 13.63 and 11.70 GHz at tt, ss_hot, ff_cold and ff_hot, overlap at least 31.7% (ss_hot), corner_ratio 1.88. Bands span about 45% of their centre at tt, because 25% failed at ss_hot. The crossings are not run yet.
   * - DR4
     - A beta-multiplier unit current makes I0 R go as 1/(mobility Cox R), which moves the bandwidth
       out of its rows at ss_hot or ff_cold. The code formula had an off-by-one.
     - misses bw and pm rows
     - The pump's unit current is 0.5 VDD over a resistor of the filter's kind.
       code = clamp(round(Icp / I0) - 1, 0, 7).
     - model bench over N at four corners; ``tests/test_loop.py`` checks the code at 0, 7 and between;
       a logic-bench case with a known gain per band
     - Built: I0 R / VDD is 0.500, 0.503, 0.500 and 0.510 at the four corners (``benches/dev/bias_check.py``, schematic), but 0.39 at the ss_cold crossing. The code formula passes its tests. The model bench and the logic case are not built (open items).
   * - DR5
     - The header passes from weak to strong inversion across the window, so the local gain is 0.2
       to 2 times the chord over 0.25 to 0.45 V.
     - misses bw and pm rows
     - Each N's gain is measured at two taps 50 mV apart around its own lock point.
     - ``osc`` prints ``gain_ratio_max``; the model takes bw and pm at each N's lock voltage
     - ``gain_ratio_max`` is 1.03 to 1.08 at the four corners (``osc``, schematic). The model is not built.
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
     - Not built: the every-corner lock bench and the swapped-pump fault are open items.
   * - DR8
     - In lock, fb sits near the reference edge where the Gray count is sampled, so four exact
       windows in a row come about one time in sixteen.
     - lock late or chattering
     - The count is sampled on the reference's falling edge.
     - a logic-bench case dithering fb by +-40 ps: lock within five windows, held for 100
     - Not built: the logic is an open item.
   * - DR9
     - N written halfway through a band's count halves the measured gain and the stored codes.
     - blocks lock until a recalibration
     - The sequencer owns P, S, band, code and tap while it calibrates; a new N is held and applied
       after, with a readable busy bit.
     - logic-bench cases writing N at the first, middle and last cycle of a count and during the
       lock wait
     - Not built: the logic is an open item.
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
     - R C1 is kept at 80 ns. The model bench is not built (open item).
   * - DR12
     - Whole-deck runs of about 400 BSIM-CMG devices at 1 ps may pass CI's 30-minute aim.
     - margin risk
     - Time a 20 ns slice at tt, print each bench's wall time, preset vctrl from the fit.
     - ``make slice``; every bench prints ``wall_s`` into the CI log
     - A 20 ns whole-deck slice takes 214 s at a 2 ps step and 176 s at 3 ps at tt, about 12 us per device evaluation for the deck's 584 transistors. ``lock_tt`` (40 reference cycles after a 16 ns start-up, 3 ps step) took 1356 s in the CI run, and the whole CI run 1943 s, over the 30-minute aim. Every bench prints ``wall_s``.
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
     - Held. At tt process the 5.0 GHz point of band 4 moves from 0.355 V (0.70 V, 25 C) to 0.271 V (0.665 V, -40 C), 0.379 V (0.735 V, -40 C), 0.510 V (0.735 V, 125 C, outside the window) and 0.324 V (0.665 V, 125 C) (``benches/dev/vco_supply_temp.py``, schematic). The fix is in the logic, which is not built (open item ``logic-band-tracking``).
   * - DR14
     - A loop that sits 1% off frequency with vctrl at a rail reads 63 or 64 in every 64-cycle
       window, so a rule of "a window off by 2 or more" never reports the loss of lock.
     - loss of lock unreported
     - While locked, the count error is accumulated across windows, and loss of lock is declared
       when the total reaches 2 either way.
     - a logic-bench case with a constant 1% frequency error
     - Held, by arithmetic: 64 reference cycles at 1% slow hold 63.36 feedback cycles, so every window reads 63 or 64. The fix is in the logic, which is not built (open item ``logic-drift-loss-of-lock``).
