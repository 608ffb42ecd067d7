# Gate amplifier DC gain too low to hold VIN at low codes

With the CCII made idle inside its window (failure note ccii-hot-leakage), the whole loop still read 8.5 uA at code 0 with fast devices at 1.32 V and 105 C, and over the 20 samples at tt the DNL reached 1.43 LSB (`signoff sim signoff/hot.toml dnl` and `signoff sim signoff/dac.toml dnl --corner tt` on commit dc254b7, drawn core). VIN rested beyond the upper edge of the window, so the CCII's upper half conveyed M20's excess current instead of staying idle.

The gate amplifier alone (schematic, IB 2 uA, a copy of M20 on PG, VIN swept) showed why. Its first stage has a DC gain of only 18 to 25 from VIN to VI. M1 and M2 (1u/1u) sit near triode, because VIN is only 0.21 V below VDDA while the PMOS diodes need 0.45 V to 0.6 V, and the mirrors have short channels. M5's drain sits about 0.4 V below that of its diode M3B, which sets a systematic offset. The VI needed for codes 0 to 3 lies far from the stage's zero-input point, so VIN stood 20 mV above VREF at tt and 75 mV to 90 mV above at ff 1.32 V 105 C, beyond the upper edge at VDDA - 0.16 V. Over the codes VIN moved by up to 71 mV above VDDA - 0.21 V at ff 1.32 V 105 C and 28 mV below it at ss_cold. More gain in the first stage was not possible without costing headroom at the top of the window.

Fix (commit d35185c): a slow offset integrator. M2's gate takes REFC, which hangs from VDDA by RC and sits at VREF while MCR is off. A symmetric transconductor (MC1 to MC8K, one tail unit) integrates VIN - VREF on CA (1.5 pF), and MCR on INT pulls REFC down until VIN rests at VREF. Its crossover is near 10 kHz, far below the gate loop's, so a step sees a fixed reference. MCE cuts the integrator's supply from VC at code 0 so INT does not wind up, and MCD holds REFC against the tail. CI is 10 % longer to keep the phase at the slowest crossovers.

Whole loop at DC after the fix, `signoff sim signoff/hot.toml dnl` and `signoff sim signoff/dac.toml dnl --corner tt` on commit 2657470 (mirror, trim DAC, cascode, gate amplifier and CCII extracted; bias, array and OTA schematic):

| Corner | Code 0 (uA) | Code 1 (uA) | Smallest step, codes 0 to 31 (LSB) | Worst DNL (LSB) |
|---|---|---|---|---|
| tt, 1.32 V, 105 C | 0.035 | 0.499 | 0.94 | 0.064 |
| tt, 1.08 V, 105 C | 0.027 | 0.495 | 0.95 | 0.052 |
| ff, 1.32 V, 105 C | 0.200 | 0.542 | 0.68 | 0.323 |
| ff, 1.08 V, 105 C | 0.171 | 0.530 | 0.71 | 0.286 |
| tt, 20 mismatch samples | 0.0003 to 0.0008 | 0.476 to 0.527 | 0.93 to 0.99 | 0.022 to 0.111 |

Before the integrator the same runs gave 8.5 uA at code 0 with fast devices at 1.32 V and 105 C and 1.43 LSB over the samples.
