# Start-up that stopped too late

Two slower ways of stopping the pin charge were tried first. A PMOS copy of PB charging the latch node, and an array-length sense device (2.6u by 56u behind a cascode), both stopped MSU 100 ns or more after NBR had arrived, so NBR overshot its final value by 120 mV to 210 mV. The pin then fell below its final value through MR and recovered on IBIAS alone, and NB at ss_hot was 0.39 mV off at 3.0 us. The sense device is now short (0.65u by 8u), which conducts 0.25 uA some 10 mV to 30 mV below the final NBR at every corner, and SX carries only a 24 fF plate. NBR now overshoots by 24 mV to 52 mV, before the buffer tail is up.
