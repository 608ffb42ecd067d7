# Crossing corners

The locked limits are judged at four corners (tt, ss_hot, ss_cold, ff_cold). The ranges of the specification also allow fast devices hot at the lowest supply, and resistors and capacitors at the corner opposite to the transistors. `signoff/crossings.toml` adds four such corners to the DAC's configuration, and `make crossings` runs the blocks' short benches there, outside CI, keeping every row line in `build/crossings.txt`.

| Corner | Devices | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low | fast | 1.08 V | 105 C | best case |
| ss_cold_rc_fast | slow | 1.08 V | -40 C | best case |
| ss_hot_rc_fast | slow | 1.08 V | 105 C | best case |
| ff_cold_rc_slow | fast | 1.32 V | -40 C | worst case |

## Results

`make crossings` on commit 7554530, 2026-12-25, 4.8 minutes on one core. The mirror, trim DAC and cascode were extracted, every other block schematic. A figure marked "missed" fails its row, and "no value" means that the bench's post stopped on a run (see the notes below).

| Row | ff_hot_low | ss_cold_rc_fast | ss_hot_rc_fast | ff_cold_rc_slow |
|---|---|---|---|---|
| nb_settle | 0.1103 mV | 0.0001 mV | 0.0036 mV | 0 mV |
| bias_supply | 14.92 uA | 10.97 uA | 13.03 uA | 13.94 uA |
| vcm_load | 10.60 mV (missed) | 4.02 mV | 7.62 mV | 3.14 mV |
| unit_matching | 0.491 % | 0.676 % | 0.496 % | 0.677 % |
| unit_rout | 0.668 GOhm (missed) | 17.2 GOhm | 5.79 GOhm | 2.08 GOhm |
| driver_skew | 0.115 ns | 0.170 ns | 0.169 ns | 0.080 ns |
| comparator_resolution_pos | 1 right | 1 right | 1 right | 1 right |
| comparator_resolution_neg | 1 right | 1 right | 1 right | 1 right |
| ccii_convey_low | 52.0 uA | 49.9 uA | 36.4 uA | 0.46 uA (missed) |
| ccii_convey_high | 42.6 uA | 7.79 uA (missed) | 13.4 uA (missed) | 108 uA |
| ccii_idle | 298 nA (missed) | 0.06 nA | 10.6 nA | 10.1 nA |
| ccii_supply | 9.95 uA | 7.79 uA | 8.26 uA | 9.18 uA |
| gate_amp_margin | no value at 8 of 8 codes | 7 of 8 codes, code 255 no value | 3 of 8 codes no value, code 1 among them | 38.2 deg (missed) |
| gate_amp_tau_code1 | no value | 25.6 ns (missed) | no value | 18.1 ns (missed) |
| gate_amp_tau_code255 | no value | no value | no value | 4.74 ns |
| gate_amp_offset | no value | code 255 no value | 3 of 8 codes no value | 50.0 mV (missed) |
| gate_amp_supply | no value | no value | no value | 25.8 uA (missed) |
| ota_gain | 72.5 dB | 81.4 dB | 76.7 dB | 81.1 dB |
| ota_gain_code1 | 68.3 dB | 71.0 dB | 68.0 dB | 71.6 dB |
| ota_bandwidth | 30.7 MHz | 38.3 MHz | 26.8 MHz | 70.4 MHz |
| ota_margin | 53.7 deg (missed) | 61.7 deg | 52.8 deg (missed) | 53.7 deg (missed) |
| ota_margin_code1 | 46.8 deg (missed) | 63.9 deg | 59.9 deg | 66.8 deg |
| ota_supply | 18.5 uA | 12.9 uA | 15.3 uA | 18.6 uA |
| ota_slew | 90.7 ns (missed) | 145 ns (missed) | 171 ns (missed) | 127 ns (missed) |
| ota_offset, 3 sigma | 12.0 mV (missed) | 12.1 mV (missed) | 11.1 mV (missed) | 17.1 mV (missed) |

## Notes

- The gate amplifier has no loop gain above unity at the lowest frequency where VIN's rest point leaves its input stage's range. At ff_hot_low that is every code. The cause was not traced further than this. It is the headroom finding G2 of the design review, and it is not fixed.
- At ff_cold_rc_slow the CCII conveys only 0.46 uA into VIN 20 mV below its lower edge, so its lower comparator has not tripped there. The cause was not traced. At the two rc_fast corners the upper half conveys 7.8 uA and 13.4 uA against 32 uA, the slow-device shortfall that the locked corners show as well.
- The CCII's idle current at ff_hot_low is 298 nA against 20 nA. Its source was not traced.
- The OTA's slew and offset rows miss at every corner, as they do at the locked corners. Its margin at code 255 falls 1 deg to 2 deg under 55 deg at three of the four crossings.
- The bias block's VCM load shift misses by 0.6 mV at ff_hot_low, and one array unit's output resistance falls to 0.67 GOhm there.
- The whole-circuit benches (step, function, trim, codes) were not run at these corners.

Every miss above is listed in signoff/pending under `corner_crossings`.
