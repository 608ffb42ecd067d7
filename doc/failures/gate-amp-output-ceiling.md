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

Not fixed. The buffer needs a higher ceiling for PG as well as a lower floor (the follower headroom note). Wider M3 and M4, or a smaller VGS in the NMOS follower, would raise the ceiling but lower VI at code 255 towards the pair's tail and add capacitance at D1, whose pole already limits the margin at code 255. A common-source output stage on PG is the candidate the design review proposed.
