# NC recovered too slowly with 0.5 uA

When NB rises at power-up, the 255 cascode gates pull NC down through their gate-source capacitance. With 0.5 uA in the NC stack the recovery at ss_cold left the array sources in triode long enough to disturb NB, and NB missed the deadline by 2.9 mV. The stack now runs at 0.75 uA, which leaves NB 0.13 mV off at ss_cold.
