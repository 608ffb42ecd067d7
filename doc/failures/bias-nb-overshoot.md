# NB buffer overshot at the end of its slew

Even with an ideal NBR at M1 and NC held by the bench, NB overshot its final value by 2.2 mV at ss_hot and 4.8 mV at ff_cold. The poles at N1 (M5 carries 33 nA at rest) and N0 (3.3 pF of gates) sit close to the crossover of the buffer loop on the 136 pF line, and the pull-down, 1.2 uA at rest and at most 2.4 uA, removes an excess at only about 9 mV/us. A larger pull-up gain (M8 at 18 or 24 units) made the overshoot at ss_hot 9.5 mV and 21 mV. The buffer now drives its own node NBO, which M2 senses, and a 560 Ohm resistor (RS) connects NBO to NB, which places a zero near the crossover. The largest overshoot in the bias bench is now 0.44 mV, at ff_cold, and NB is back within 0.3 mV 0.1 us later.
