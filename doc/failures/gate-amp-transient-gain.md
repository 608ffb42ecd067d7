# Gate loop gain during a falling step

The gate amplifier's gain is set by BETA, which follows the new code at once. On a step from 255 to 1 the gain of codes 0 to 3 acts while M20 still carries tens of microamps, so the loop gain is up to 100 times its value at rest. In a fixture with X tied to VIN and the first CCII's Z on the integrator, the output then oscillated at about 16 MHz between 3 uA and 140 uA after the step. With a tail of a quarter for codes 0 to 3 the oscillation stopped and the edge settled in 690 ns instead.

In the whole DAC (step bench at tt) the edge settles in 304 ns with the full tail, because the cascode loop and the array's cascodes slow VIN. The cause remains: a gain that follows the code cannot follow the current that M20 carries during the edge. A tail or a load biased from a replica of I(M20) would follow it, and is the candidate fix.
