# False unknowns in the reset test

The reset test first reported unknown outputs although every output printed as 0 or 1. Icarus 13 returns 1 from `$isunknown` on a concatenation of known signals. The testbench now gathers the outputs into one wire vector and tests that vector, which gives the right answer for known, X and Z bits.
