# OTA margins at ff, 105 C and 1.08 V

The ota bench was run once at the fast, hot, low-supply crossing (ff models, 105 C, 1.08 V), which is not one of the sign-off corners. The code 255 margin there is 53.7 degrees and the code 1 margin 46.8 degrees, against 55. At code 1 the replica carries only 5 nA, so NR sits a few millivolts above VSSA, and the NR-driven sinks (9 units in the tail, 30 in the output sink) pass their off-state leakage instead: 130 nA in the tail against 25 nA at ss_hot. The code 1 crossing rises to 4.5 MHz. Units of 1u/4u instead of 1u/2u on NR bring the code 1 margin to 50.9 degrees and were not enough to keep. This case is not mended yet.
