# Crossing corners

The locked limits are judged at four corners (tt, ss_hot, ss_cold, ff_cold). The ranges of the specification also allow the other ends of the supply and temperature ranges with each kind of device, and resistors and capacitors at the corner opposite to the transistors. `signoff/crossings.toml` adds such corners to the DAC's configuration, and `make crossings` runs the blocks' short benches at the first four and the whole-loop DC transfer of the dnl bench at all nine, outside CI, keeping every row line in `build/crossings.txt`. The corners with typical and fast devices at 105 C and either supply are in `signoff/hot.toml`, whose dnl rows run in CI.

| Corner | Devices | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low | fast | 1.08 V | 105 C | best case |
| ss_cold_rc_fast | slow | 1.08 V | -40 C | best case |
| ss_hot_rc_fast | slow | 1.08 V | 105 C | best case |
| ff_cold_rc_slow | fast | 1.32 V | -40 C | worst case |
| ss_hot_high | slow | 1.32 V | 105 C | worst case |
| ss_cold_high | slow | 1.32 V | -40 C | worst case |
| tt_cold_high | typical | 1.32 V | -40 C | typical |
| tt_cold_low | typical | 1.08 V | -40 C | typical |
| ff_cold_low | fast | 1.08 V | -40 C | best case |

## Results

`make crossings` on commit 2657470, 2026-12-26, on a machine shared with other runs. The mirror, trim DAC, cascode, gate amplifier and CCII were extracted, the bias, array, drivers, comparator and OTA schematic. The dnl bench ran without mismatch (`--samples 0`). A figure marked "missed" fails its row, and "no value" means that the bench printed none (see the notes below).

| Row | ff_hot_low | ss_cold_rc_fast | ss_hot_rc_fast | ff_cold_rc_slow |
|---|---|---|---|---|
| nb_settle | 0.1103 mV | 0.0001 mV | 0.0036 mV | 0 mV |
| bias_supply | 14.92 uA | 10.97 uA | 13.03 uA | 13.94 uA |
| vcm_load | 10.6 mV (missed) | 4.019 mV | 7.625 mV | 3.143 mV |
| unit_matching | 0.4914 % | 0.6759 % | 0.4956 % | 0.677 % |
| unit_rout | 0.668 GOhm (missed) | 17.21 GOhm | 5.785 GOhm | 2.076 GOhm |
| driver_skew | 0.1146 ns | 0.1696 ns | 0.1688 ns | 0.07962 ns |
| comparator_resolution_pos | 1 right | 1 right | 1 right | 1 right |
| comparator_resolution_neg | 1 right | 1 right | 1 right | 1 right |
| ccii_convey_low | 65.36 uA | 61.59 uA | 44.15 uA | 0 uA (missed) |
| ccii_convey_high | 47.41 uA | 12.93 uA (missed) | 16.75 uA (missed) | 148.7 uA |
| ccii_idle | 2.808 nA | 0.0001 nA (no value, see the notes) | 0.58 nA | 0.0092 nA |
| ccii_supply | 9.195 uA | 7.884 uA | 8.346 uA | 9.312 uA |
| gate_amp_margin | 47.6 deg (missed at 6 of 8 codes) | 50.77 deg (missed at 5 of 8 codes) | 43.34 deg (missed at 6 of 8 codes) | 31.89 deg (missed at 5 of 8 codes) |
| gate_amp_tau_code1 | 73.84 ns (missed) | 30.49 ns (missed) | 72.51 ns (missed) | 24.34 ns (missed) |
| gate_amp_tau_code255 | 14.37 ns (missed) | 11.2 ns (missed) | 21.79 ns (missed) | 5.454 ns (missed) |
| gate_amp_offset | 12.4 mV | 22.02 mV | 23.32 mV | 45.75 mV (missed at 8 of 8 codes) |
| gate_amp_supply | 21.92 uA | 18.34 uA | 19.68 uA | 23.38 uA |
| ota_gain | 72.52 dB | 81.42 dB | 76.65 dB | 81.12 dB |
| ota_gain_code1 | 68.32 dB | 70.97 dB | 68.01 dB | 71.61 dB |
| ota_bandwidth | 30.66 MHz | 38.29 MHz | 26.78 MHz | 70.36 MHz |
| ota_margin | 53.72 deg (missed) | 61.69 deg | 52.76 deg (missed) | 53.66 deg (missed) |
| ota_margin_code1 | 46.76 deg (missed) | 63.93 deg | 59.89 deg | 66.85 deg |
| ota_supply | 18.52 uA | 12.87 uA | 15.28 uA | 18.58 uA |
| ota_slew | 90.72 ns (missed) | 144.9 ns (missed) | 170.7 ns (missed) | 127.1 ns (missed) |
| ota_offset | 11.96 mV (missed) | 12.14 mV (missed) | 11.09 mV (missed) | 17.09 mV (missed) |

