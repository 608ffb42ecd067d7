# OTA bias at code 1 with fast devices at 105 C

At code 1 the OTA's replica MR carries only about 5 nA, which the replica diode MRD turns into the gate line NR of the code-dependent sinks (the code tail MTR, the fold parts MPR and MCR and the output sink MSR). With fast devices at 105 C a 1u/2u NMOS passes 10.5 nA at VGS = 0 and VDS = 0.4 V, more than its share of the replica current, so NR sat 5 mV above VSSA, where MRD's own current is cut by its 5 mV VDS while the sinks at their full VDS pass their leakage: 9 times the share of the replica current in the ratio of one unit of sink to one of diode (a scratch sweep of four units each, fed 5.3 nA). The code tail then carried 142 nA against 21 nA at ff_cold, the OTA crossed over near 5 MHz with the pole at X at 8.9 MHz, and the regulated-cascode loop had 47.2 deg at code 1 with fast devices at 1.32 V and 105 C.

Units of 1u/4u brought the ratio to 6 and the loop to 51.1 deg. The NR family is now drawn of 0.3u/4u units, which the replica current fills 2.5 times denser than 1u/2u ones: the ratio is 3.9 there and within 1.3 of one at the other corners, and within 3 % at code 255. With the output sink's code part at 44 units, the loop gives 56.1 deg at code 1 at ff 1.32 V 105 C and 57.0 deg at 1.08 V (signoff sim of the loop bench on this OTA, with the mirror, trim DAC, cascode, gate amplifier and CCII extracted). No geometry of sg13_lv NMOS cuts the leakage under the replica current there: the narrowest and longest unit tried, 0.15u/4u, gives a ratio of 4.5.
