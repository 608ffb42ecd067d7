# Gate amplifier output ceiling at codes 0 and 1

At codes 0 and 1 the gate amplifier cannot lift PG far enough to bring M20 down to the array's current. In the step bench at tt (extracted core, CI run of commit 4f26e95) PG stops at 0.958 V at code 0. VI is then 175 mV below VDDA, and M4, whose mirror diode M3 needs 0.52 V of VSG with the codes 0 to 3 tail, is at the edge of saturation. M20 still carries 107 nA at code 0 and 173 nA at code 1 instead of 0 and 125 nA. VIN rises until the CCII's upper half sinks the excess, so at code 0 it rests 17 mV below the window's upper edge, and at ss_hot the upper half's X device carries 216 nA (a run of the same deck with a sense source in series with it).

This is why the low codes read high (0.69 uA at code 1 at tt, 1.07 uA at ss_hot), why the gate loop shows almost no gain at 10 kHz at code 1 (the gate amplifier is saturated and the CCII holds VIN), and why any offset moves the code-1 output further (mismatch note). A bleed current of 62 nA at the CCII's rectifier diodes was tried in the same deck at ss_hot; the X device then carried 354 nA, because the excess comes from M20 and not from the rectifier.

A narrower PMOS follower raises the ceiling by its larger VSG, and was tried in scratch copies (step and gate benches, schematics, 4 fingers in place of 40 um):

| MPF width | Code 1 at tt | Code 1 at ss_hot | Code 0 at tt | Gate loop margin at code 255, tt |
|---|---|---|---|---|
| 40 um (kept) | 0.73 uA | 1.13 uA | 0.43 uA | 54.0 deg |
| 16 um | 0.60 uA | 0.80 uA | | 45.3 deg |
| 8 um | 0.55 uA | 0.66 uA | 0.16 uA | no loop gain |

The same VSG lowers VI at code 255, where M2's drain then comes within 60 mV of the tail and the pair loses its gain. Between the codes, VI must swing about 0.34 V at tt, and the first stage gives it only about 0.28 V, from M4's saturation below VDDA to M2's above a tail that the NMOS pair holds some 0.55 V below VDDA.

The buffer needed a higher ceiling for PG as well as a lower floor (the follower headroom note). Wider M3 and M4 (8 um) were tried in a schematic sweep of the gate bench: code 1 at ss_hot regained loop gain, but code 255 still had none at ss_hot and the margin at code 255 fell from 54 deg to 48 deg at tt, because of the larger D1 capacitance.

Fix (settling note, attempt 6): the first stage became symmetric. M2 drives a diode of its own (M3B), copied by M5 into the NMOS mirror M6 and M7, so VI swings from M7 up to M4, within about 0.1 V of either rail, independent of the pair's tail. The NMOS level shift was removed and the PMOS follower sits on VI, so PG = VI + Vsg. At code 0 PG now rests 0.12 V to 0.17 V below VDDA and M20 carries 12 nA to 20 nA (schematic gate loop, operating point). Code 1 reads 0.51 uA to 0.57 uA at every corner and the ss_hot hold stays within 0.25 LSB (step bench, drawn core, commit 8d12d7d). VIN still rests where the CCII's current near the upper edge balances M20, so OUT at code 0 is not zero (signoff/pending, code0_off).
