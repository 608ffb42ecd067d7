# Gate amplifier buffer without headroom at ss_cold

PG is driven through an NMOS follower (VI to VS) and a PMOS follower (VS to PG). At ss_cold (1.08 V, -40 C) at code 255, PG rests at 0.525 V while the PMOS follower needs 0.46 V to 0.51 V of VSG even at 80 um of width, so VS sits at 10 mV to 60 mV and the NMOS follower's current sink leaves saturation. The gate loop then has no gain at low frequency and the gate bench gives no margin at that point. An NMOS follower into PG cannot replace it, because at code 1 PG rests 0.25 V to 0.35 V below VDDA and an NMOS gate would have to rise above the supply.

Partly fixed (settling note, attempt 6): the NMOS follower was removed, and the PMOS follower's gate sits on VI, which the symmetric first stage now drives to within about 25 mV of ground. At ss_cold code 255 the loop has gain again (margin 60.9 deg), but VI is at the bottom of its range and VIN rests 29.5 mV from the centre, over the 25 mV of the offset row (gate bench, drawn core, commit 8d12d7d). The point is listed in signoff/pending.
