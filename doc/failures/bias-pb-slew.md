# PB line slewed too slowly at ss_cold

PB is pulled down at power-up only by the 0.25 uA of MPN. With 2u by 2u PMOS mirror units the line carried about 1.3 pF, took 2 us to settle at ss_cold, and the NB buffer, whose tail hangs on PB, only started to move 1.9 us into the run. The PMOS units are now 1u by 1u, which cuts the line capacitance by four.
