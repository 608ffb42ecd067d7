Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. A second reading of the plan added five cases (C1 to C5), and the first whole-circuit runs added R10. The table keeps each finding, its fix and the run that covers it. Where the run does not exist yet, the table says so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - On a step from code 1 to 255 the CCII must source 31.8 uA into VIN from VDDA. A diode-connected PMOS 160 mV to 260 mV below VDDA passes nanoamps, so VIN falls below the array's floor.
     - high
     - The VIN-low half is a gate-driven PMOS from VDDA into VIN, with its Z copy on the same gate. A comparator with a rectifying diode drives the gate.
     - ccii bench, rows ``ccii_convey_low`` and ``ccii_convey_high`` (met at tt and ff, missed at both ss corners); step bench, figure ``vin_min_rise_v`` (0.67 V at tt, under the 0.80 V floor)
   * - R2
     - At power-up NB (about 40 pF) charges from the 1 uA diode with a 6 us time constant, so the trim at 3 us sees an array that is still off.
     - high
     - NB and NC are driven by a buffer with a power-up precharge. The NB line came out at 136 pF, because the unit matching needs 73 um2 of gate per unit.
     - bias bench, row ``nb_settle``; function bench, figure ``nb_search_error_mv``
   * - R3
     - On a step from 255 to 1 the CCII error current is tens of nA, and a fixed gain that is stable at code 255 leaves a tail of more than 100 ns.
     - high
     - The CCII gain follows the code's leading one: a quarter for codes 64 to 255 (a larger gain gave a limit cycle), one for 8 to 63 and eight for 1 to 7, the last two through a boost path limited to 0.5 uA.
     - step bench, figures ``settle_rise_ns`` and ``settle_fall_ns`` (995 ns and 702 ns at tt, row ``settle`` missed)
   * - R4
     - At code 1 the pole at X falls near 5 MHz, and the lag of X behind VIN returns through C(X) as output current for 65 ns to 80 ns.
     - high
     - C(X) at most 0.25 pF, and the OTA slews 0.24 V in 15 ns at its floor bias.
     - loop bench, rows ``c_x`` and ``loop_pm``; ota bench, row ``ota_slew``; step bench, figures ``x_vin_*_mv``. C(X) and the slew are missed (the OTA input now adds 16 fF, and C(X) at code 255 is 0.7 pF to 1.05 pF)
   * - R5
     - An MSB-first search truncates, so with IREF just below a code boundary it returns the code below.
     - high
     - A half-step finger is off during the comparisons and on otherwise, so the search rounds.
     - Icarus test of the logic with an ideal and an adversarial comparator; trim bench, figures ``residual_found_pct`` and ``residual_best_pct``, row ``trim_code``
   * - R6
     - If the code register resets to 0, the mirror and OTA must wake within the first 300 ns of the search.
     - medium
     - While RST_N is low the trim set-up is held (code 255, output into SUM, IREF connected, SUM in reset, trim code 15), and it stays held for 32 cycles after the release.
     - Icarus test (reset state); reset bench, row ``trim_after_reset`` (a second trim after a 200 ns reset from code 0)
   * - R7
     - At ss_hot with OUT at 0.70 V, M21 leaves saturation at the window's upper edge, so the gain depends on where VIN last came to rest.
     - medium
     - Headroom closed at ss_hot, tt and ss_cold; OTA offset at most 2 mV (3 sigma).
     - trim and compliance benches at every corner; the comparison of both rest positions is not run yet
   * - R8
     - Into 1 kOhm and 2 pF the output pole needs 12.5 ns to reach 0.5 LSB, not the 2 ns booked.
     - medium
     - The settling budget books 12.5 ns for the output pole on each edge.
     - step bench, figures ``settle_*_ns`` (output current) against ``vout_*_ns`` (load voltage) and ``m20_*_ns`` (input device)
   * - R9
     - A whole sign-off run was booked at 167 CPU-minutes before block rows and faults, over CI's time on 2 cores.
     - high on 2 cores
     - A table of runs with per-bench limits, and faults aimed at short benches.
     - CPU time of each bench recorded in the README
   * - R10
     - Found in the first whole-circuit runs: trim fingers switched at their gates between VDDA and PG kick PG by some 17 mV when bit 4 changes, and the first comparison integrates the recovery.
     - high
     - The fingers stay on PG and their drains are steered between X and the array's DUMP node. This changes the trim DAC of the plan.
     - function and trim benches
   * - C1
     - On a step from 255 to 1, X rests at the lower window edge and must rise 100 mV while M21 already carries only 0.5 uA, so OUT carries about nothing for some 50 ns.
     - high
     - Not fixed yet. The runs show the falling edge limited by the CCII's final approach at code 1 (PG still 12 mV short 700 ns after the step) rather than by X, so the case was neither confirmed nor ruled out on its own.
     - step bench, figures ``settle_fall_ns`` and ``x_vin_fall_mv``
   * - C2
     - CCII stability is required at codes 1 and 255 only, while codes 7 and 63 have the highest loop gain of their gain settings.
     - medium
     - The case held: the codes bench holds code 7 in a limit cycle of 5.6 LSB at tt and 9.3 LSB at ss_hot, with VIN swinging across the whole window, while code 63 holds at 0.05 LSB. A CCII gain of four instead of eight at codes 1 to 7 did not remove it. Not fixed yet.
     - codes bench, row ``code_holds``
   * - C3
     - Compliance and gain are judged at one VIN rest position, while a step up leaves VIN at the lower edge.
     - medium
     - Not built yet: compliance and gain with VIN resting at each edge.
     - listed in signoff/pending
   * - C4
     - A one-code step at low codes waits until VIN crosses the 100 mV dead zone, about 200 ns at code 2.
     - medium
     - The case held: the codes bench settles 1 to 2 in 1072 ns at tt, and a longer hold at code 2, run outside the bench, showed a limit cycle of 2.5 LSB to 3.3 LSB. Not fixed yet.
     - codes bench, row ``low_code_steps``
   * - C5
     - A reset shorter than the bias settling lets the trim start on an unsettled NB and store a wrong code.
     - high
     - The logic holds the trim set-up for 32 cycles (3.2 us) after the release, and the function bench releases RST_N 0.5 us after the supply is up.
     - function bench, figure ``nb_search_error_mv`` and row ``function_typical``
