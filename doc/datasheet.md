# Datasheet: 8-bit current-output DAC, IHP SG13G2

The DAC sources code × 0.5 uA into a load held between 0.45 V and 0.70 V and trims its own full-scale gain against a 127.5 uA reference after every reset. It is built from sg13_lv devices for a 1.08 V to 1.32 V supply and -40 C to 105 C. The circuit, its ports and its operation are described in the README.

Every figure below comes from the schematic netlists with estimated wire loads, simulated in ngspice by `signoff run signoff/dac.toml` at the four corners of the locked limits (tt 1.2 V 25 C, ss 1.08 V -40 C and 105 C, ff 1.32 V -40 C), in the run named under each table. No cell was drawn at the time of those runs, so no figure here is from an extracted netlist. The mirror, trim DAC and cascode have been drawn since, and their extracted figures are in the layout note.

## Corners

| Corner | Process | VDDA, VDDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 25 C | typical |
| ss_hot | slow | 1.08 V | 105 C | worst case |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |

## Characteristics

Copied from `spec/table.md` of the CI run of commit e0cc1ba (`.ci/run` on a fresh clone, 2026-12-25). The rows after the locked ones are the project's own rows on the blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: full-scale error after its own trim, typical | at most 0.8 | 0.18965 | % | tt | 0.18965 | 0.18965 | met on the schematic |
| Whole circuit from power-up: full-scale error after its own trim | at most 0.8 | 0.18965 | % | tt | 0.016549 | 0.18965 | met on the schematic |
| Code 1 to 255 and back, settled within 0.5 LSB into 1 kOhm and 2 pF | at most 60 | 1852 | ns | ff_cold | 987.1 | 1852 | missed on the schematic |
| Settling, stretch goal | at most 30 | 1852 | ns | ff_cold | 987.1 | 1852 | missed on the schematic (stretch) |
| Output excursion over the second half of each hold | at most 0.5 | 2.245 | LSB | ss_cold | 0.7434 | 2.245 | missed on the schematic |
| Full-scale gain error after trim | at most 0.8 | 0.2557 | % | tt | 0.007843 | 0.2557 | met on the schematic |
| Full-scale gain error after trim, 20 mismatch samples | at most 0.8 | 0.5365 | % | tt sample 3 | 0.03843 | 0.5365 | met on the schematic |
| Full-scale gain error before trim (reported) | no limit | 1.344 | % | tt | 0.4486 | 1.95 | measured on the schematic (stretch) |
| Full-scale gain error before trim, 20 mismatch samples (reported) | no limit | 2.551 | % | tt sample 1 | 0.02118 | 2.551 | measured on the schematic (stretch) |
| Trim search length in 10 MHz clock cycles | at most 24 | 22 | cycles | tt | 22 | 22 | met on the schematic |
| Distance of the found trim code from the best one | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Worst \|DNL\| over all 256 codes | at most 0.5 | 0.1398 | LSB | tt sample 14 | 0.01784 | 0.1398 | met on the schematic |
| Worst \|DNL\|, stretch goal | at most 0.25 | 0.1398 | LSB | tt sample 14 | 0.01784 | 0.1398 | met on the schematic (stretch) |
| Full-scale current shift, output swept from 0.45 V to 0.70 V | at most 0.25 | 0.0958 | LSB | tt | 0.0004 | 0.0958 | met on the schematic |
| Supply current at code 255, output current excluded | at most 160 | 71.91 | uA | tt | 71.91 | 71.91 | met on the schematic |
| Regulated-cascode loop phase margin at codes 1 and 255 | at least 55 |  | deg |  |  |  | not measured |
| Model full-scale settling time against the transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking trim bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Routing violations of the trim logic | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Trim DAC, full scale at trim code 0 against code 15 | at most -5.5 | -5.761 | % | ss_hot | -6.719 | -5.761 | met on the schematic |
| Trim DAC, full scale at trim code 30 against code 15 | at least 5.5 | 5.761 | % | ss_hot | 5.761 | 6.719 | met on the schematic |
| Trim DAC, worst step against the mean step | at most 0.25 | 0.06754 | steps | ss_cold | 0.0009645 | 0.06754 | met on the schematic |
| CCII current into VIN with VIN 40 mV below the window | at least 32 | 13.746 | uA | ss_hot | 13.746 | 59.53 | missed on the schematic |
| CCII current out of VIN with VIN 40 mV above the window | at least 32 | 17.378 | uA | ss_cold | 17.378 | 74.724 | missed on the schematic |
| CCII current at VIN in the middle of the window | at most 20 | 17.472 | nA | ss_hot | 0.0095797 | 17.472 | met on the schematic |
| CCII supply current, idle | at most 10 | 9.2231 | uA | ff_cold | 7.7218 | 9.2231 | met on the schematic |
| NB error 2.5 us after VDDA reaches 1.08 V at power-up | at most 0.3 | 0.0027 | mV | ss_hot | 0 | 0.0027 | met on the schematic |
| Bias block supply current, its two 2 uA outputs excluded | at most 15 | 14.175 | uA | ff_cold | 10.779 | 14.175 | met on the schematic |
| VCM shift while sinking or sourcing 10 uA | at most 10 | 7.6248 | mV | ss_hot | 3.1428 | 7.6248 | met on the schematic |
| Relative sigma of one 125 nA unit, from 16 separate units in each of 20 samples | at most 0.7 | 0.57695 | % | tt, mean of 20 samples | 0.57695 | 0.57695 | met on the schematic |
| Output resistance of one unit | at least 2 | 2.0757 | GOhm | ff_cold | 2.0757 | 17.215 | met on the schematic |
| Skew between the array's steering bits | at most 0.5 | 0.16848 | ns | ss_cold | 0.079876 | 0.16848 | met on the schematic |
| Regulated-cascode loop gain at low frequency, code 255 | at least 60 | 51.981 | dB | ss_hot | 51.981 | 62.728 | missed on the schematic |
| Regulated-cascode loop gain at low frequency, code 1 | at least 60 | 53.367 | dB | ss_hot | 53.367 | 61.134 | missed on the schematic |
| Regulated-cascode loop bandwidth at code 255 | at least 20 | 12.055 | MHz | ss_hot | 12.055 | 33.395 | missed on the schematic |
| Phase margin of the OTA fixture loop at code 255 | at least 55 | 53.233 | deg | ff_cold | 53.233 | 64.113 | missed on the schematic |
| Phase margin of the OTA fixture loop at code 1 | at least 55 | 61.666 | deg | ff_cold | 61.666 | 66.991 | met on the schematic |
| OTA supply current at code 255 | at most 20 | 15.732 | uA | ff_cold | 11.788 | 15.732 | met on the schematic |
| OTA output slew at the floor bias, to 90 % of the step | at most 15 | 120.42 | ns | ss_hot | 61.185 | 120.42 | missed on the schematic |
| X - VIN at code 255, three sigma over 20 mismatch samples | at most 2 | 2.7869 | mV | tt, 3sigma of 20 samples | -2.6207 | 2.7869 | missed on the schematic |
| Comparator decision right for +0.125 uA within one clock | at least 1 | 1 | right | tt | 1 | 1 | met on the schematic |
| Comparator decision right for -0.125 uA within one clock | at least 1 | 1 | right | tt | 1 | 1 | met on the schematic |
| Capacitance of the mirror gate line PG | at most 2 |  | pF |  |  |  | not measured |
| Capacitance of the output device's drain X | at most 0.25 |  | pF |  |  |  | not measured |
| Trim code after a 200 ns reset from code 0, against the trim from power-up | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Steps 1 to 2 and 2 to 1 settled within 0.5 LSB, worse edge | at most 100 | 1481 | ns | ff_cold | 1072 | 1481 | missed on the schematic |
| Output excursion over the second half of holds at codes 7 and 63, the top codes of the two lower CCII gain settings | at most 0.5 | 9.26 | LSB | ss_hot | 5.596 | 9.26 | missed on the schematic |

## Curves

![Power-up, trim and two codes](function_tt.png)

The whole circuit from unpowered nodes at tt: the supplies ramp in 1 us, RST_N rises 0.5 us later, the logic holds the trim set-up for 32 cycles and searches for 22, and READY rises at 6.85 us. Code 255 and then code 1 drive the 1 kOhm and 2 pF load.

![Steps](step_tt.png)

Steps from code 0 to 1, 1 to 255 and 255 to 1 at tt, with trim code 15. The settling of the output current follows the settling of PG, which the CCII brings in slowly once VIN rests near a window edge.
