# Crossing corners

The locked limits are judged at four corners (tt, ss_hot, ss_cold, ff_cold). The ranges of the specification also allow fast devices hot at the lowest supply, and resistors and capacitors at the corner opposite to the transistors. `signoff/crossings.toml` adds four such corners to the DAC's configuration, and `make crossings` runs the blocks' short benches there, outside CI, keeping every row line in `build/crossings.txt`.

| Corner | Devices | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low | fast | 1.08 V | 105 C | best case |
| ss_cold_rc_fast | slow | 1.08 V | -40 C | best case |
| ss_hot_rc_fast | slow | 1.08 V | 105 C | best case |
| ff_cold_rc_slow | fast | 1.32 V | -40 C | worst case |

## Results

`make crossings` on commit 8d12d7d, 2026-12-25, 9.8 minutes of wall time on a machine shared with other runs. The mirror, trim DAC, cascode, gate amplifier and CCII were extracted, the bias, array, drivers, comparator and OTA schematic. A figure marked "missed" fails its row, and "no value" means that the bench's post stopped on a run (see the notes below). The run of commit 7554530, before the gate amplifier was drawn and got its symmetric first stage, gave the same figures to three digits for the bias, array, drivers and comparator.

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
| ccii_convey_low | 52.46 uA | 53.59 uA | 39.29 uA | 0.4442 uA (missed) |
| ccii_convey_high | 45.06 uA | 10.69 uA (missed) | 15.33 uA (missed) | 118.5 uA |
| ccii_idle | 292.3 nA (missed) | 0.05688 nA | 9.686 nA | 9.835 nA |
| ccii_supply | 9.901 uA | 7.741 uA | 8.225 uA | 9.134 uA |
| gate_amp_margin | no value at 7 of 8 codes | 46.11 deg (missed at 5 of 8 codes) | 48.41 deg (missed at 5 of 8 codes) | 29.08 deg (missed at 5 of 8 codes) |
| gate_amp_tau_code1 | no value | 27.35 ns (missed) | 61.24 ns (missed) | 21.57 ns (missed) |
| gate_amp_tau_code255 | no value | 10.38 ns (missed) | 19.24 ns (missed) | 5.034 ns (missed) |
| gate_amp_offset | no value at 7 of 8 codes | 22.06 mV | 29.22 mV (missed at 4 of 8 codes) | 34.95 mV (missed at 8 of 8 codes) |
| gate_amp_supply | no value | 17.55 uA | 18.86 uA | 22.4 uA |
| ota_gain | 72.52 dB | 81.42 dB | 76.65 dB | 81.12 dB |
| ota_gain_code1 | 68.32 dB | 70.97 dB | 68.01 dB | 71.61 dB |
| ota_bandwidth | 30.66 MHz | 38.29 MHz | 26.78 MHz | 70.36 MHz |
| ota_margin | 53.72 deg (missed) | 61.69 deg | 52.76 deg (missed) | 53.66 deg (missed) |
| ota_margin_code1 | 46.76 deg (missed) | 63.93 deg | 59.89 deg | 66.85 deg |
| ota_supply | 18.52 uA | 12.87 uA | 15.28 uA | 18.58 uA |
| ota_slew | 90.72 ns (missed) | 144.9 ns (missed) | 170.7 ns (missed) | 127.1 ns (missed) |
| ota_offset | 11.96 mV (missed) | 12.14 mV (missed) | 11.09 mV (missed) | 17.09 mV (missed) |

## Notes

- At ff_hot_low the gate bench finds no loop gain above unity at its lowest frequency at seven of its eight codes. The CCII there draws 292 nA from VIN at the window's centre, against 20 nA, so it holds VIN instead of the gate loop (design review G3). Its source was not traced.
- At the other three crossings the gate loop has gain at every code. Its margin and time constants miss as they do at the locked corners, and at ff_cold_rc_slow, with the slow MIM of C_I, the margin falls to 29 deg at code 255 and VIN rests 27 mV to 35 mV from the centre at every code.
- At ff_cold_rc_slow the CCII conveys only 0.44 uA into VIN 20 mV below its lower edge, so its lower comparator has not tripped there. The cause was not traced. At the two rc_fast corners the upper half conveys 10.7 uA and 15.3 uA against 32 uA, the same shortfall as at ss_cold and ss_hot.
- The OTA's slew and offset rows miss at every corner, as they do at the locked corners. Its margin at code 255 falls 1 deg to 2 deg under 55 deg at three of the four crossings.
- The bias block's VCM load shift misses by 0.6 mV at ff_hot_low, and one array unit's output resistance falls to 0.67 GOhm there.
- The whole-circuit benches (step, function, trim, codes) were not run at these corners.

Every miss above is listed in signoff/pending under `corner_crossings`.