Whole-loop DC transfer (dnl bench), rows `low_code_steps_crossings` (smallest step over codes 0 to 31, at least 0.5 LSB) and `dnl_crossings` (at most 0.5 LSB):

| Corner | Code 0 | Code 1 | Smallest step, codes 0 to 31 | Worst DNL | VIN off 0.21 V below VDDA, worst |
|---|---|---|---|---|---|
| ff_hot_low | 0.171 uA | 0.530 uA | 0.714 LSB | 0.286 LSB | 42.9 mV |
| ss_cold_rc_fast | 0.00003 uA | 0.483 uA | 0.989 LSB | 0.011 LSB | 29.0 mV |
| ss_hot_rc_fast | 0.006 uA | 0.486 uA | 0.980 LSB | 0.020 LSB | 59.5 mV |
| ff_cold_rc_slow | 0.001 uA | 0.520 uA | 1.005 LSB | 0.035 LSB | 45.8 mV |
| ss_hot_high | 0.007 uA | 0.489 uA | 0.981 LSB | 0.019 LSB | 34.7 mV |
| ss_cold_high | 0.00006 uA | 0.486 uA | 0.989 LSB | 0.011 LSB | 34.0 mV |
| tt_cold_high | 0.0002 uA | 0.495 uA | 0.997 LSB | 0.003 LSB | 15.9 mV |
| tt_cold_low | 0.0001 uA | 0.493 uA | 0.997 LSB | 0.003 LSB | 6.7 mV |
| ff_cold_low | 0.0004 uA | 0.517 uA | 1.005 LSB | 0.035 LSB | 18.2 mV |

## Notes

- The low-code steps hold at every crossing: every step over codes 0 to 31 is at least 0.71 LSB. The CCII's idle current at the window's centre is at most 2.8 nA (292 nA at ff_hot_low before the CCII's bleeds).
- At ss_cold_rc_fast and ss_cold_high the dnl bench's DC sweep first stopped at code 0.5. There INT falls from 0.35 V to 0.06 V and VC by 0.22 V within half a code, as the offset integrator takes hold, and the sweep did not converge there within the 100 Newton iterations a point that the bench then allowed. With 1000 the sweep passes there, and the two rows above are from such a run (the other seven corners ran with 100). The bench keeps 100, because with 1000 the first operating point failed in 3 of the 20 samples at tt in the CI run of commit 26e1d47.
- At ss_cold_rc_fast the ccii bench's idle current is 0.0001 nA, which the sign-off took for a figure in the wrong unit. The bench now declares the figure as printed.
- At ff_cold_rc_slow the CCII conveys nothing into VIN 20 mV below its lower edge, so its lower comparator has not tripped there, and the gate amplifier holds VIN 45.7 mV from the window's centre at every code, because VREF itself sits there with the slow resistors. At the two rc_fast corners the upper half conveys 12.9 uA and 16.7 uA against 32 uA, the shortfall of ss_cold and ss_hot.
- The gate loop's margin and time constants miss as they do at the locked corners. The OTA's slew and offset rows miss at every corner, and its margin at code 255 falls 1 deg to 2 deg under 55 deg at three of the four block corners.
- The bias block's VCM load shift misses by 0.6 mV at ff_hot_low, and one array unit's output resistance falls to 0.67 GOhm there.
- The step, function, trim and codes benches were not run at these corners.

Every miss above is listed in signoff/pending under `corner_crossings`.
