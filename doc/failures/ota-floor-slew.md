# Floor slew against the code 1 margin

The output of this class-A OTA moves at the first-stage current over the Miller capacitor, so its slew rate and its loop crossing are tied through I/gm of the pair. At code 1 the crossing must stay under the pole at X (about 10 MHz at tt), which holds the floor tail at 62.5 nA, and the floor slew takes 109 ns at ff_cold to 200 ns at ss_hot against 15 ns. Doubling the floor tail gave 72 ns to 131 ns but brought the code 1 margin down to 52 degrees at ff_cold, so it was not kept.

Note that the ota bench ramps the extra X current off over 20 ns and measures from the start of the ramp, so even an ideal OTA reads about 20 ns there. A slew boost that does not ring at code 1 is still open. The fixed boost of the previous OTA set up a limit cycle there.
