# Wider excess diode broke the buffer at ff and 105 C

At ss_hot the pull-up slewed NB at only 0.25 V/us, because N1 must reach 0.7 V for M5 to carry the excess while TAIL sits at 0.75 V, so M2 left saturation and M1 took half of the tail. M5 and M6 were first widened to 3 and 9 units, which brought the settling at ss_hot from 2.99 us to 2.40 us. At ff, 105 C and 1.08 V it lowered N1 at rest to 0.08 V, M4 went into triode, and NB settled 13 mV above NBR with a 4 mV error at the deadline. M5 and M6 are back at 1 and 3 units, and a 120 kOhm resistor (R7) in the source of M7 raises the gain of the pull-up mirror only at large currents. NB now settles by 2.2 us at ss_hot, and by 2.3 us, 1.2 mV above NBR, at ff, 105 C and 1.08 V.
