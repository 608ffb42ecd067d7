# Overshoot clamp caused a limit cycle

A pull-down on NB was tried that a copy of the excess current held off, so that it switched on once the excess fell below a third of its rest value. Its drive node DN charged from a 12 nA source and turned the 0.5u by 1u pull-down fully on about 0.1 us late, so NB dropped 20 mV below its final value and the pull-up then overshot it again. At ff_cold the cycle repeated for 2 us and NB was 4 mV off at 3.0 us. The clamp was removed, and the overshoot is now avoided by the damping resistor RS instead.
