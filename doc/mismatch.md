# Mismatch of the whole circuit

The locked limits hold the gain error after trim and the DNL over 20 mismatch samples, and the project's rows hold the OTA offset and the array's unit matching. The settle, hold ripple, loop margin and compliance rows have no samples in the limits. `signoff/mismatch.toml` adds a sampled copy of each at tt, and `make mismatch` runs the step, loop and compliance benches over 20 samples outside CI, keeping every row line in `build/mismatch.txt`.

## Results

### Symmetric gate amplifier, drawn core

`make mismatch` (`signoff sim signoff/mismatch.toml step loop compliance --corner tt -j 8`) on commit 8d12d7d, 2026-12-25, 180 CPU minutes. The mirror, trim DAC, cascode, gate amplifier and CCII were simulated from their extracted layouts, the other blocks from their schematics. The dummy switches on VIN that were tried after this commit were not kept (failure note array-switch-kick), so this is the design as it stands.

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

No sample cycles now, and 16 of the 20 samples read 0.52 uA to 0.58 uA at code 1. Samples 1, 15, 20 and 8 read 0.66 uA, 0.83 uA, 1.86 uA and 2.38 uA. In those the gate amplifier's offset and the CCII's window move VIN's rest point close to the upper edge, where the CCII's upper half sinks current from VIN (design review G7). Sample 8 also misses the hold ripple row, by 0.03 LSB. The fall, which ends in the gate loop's slow tail at code 1, sets the settle figure in every sample.

### First cut of the gate amplifier, schematics

`signoff sim signoff/mismatch.toml step loop compliance --corner tt --schematic -j 4` on commit 79d736a with `signoff/mismatch.toml` as it was committed next, 2026-12-25, 42 CPU minutes. Every cell was simulated from its schematic, because the gate amplifier's layout did not yet follow its schematic at the time.

| Row | Limit | Nominal | Over 20 samples | Samples outside |
|---|---|---|---|---|
| settle_mismatch | at most 60 ns | 355 ns | 274 ns to 1188 ns, one sample without a value | all |
| hold_ripple_mismatch | at most 0.5 LSB | 0.069 LSB | 0.051 LSB to 0.543 LSB, one sample without a value | 1, and the one without a value |
| loop_pm_mismatch (codes 1 and 255) | at least 55 deg | 72.2 deg | 67.5 deg to 77.1 deg | 0 |
| compliance_mismatch | at most 0.25 LSB | 0.015 LSB | 0.0006 LSB to 0.036 LSB | 0 |

The step bench also prints the output at code 1 and at code 255 before trim.

| Sample | Code 1 (uA) | Code 255 (uA) | Rise (ns) | Fall (ns) | Hold ripple (LSB) |
|---|---|---|---|---|---|
| nominal | 0.727 | 125.70 | 163 | 355 | 0.069 |
| 1 | 2.638 | 124.68 | 315 | 633 | 0.439 |
| 2 | 0.891 | 126.37 | 166 | 477 | 0.165 |
| 3 | 1.119 | 123.33 | 162 | 636 | 0.172 |
| 4 | 1.030 | 124.73 | 223 | 386 | 0.154 |
| 5 | 16.87 (average of a cycle) | 125.73 | | | |
| 6 | 2.573 | 122.72 | 284 | 690 | 0.309 |
| 7 | 2.555 | 124.05 | 287 | 630 | 0.445 |
| 8 | 0.644 | 124.25 | 172 | 274 | 0.065 |
| 9 | 0.520 | 124.68 | 632 | 292 | 0.054 |
| 10 | 3.193 | 124.11 | 194 | 1188 | 0.543 |
| 11 | 0.605 | 122.04 | 169 | 378 | 0.051 |
| 12 | 0.542 | 124.41 | 161 | 384 | 0.079 |
| 13 | 0.591 | 122.99 | 182 | 307 | 0.074 |
| 14 | 1.090 | 125.85 | 155 | 575 | 0.175 |
| 15 | 0.558 | 125.26 | 152 | 391 | 0.063 |
| 16 | 0.775 | 125.01 | 190 | 278 | 0.064 |
| 17 | 0.757 | 127.90 | 292 | 373 | 0.067 |
| 18 | 0.756 | 126.00 | 173 | 417 | 0.084 |
| 19 | 0.625 | 126.77 | 177 | 477 | 0.063 |
| 20 | 0.668 | 126.02 | 161 | 504 | 0.070 |

## Trim DNL

The trim bench prints the worst trim step against the mean step (`trim_dnl_step`) in each of the 20 mismatch samples that the locked gain-error row runs, and the row `trim_dnl_mismatch` holds it to 0.25 steps. With binary fingers the CI runs of commits 4f26e95 and 8d12d7d gave 0.10 to 0.62 steps, with 10 samples over 0.25, because the carry from code 15 to 16 exchanges all 31 fingers (failure note trim-binary-dnl). The unit fingers decoded by the logic make every step one finger. In the CI run of commit 6cba632 (drawn core extracted, tt) the 20 samples gave 0.09 to 0.16 steps, and the gain error after trim stayed at 0.251 % or less, with the found code within one of the best. A sweep of the 32 trim codes alone, with the mirror and the trim DAC as schematics, gave 0.08 to 0.20 steps over the same samples.

## Findings on the first cut of the gate amplifier

- In sample 5 the output cycles at codes 0 and 1 for the whole hold, between 3.5 uA and 60 uA, with VIN swinging from 0.81 V to 1.08 V across both window edges. The step post finds no settled value there. The window of that sample lies 17 mV to 27 mV below the nominal one.
- At code 1 the output ranges from 0.52 uA to 3.19 uA in the other samples, against 0.5 uA, and it is 0.73 uA even without mismatch. At codes 0 and 1 the gate amplifier's output is at its ceiling and cannot bring M20 down to the array's current, so VIN rises until the CCII's upper half sinks the excess (failure note gate-amp-output-ceiling). VIN then rests only 20 mV below the window's upper edge (step bench at tt), where the CCII's soft edge sets the current, and any offset moves it further. The gate bench shows the same: at code 1 the gate loop's gain at 10 kHz is 1.1 dB with the CCII on VIN and 59 dB with the CCII taken out of a scratch copy of the bench (figure ``a0_db``, tt, schematic). This is the design review's finding G7, now measured. The DNL bench holds VIN at a fixed voltage and does not see it.
- The loop margin and the compliance hold over every sample.

A gate amplifier whose reference is a tap of the CCII's own window string was tried in a scratch copy (step and gate benches at tt, schematic). It left VIN at code 1 17 mV below the upper edge and the code-1 output at 0.96 uA, so the separate strings are not the main cause, and it was not kept. What is needed is a gate amplifier whose output reaches high enough on PG to turn M20 off at code 0.
