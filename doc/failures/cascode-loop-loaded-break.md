# Regulated-cascode loop margin with the OTA loaded by the cascode gates

The loop bench broke the loop at CG with a 1 TH choke and drove the cascode gates from an ideal source through 1 F. At AC the OTA output then carried none of the gates' capacitance, so its output pole sat too high and the bench read 65.4 deg at ff_cold code 255. Broken by double injection, with the OTA still loaded, the same netlist gives 54.4 deg there, and 47.2 deg at code 1 with fast devices at 1.32 V and 105 C.

Two causes, one at each end of the code range:

- At code 1 the loop crosses over near 5 MHz, just below the pole at X that M23o's 0.5 uA sets (X has about 0.3 pF). With fast devices at 105 C that pole is lowest, and the floor tail of one unit left the crossover too close to it.
- At code 255 the loop crosses over at 36 MHz (hot) to 65 MHz (cold), and the output pole, set by the output sink current against the cascode gates on CG, was too close.

Not fixed. The OTA stays as it was, and the rows stay on signoff/pending. Four attempts were run on the same benches (`signoff sim` of the loop and ota benches, mirror, trim DAC, cascode, gate amplifier and CCII extracted), none kept:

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

   The step bench then read a hold ripple of 0.518 LSB at ss_hot against the 0.5 LSB of the hold_ripple row, which the OTA as built meets there (0.454 LSB in the CI run of commit 746dd10), so attempt 4 was reverted. The likely cause, not traced, is the slower code-1 loop with half the floor tail. A mend must keep the code-1 hold and still move the code-1 crossover away from the pole at X.
