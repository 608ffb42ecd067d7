# OTA mirror pole against offset

The NMOS mirror under the fold carries half of the signal current, and with 2u by 8u devices its pole left 28 degrees at code 1. With 1u by 1u devices the pole moved out but the offset grew to 2.2 mV (1 sigma, 40 seeds) at code 255 and 6.3 mV at code 1. The mirror is now 1u by 4u and the load capacitor has a 21 kOhm series resistor, whose zero near 33 MHz recovers the phase (61 degrees at code 255). The offset, 1.1 mV (1 sigma) at code 255 and 2.6 mV at code 1 over 100 seeds, is still above its budget.
