# Gate amplifier buffer without headroom at ss_cold

PG is driven through an NMOS follower (VI to VS) and a PMOS follower (VS to PG). At ss_cold (1.08 V, -40 C) at code 255, PG rests at 0.525 V while the PMOS follower needs 0.46 V to 0.51 V of VSG even at 80 um of width, so VS sits at 10 mV to 60 mV and the NMOS follower's current sink leaves saturation. The gate loop then has no gain at low frequency and the gate bench gives no margin at that point. An NMOS follower into PG cannot replace it, because at code 1 PG rests 0.25 V to 0.35 V below VDDA and an NMOS gate would have to rise above the supply.

Not fixed. A buffer whose input stage can drive VS down to the rail (a resistor-loaded common-source stage, or a sink that works at 50 mV) is the next candidate. The point is listed in signoff/pending.
