Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. A second reading of the plan added five cases (C1 to C5), and the first whole-circuit runs added R10. The first cut's waveforms were then read against a revised settling budget (R11 to R22), and the gate amplifier with the CCII's Z output on its integrator was reviewed by a reviewer who had no part in it (G1 to G9). The whole-loop DC transfer at 105 C and over mismatch added H1, and the CCII's bleeds and the gate amplifier's offset integrator that mend it were reviewed by another reviewer with no part in them (K1 to K4). Code 0 with one unit into SUM was reviewed by a third reviewer with no part in it (M1 to M4), and N1 came from a run of the loaded loop. The table keeps each finding, its fix and the run that covers it. Where the run does not exist yet, or the fix is not made, the table says so.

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
   * - R11
     - On a step from 255 to 1 at tt, I(M20) follows a hyperbolic tail (3.3 uA at 100 ns, 0.57 uA at 300 ns), because C(PG) was 2.75 pF and the code-1 boost was limited to 0.5 uA. The band was entered at 675 ns.
     - high
     - The mirror is at L = 0.6 um near gm/ID = 12, and C(PG) is now 0.19 pF at code 1 and 0.56 pF at code 255. The CCII keeps its 0.5 uA boost limit: a four-group CCII with gains up to 16 and no such limit oscillated in the whole DAC (see R18).
     - loop bench, row ``c_pg``; step bench, figures ``c_pg1_pf``, ``c_pg255_pf``, ``im20_peak_fall_ua``, ``handover_fall_ua`` and row ``settle`` (684 ns at tt on the drawn core in the CI run of commit 8d12d7d, missed)
   * - R12
     - On a step from 1 to 255 at tt, PG overshot and the CCII let VIN go with about 2.5 uA of error, which then decayed through M20's output conductance for 500 ns.
     - high
     - The gate amplifier finishes the approach. On the drawn core at tt the rise hands over at 1.3 uA and its tail decays with 7.4 ns, but M20 peaks at 46 uA first and the edge takes 243 ns (G1, G5).
     - step bench, figures ``handover_rise_ua`` and ``tau_lin_rise_ns``; gate bench, rows ``gate_amp_tau_code255`` and ``gate_amp_margin``
   * - R13
     - On a step from 1 to 255, VIN dips to 0.675 V, under the array's 0.80 V floor, and the VIN-low half conveyed 13.7 uA at ss_hot against 32 uA.
     - high
     - Not fixed in the kept CCII: VIN still dips to 0.49 V at tt on the drawn core (CI run of commit 8d12d7d). The four-group CCII conveyed 38 uA to 125 uA at every corner, but was not kept (R18).
     - step bench, figure ``vin_min_rise_v``; ccii bench, rows ``ccii_convey_low`` and ``ccii_convey_high``
   * - R14
     - In the loop bench at ss_cold at code 255 VIN rested at the window's lower edge, where the OTA's pair had no headroom, and the loop gain had no value.
     - high
     - With the gate amplifier VIN rests within 25 mV of the window centre at tt. The OTA is now a two-stage design with a small degenerated pair and a replica bias, and works with its inputs at 0.80 V.
     - loop bench at all eight points; ota bench
   * - R15
     - Codes bench at code 7: a limit cycle of 5.6 LSB, because one CCII gain served codes 1 to 7.
     - medium
     - BETA now has four groups in the logic, and the gate amplifier holds VIN inside the window at every code. The codes bench holds within 0.14 LSB at every corner. The step from 1 to 2 took 107 ns at ss_hot against 100 ns while code 1 rested near the upper edge (G7); with the symmetric first stage of the gate amplifier it takes 25 ns to 47 ns (codes bench, drawn core, commit 8d12d7d).
     - codes bench, rows ``code_holds`` and ``low_code_steps``
   * - R16
     - C(X) was 0.36 pF at code 1 and 1.7 pF at code 255, from the OTA's 96 um2 input pair.
     - medium
     - The OTA's input pair is now 8 um2 and puts 16 fF on X. The rest of C(X) comes from the mirror and cascode devices on X, and the row is still missed. The OTA's offset (14 mV at 3 sigma) misses its own 2 mV row; the edge-to-edge gain row is not built.
     - loop bench, row ``c_x`` (0.88 pF at code 255 at ss_hot, missed)
   * - R17
     - settle_ns was taken from the output current alone, while the load voltage lags by the 2 ns pole of 1 kOhm and 2 pF.
     - medium
     - settle_ns is the later of the output current entering 0.25 uA and the load voltage entering 0.25 mV of their final values.
     - step bench, figures ``iout_*_ns``, ``vout_*_ns`` and ``settle_*_ns``
   * - R18
     - With a Z gain of about 0.47 at code 255 the Z current shrinks with the error, so PG grows instead of slewing.
     - high
     - A four-group CCII with a fine and a coarse Z copy (gain 2 or more above 3 uA, Z up to 66 uA) met its static rows at every corner, but in the whole DAC it oscillated between the window edges, with Z on PG or on the gate amplifier's integrator: it wakes in 11 ns to 21 ns and conveys 48 times its rectified current. It was not kept.
     - ccii bench; step bench. The kept CCII has no large-error gain row
   * - R19
     - The CCII's rectifier diode carries e/N on a slow node, so the handover error is about 2 uA at best and the dead zone cannot finish the approach.
     - high
     - The gate amplifier, an always-on linear path from VIN to PG, finishes it.
     - step bench, figures ``handover_*_ua`` and ``tau_lin_*_ns``; gate bench
   * - R20
     - Finishing the code-255 tail through the dead zone needs gds20 of 62.5 uS or more, which makes the gain depend on VIN's rest position.
     - high
     - The dead-zone route is dropped; the gate amplifier finishes the tail and M20 stays at L = 0.6 um.
     - step bench; compliance bench, rows ``compliance_rest_edges`` and ``gain_rest_edges`` with the gate amplifier's reference REFC held at either window edge. The gain moves by 1.3 % to 8.5 % between the edges, because the CCII conveys there (commit 2657470); both rows are missed at some corners and listed
   * - R21
     - A mirror at gm/ID = 12 leaves saturation at the window's top edge at ss_hot, and binary trim fingers of 0.23 um2 miss the trim DNL over mismatch.
     - medium
     - X = VIN keeps the copy. The binary fingers gave 0.10 to 0.62 steps over the 20 samples, 10 of them over 0.25 (failure note trim-binary-dnl). The logic now decodes the trim code into 31 unit fingers, drawn in a row of the mirror's array, so every step is one finger; the CI run of commit 6cba632 gave 0.09 to 0.16 steps over the same 20 samples, drawn core extracted (mismatch note).
     - trim bench, row ``trim_dnl_mismatch`` over the 20 samples that the gain-error row runs; compliance bench, rows ``compliance_rest_edges`` and ``gain_rest_edges`` (missed, listed)
   * - R22
     - Two non-dominant CCII poles at 2.5 k leave 46 degrees, and three gain groups with a high gain at codes 1 to 7 ring.
     - medium
     - Four groups in the logic. The four-group CCII measured 28 to 61 degrees of lag at ff_cold against 30, three of its four groups over, and was not kept. The kept CCII drives the gate amplifier's VC, and its active loop through C_I (ccii_active bench) keeps 1.3 deg to 55 deg at codes 63 and 255 and has positive feedback at low frequency at codes 1 to 15 at errors between 0.25 uA and 4 uA (settling note).
     - ccii_active bench, rows ``ccii_active_margin_high`` and ``ccii_active_margin_low`` (missed, listed in signoff/pending)
   * - G1
     - Step 1 to 255: the CCII's Z current into the integrator stops only when VIN re-enters the window, so VC undershoots its final value by 38 mV at tt (56 mV at ff_cold), and the integrator then recovers at its tail current over C_I, about 0.2 mV/ns for codes 64 to 255. In the reviewer's bench the output peaked at 299 LSB and settled in 239 ns.
     - high
     - Not fixed. The reviewer proposes a CCII that holds VIN at the edge for the whole error, so that Z ends with the error, or a proportional gate amplifier without an integrator. Half of C_I was tried: the step bench at tt gave 464 ns and 236 ns against 444 ns and 304 ns.
     - step bench, figures ``im20_peak_rise_ua``, ``handover_rise_ua``, ``tau_lin_rise_ns``
   * - G2
     - At ss_cold at code 255, PG rests at 0.525 V and the PMOS follower needs 0.5 V, so VS sits at 12 mV, the follower's sink and the pair's output side leave saturation, and the CCII holds VIN in DC. The output is compressed to 240.5 LSB at code 255.
     - high
     - Partly fixed. The gate amplifier's first stage is now symmetric and drives the PMOS follower's gate directly, with no NMOS level shift, so VI can go within 25 mV of ground. At ss_cold code 255 the gate loop has gain again (60.9 deg), but VI is at the bottom of its range and VIN rests 29.5 mV from the centre, over the offset row's 25 mV (gate bench, drawn core, commit 8d12d7d; settling note, attempt 6).
     - gate bench at ss_cold, rows ``gate_amp_offset`` and ``gate_amp_margin``; step bench at ss_cold
   * - G3
     - At 105 C the CCII has no dead zone: at tt and code 0 its high side sinks 0.70 uA from VIN, so codes 0 to 4 are non-monotonic; its Z leak into VC is close to the gate amplifier's tail at ff 105 C.
     - high
     - Every rectified mirror node of the CCII has a bleed, and its X-low output reaches VDDA only through a series switch (failure note ccii-hot-leakage). Alone, the CCII draws at most 14.3 nA with VIN between VDDA - 0.24 V and VDDA - 0.18 V at 105 C. Nearer its upper edge it still conducts (K2).
     - ccii bench, row ``ccii_idle``; dnl bench in ``signoff/hot.toml``, rows ``low_code_steps_hot`` and ``dnl_hot``
   * - G4
     - A code step switches BETA at once, so the gain of codes 0 to 3 acts while M20 still carries tens of microamps. Frozen at code 255 with the group of codes 0 to 3, a 1 LSB kick grows into a limit cycle of 58 to 774 LSB.
     - high
     - The two largest tail legs of the gate amplifier (MT2 and MT3, codes 0 to 15) take their bias from NB3, which a replica of a 48th of M20 pulls down as I(M20) passes about 4 uA, so they act only once M20 has come down. With MT3 alone on NB3 the hold after the falling step still cycled at ff_cold (failure note gate-amp-ff-cold-limit-cycle).
     - step bench falling edge at every corner, row ``hold_ripple``; not tested on its own
   * - G5
     - The PI zero at 58 ns leaves a slow doublet: 255 to 1 still 4.2 LSB off at 60 ns in the reviewer's bench.
     - medium
     - Not fixed (same as G1).
     - step bench, figure ``tau_lin_*_ns``
   * - G6
     - Closing a BETA switch kicks the tail node, which sits at VSSA while its leg is off, and VIN's rest point moves by 45 mV across the codes; 1 LSB steps across a group boundary take 115 ns to 207 ns.
     - medium
     - The rest point now moves by 21 mV at tt. The idle tail legs are not yet steered.
     - codes bench, row ``low_code_steps``; gate bench, row ``gate_amp_offset``
   * - G7
     - The gate amplifier's offset (about 20 mV at 3 sigma) and the CCII's soft edge leave VIN 12 mV to 40 mV from an edge, so a 10 mV to 20 mV offset makes code 1 read 1.19 to 1.76 LSB at tt.
     - medium
     - A slow integrator in the gate amplifier moves M2's reference until VIN rests at VREF, so neither the offset nor the first stage's low gain moves the rest point (failure note gate-amp-dc-gain). Over 20 samples at tt code 1 reads 0.476 uA to 0.527 uA at DC.
     - dnl bench, row ``dnl`` over 20 samples at tt; gate bench, row ``gate_amp_offset``
   * - G8
     - Bias bookkeeping: the tail is 153 nA and not 125 nA, and the pull-up 25 uA; the gate amplifier took 33 uA at code 255.
     - low
     - The pull-up is now 12 uA, and the NMOS follower is gone; the gate amplifier takes 17.5 uA to 22.4 uA at code 255 over the four corners (gate bench, drawn core, commit 8d12d7d).
     - gate bench, row ``gate_amp_supply``
   * - G9
     - Power-up ends in the faulty states of G2 and G3 at ss_cold, ss_hot and ff 105 C.
     - low
     - Follows G2 and G3.
     - step bench, row ``core_startup`` at every corner
   * - H1
     - With the whole loop closed at DC, the CCII conducted at rest at 105 C and over mismatch: fast devices at 1.32 V read 10.3 uA at code 0 and fell 6.7 LSB from code 3 to 4.
     - high
     - Fixed with G3 and G7.
     - dnl bench reading OUT, rows ``dnl``, ``low_code_steps_hot``, ``dnl_hot`` and the crossing runs
   * - K1
     - Power-up with CA discharged, fast devices, 1.32 V, 105 C: the offset correction builds at about 5 mV/us on INT, so code 0 reads 5.8 uA after 0.5 us and code 1, applied at 5 us, stays outside 0.5 LSB until 33 us.
     - high
     - Not fixed.
     - scratch transients of the whole analog part from power-up, with the array still off at code 0 (before the fix of K3) and not re-run; no bench holds it (signoff/pending, ``integrator_powerup``)
   * - K2
     - At 105 C the CCII's upper half conducts 10 mV to 19 mV inside VH: 2.4 uA to 2.7 uA at 10 mV inside with fast devices at 1.32 V, against the 25 mV that the gate amplifier's offset row keeps at the edge.
     - medium
     - Not fixed. The likely cause, argued from node voltages, is MUP2 at only 1.05 times MUP1, so GU leaves VDDA gradually as VIN nears VH.
     - scratch sweeps of the CCII alone across the window; the ccii bench reads the idle current only at the centre (signoff/pending, ``ccii_upper_onset_hot``)
   * - K3
     - MCE only starves the offset integrator at code 0, and INT winds up. With mismatch seed 2 at tt, after 1.46 ms at code 0 a step to code 4 leaves OUT under 0.012 uA with VIN past the CCII's lower edge, and the state holds.
     - high
     - Code 0 keeps one unit in the array with the output on M23s into SUM, so the loop and the integrator stay closed (failure note gate-amp-integrator-code0).
     - rest bench, rows ``rest_code``, ``rest_code_mismatch`` and ``rest_code_hot``; 60 samples in ``make mismatch``
   * - K4
     - Settling at ss_cold grew from 707 ns to 895 ns, and VIN dips to 0.161 V on the rise. The likely cause, argued and not traced, is that every CCII output now waits for its rectified current to pass a bleed.
     - medium
     - Not fixed. The settle row was missed before and stays missed.
     - step bench at every corner, row ``settle``
   * - M1
     - On the trim's last edge IREF opened while the full scale still flowed into SUM for one clock. SUM reached 0.98 V at tt, and the first code took 70 ns instead of 50 ns.
     - medium
     - The first code loads on the edge that opens IREF and raises READY.
     - logic testbench, case "first code loads with READY"
   * - M2
     - The rest, step and dnl benches still drove the old code 0, with every bit low and the output on OUT.
     - medium
     - Every bench that drives the analog part directly sets bit 0 and SEL at code 0, as the logic does.
     - rest, step, codes, compliance and dnl benches
   * - M3
     - Each switch between SUM and OUT joins the idle cascode gate, held at VDDA, to CG. On a step from code 0 to 1 OUT first goes to -52 uA at tt.
     - low
     - Not fixed. No row fails, because OUT settles in 46 ns.
     - step bench at tt (signoff/pending, ``wake_glitch``)
   * - M4
     - The architecture still has the trim's last cycle steer the output to OUT, code 0 switch every unit off and no static current in the idle comparator.
     - low
     - The project's documents describe the present design. The architecture is not the project's to edit.
     - signoff/pending, ``architecture_code0``
   * - N1
     - Loop bench drove CG through 1 F, leaving the OTA unloaded: 65.4 against 54.4 deg, ff_cold.
     - high
     - Double injection; narrower OTA code sinks; 53.5 deg at fast 105 C (CI run of commit e612038).
     - loop bench, rows ``loop_pm``, ``loop_pm_trim``, ``loop_pm_hot``
