# Regulated-cascode loop margin with the OTA loaded by the cascode gates

The loop bench broke the loop at CG with a 1 TH choke and drove the cascode gates from an ideal source through 1 F. At AC the OTA output then carried none of the gates' capacitance, so its output pole sat too high and the bench read 65.4 deg at ff_cold code 255. Broken by double injection, with the OTA still loaded, the same netlist gives 54.4 deg there, and 47.2 deg at code 1 with fast devices at 1.32 V and 105 C.

Two causes, one at each end of the code range:

- At code 1 the loop crosses over near 5 MHz, below the pole at X that M23o's 0.5 uA sets (X has about 0.3 pF). With fast devices at 105 C that pole is lowest (8.9 MHz against 13.3 MHz at ff_cold), and the code-dependent sinks of the OTA passed their leakage, so the code tail carried 142 nA where the replica asks for 12 nA and the crossover stayed near 5 MHz (failure note ota-ff-hot-leakage).
- At code 255 the loop crosses over at 33 MHz (hot) to 53 MHz (cold), and the output pole, set by the output sink current against the cascode gates on CG, was too close: the OTA alone lags 30 deg beyond its integrator there at ff 105 C, against 11 deg at tt at the same crossover.

Attempts, each run with `signoff sim` of the loop and ota benches (mirror, trim DAC, cascode, gate amplifier and CCII extracted); the first four were not kept:

1. RZ 1.5 times longer: 55.1 deg at code 255 at ff 1.32 V 105 C, but the zero raised the cold crossover to 90 MHz to 98 MHz, with 28 deg at ff_cold and none at ss 1.32 V -40 C.
2. RZ 0.7 times as long, or more input degeneration with a smaller CC: 45 deg to 48 deg at code 255 with fast devices at 105 C.
3. More output sink current (MSR 42 or 36 units, MSF 30, a smaller floor tail): 53.5 deg to 55.3 deg at code 255 at ff 1.32 V 105 C, but the OTA's supply at ff_cold rose to 20.4 uA to 22.4 uA against its 20 uA budget. Wider switches on the cascode gates, and a wider output device, gave nothing.
4. The floor tail MTF at half a unit, the code tail MTR at twice the replica current (9/4), the output sink floor MSF at 26 units (20) and its code part MSR at 8 times the replica current (7.5). The OTA kept its rows (19.72 uA at ff_cold, 21.9 MHz at code 255 and 61.5 dB at code 1 at ss_hot), and the loop gave, code 1 / code 255:

| Corner | As built | Attempt 4 |
|---|---|---|
| ff_cold | 59.8 / 54.4 deg | 68.1 / 59.4 deg |
| ff, 1.32 V, 105 C | 47.2 / 50.3 deg | 55.7 / 54.97 deg |
| ff, 1.08 V, 105 C | 48.0 / 49.6 deg | 56.6 / 54.3 deg |
| ss, 1.32 V, -40 C | 69.4 / 53.7 deg | 79.4 / 59.0 deg |

   The step bench then read a hold ripple of 0.518 LSB at ss_hot against the 0.5 LSB of the hold_ripple row, which the OTA as built meets there (0.454 LSB in the CI run of commit 746dd10), so attempt 4 was reverted. Attempt 5 traced the cost to the output floor MSF, not to the floor tail.
5. Kept: the code-dependent sinks MRD, MTR, MPR, MCR and MSR of 0.3u/4u units instead of 1u/2u, so the replica current outruns their leakage, and the output sink's code part MSR at 44 units (11 times the replica current) for the output pole. On the way: the narrow units alone gave 56.0 / 51.3 deg (code 1 / 255) at ff 1.32 V 105 C and 56.9 / 50.6 deg at 1.08 V; with attempt 4's output floor MSF of 26 units, MSR at 32 and MTR at 8, 57.7 / 55.3 and 58.7 / 54.6 deg, but a hold ripple of 0.507 LSB at ss_hot, so that floor was dropped; MSR at 38 units gave 53.2 and 52.5 deg at code 255. With the loop bench's double injection, code 1 / code 255 / code 255 in trim mode:

| Corner | As built before | Attempt 5 |
|---|---|---|
| tt | 63.7 / 64.2 / 63.9 deg | 64.6 / 68.5 / 68.1 deg |
| ss_hot | 65.2 / 70.8 / 69.3 deg | 66.8 / 73.5 / 72.2 deg |
| ss_cold | 70.2 / 67.4 / 64.8 deg | 70.9 / 74.4 / 72.0 deg |
| ff_cold | 59.8 / 54.4 / 54.7 deg | 60.8 / 60.4 / 60.3 deg |
| ff, 1.32 V, 105 C | 47.2 / 50.3 / 50.4 deg | 56.1 / 54.2 / 54.2 deg |
| ff, 1.08 V, 105 C | 48.0 / 49.6 / 49.3 deg | 57.0 / 53.5 / 53.2 deg |
| ss, 1.32 V, -40 C | 69.4 / 53.7 / 55.1 deg | 70.1 / 67.1 / 67.4 deg |

   The OTA keeps its rows (19.51 uA at ff_cold against 20 uA, 21.8 MHz and 65.9 dB at code 1 at ss_hot), and the step bench reads a hold ripple of 0.466 LSB at ss_hot. The CI run of commit e612038 gave the same loop figures at the locked corners and at fast 105 C. Code 255 with fast devices at 105 C stays short of 55 deg.
6. RZ 23 um long instead of 20 um on top of attempt 5 with MSR at 38 units: 55.5 and 54.7 deg at code 255 at ff 105 C, but 50.0 deg at ss 1.32 V -40 C, where the zero lifts the crossover. Not kept.

With the new OTA the loop bench's operating points for C(PG) and C(X), solved after the break's DC resistance was changed, failed at tt and ss_hot code 1. The bench now changes only the AC resistances of the break, so every operating point solves the same DC circuit; on the OTA as built before, the bench gives the same C(PG), C(X) and margins to five digits either way.
