# Limit cycle after a falling step at ff_cold

With the codes 0 to 3 tail fading through the replica of I(M20), the step bench at ff_cold still ended the hold after the step from 255 to 1 in a limit cycle of 11 ns period. I(M20) swung between 5 uA and 94 uA and VIN between 0.91 V and 1.25 V, across both window edges, for the whole 2 us hold. The hold at code 1 after code 0 was quiet, so the small-signal loop at code 1 was not the cause (66 deg at ff_cold in the gate bench).

Runs of the same deck with BETA held at 0 for the step showed no cycle, and neither did holding only the gate amplifier's BETA inputs at 0. Holding only the CCII's BETA inputs at 0 left the cycle in place. BETA 2 alone cycled as well, so MT2 (seven units, switched in from code 15 down) was enough on its own. Like MT3, it acted while M20 still carried tens of microamps.

MT2 now takes its gate from NB3 together with MT3, so both fade as I(M20) rises. To keep the gate amplifier under its 25 uA at code 255, the replica MRP is a 48th of M20 and MRS takes three replicas, which keeps the fade point near 4 uA. With the fix the step bench at ff_cold settles the rise in 220 ns and the fall in 270 ns, and holds within 0.05 LSB. The price is a slower fall at the other corners, because MT2 is now also gone while M20 carries more than about 4 uA: 311 ns instead of 244 ns at tt and 720 ns instead of 386 ns at ss_hot (step bench, schematic gate amplifier and CCII, extracted mirror).
