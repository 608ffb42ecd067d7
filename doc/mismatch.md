# Mismatch of the whole circuit

The locked limits hold the gain error after trim and the DNL over 20 mismatch samples, and the project's rows hold the OTA offset and the array's unit matching. The settle, hold ripple, loop margin and compliance rows have no samples in the limits. `signoff/mismatch.toml` adds a sampled copy of each at tt, and `make mismatch` runs the step, loop and compliance benches over 20 samples outside CI, keeping every row line in `build/mismatch.txt`.

## DNL at the output

The dnl bench closes the whole loop at DC (bias, array, mirror, trim DAC at code 15 with the half step, cascode, OTA, gate amplifier and CCII) and ramps the code from 0 to 255 once, reading OUT held at 0.55 V. The CCII and the gate amplifier's offset integrator are therefore in every sample. `signoff sim signoff/dac.toml dnl --corner tt -j 3` on commit 2657470 (mirror, trim DAC, cascode, gate amplifier and CCII extracted; bias, array and OTA schematic):

| Figure | Nominal | Over 20 samples |
|---|---|---|
| Worst DNL over the 256 codes | 0.0014 LSB | 0.022 LSB to 0.111 LSB (sample 15) |
| Smallest step over codes 0 to 31 | 0.999 LSB | 0.93 LSB to 0.99 LSB |
| Code 0 | 0.6 nA | 0.3 nA to 0.8 nA |
| Code 1 | 0.495 uA | 0.476 uA to 0.527 uA |
| Code 255, trim code 15 | 125.9 uA | 123.0 uA to 129.8 uA |

The nominal column is from the same bench with `--samples 0`. Every sample meets the 0.5 LSB of the locked row and the 0.25 LSB stretch goal.

## Sampled step, loop and compliance rows

The last `make mismatch` (`signoff sim signoff/mismatch.toml step loop compliance --corner tt -j 8`) ran on commit 8d12d7d, 2026-12-25, 180 CPU minutes, before the CCII's bleeds and the gate amplifier's offset integrator. It has not been repeated on the present design, so the tables below are of that design. The mirror, trim DAC, cascode, gate amplifier and CCII were simulated from their extracted layouts, the other blocks from their schematics.

| Row | Limit | Nominal | Over 20 samples | Samples outside |
|---|---|---|---|---|
| settle_mismatch | at most 60 ns | 684 ns | 513 ns to 1000 ns | all |
| hold_ripple_mismatch | at most 0.5 LSB | 0.214 LSB | 0.060 LSB to 0.532 LSB | 1 (sample 8) |
| loop_pm_mismatch (codes 1 and 255) | at least 55 deg | 64.4 deg | 63.2 deg to 75.6 deg | 0 |
| compliance_mismatch | at most 0.25 LSB | 0.044 LSB | 0.007 LSB to 0.073 LSB | 0 |

| Sample | Code 1 (uA) | Code 255 (uA) | Rise (ns) | Fall (ns) | Hold ripple (LSB) |
|---|---|---|---|---|---|
| nominal | 0.548 | 125.95 | 184 | 684 | 0.214 |
| 1 | 0.658 | 124.33 | 187 | 913 | 0.396 |
| 2 | 0.534 | 124.89 | 209 | 598 | 0.165 |
| 3 | 0.517 | 122.18 | 176 | 513 | 0.151 |
| 4 | 0.565 | 125.90 | 170 | 754 | 0.280 |
| 5 | 0.546 | 124.99 | 197 | 586 | 0.183 |
| 6 | 0.544 | 126.02 | 214 | 848 | 0.347 |
| 7 | 0.540 | 124.95 | 239 | 703 | 0.225 |
| 8 | 2.379 | 124.09 | 198 | 1000 | 0.532 |
| 9 | 0.559 | 123.75 | 265 | 815 | 0.312 |
| 10 | 0.533 | 124.93 | 194 | 606 | 0.178 |
| 11 | 0.538 | 121.05 | 196 | 717 | 0.245 |
| 12 | 0.567 | 125.11 | 180 | 704 | 0.241 |
| 13 | 0.550 | 124.29 | 177 | 668 | 0.212 |
| 14 | 0.563 | 125.95 | 206 | 880 | 0.348 |
| 15 | 0.827 | 123.60 | 195 | 528 | 0.060 |
| 16 | 0.570 | 127.09 | 170 | 757 | 0.278 |
| 17 | 0.583 | 128.84 | 169 | 680 | 0.237 |
| 18 | 0.542 | 126.27 | 259 | 642 | 0.168 |
| 19 | 0.535 | 126.29 | 179 | 614 | 0.176 |
| 20 | 1.858 | 124.75 | 701 | 932 | 0.386 |

No sample cycled, and 16 of the 20 samples read 0.52 uA to 0.58 uA at code 1. Samples 1, 15, 20 and 8 read 0.66 uA, 0.83 uA, 1.86 uA and 2.38 uA, because the gate amplifier's offset moved VIN's rest point close to the window's upper edge, where the CCII's upper half sank current from VIN (design review G7). The offset integrator removes that cause, and at DC code 1 now reads 0.476 uA to 0.527 uA over the same samples (above). Sample 8 also missed the hold ripple row, by 0.03 LSB. The fall, which ends in the gate loop's slow tail at code 1, set the settle figure in every sample.

## Trim DNL

The trim bench prints the worst trim step against the mean step (`trim_dnl_step`) in each of the 20 mismatch samples that the locked gain-error row runs, and the row `trim_dnl_mismatch` holds it to 0.25 steps. With binary fingers the CI runs of commits 4f26e95 and 8d12d7d gave 0.10 to 0.62 steps, with 10 samples over 0.25, because the carry from code 15 to 16 exchanges all 31 fingers (failure note trim-binary-dnl). The unit fingers decoded by the logic make every step one finger. In the CI run of commit 6cba632 (drawn core extracted, tt) the 20 samples gave 0.09 to 0.16 steps, and the gain error after trim stayed at 0.251 % or less, with the found code within one of the best. A sweep of the 32 trim codes alone, with the mirror and the trim DAC as schematics, gave 0.08 to 0.20 steps over the same samples.
