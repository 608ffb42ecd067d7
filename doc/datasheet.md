# Datasheet: 8-bit current-output DAC, IHP SG13G2

The DAC sources code × 0.5 uA into a load held between 0.45 V and 0.70 V and trims its own full-scale gain against a 127.5 uA reference after every reset. It is built from sg13_lv devices for a 1.08 V to 1.32 V supply and -40 C to 105 C. The circuit, its ports and its operation are described in the README.

Every figure below, but for those of the section on 105 C with typical and fast devices, comes from `signoff run signoff/dac.toml` at the four corners of the locked limits (tt 1.2 V 25 C, ss 1.08 V -40 C and 105 C, ff 1.32 V -40 C), in the CI run of commit e612038 (`.ci/run` on a fresh clone with an empty HOME, 2026-12-27). The mirror, trim DAC, cascode, gate amplifier and CCII were simulated from their extracted layouts, and the other blocks from their schematics with estimated wire loads. Every bench feeds IBIAS as 1 uA with 50 MOhm in parallel; the gain error before trim moves with the source's own resistance (that resistor takes about 1.3 % of the bias current), while the error after trim stays within the trim's quantisation. signoff's status column says "on the schematic" for every row, because some cells are still schematics.

## Corners

| Corner | Process | VDDA, VDDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 25 C | typical |
| ss_hot | slow | 1.08 V | 105 C | worst case |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |

## Characteristics

Copied from `spec/table.md` of the CI run of commit e612038 (`.ci/run` on a fresh clone with an empty HOME, 2026-12-27). The rows after the locked ones are the project's own rows on the blocks. Every row that is missed or not measured is listed in `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: full-scale error after its own trim, typical | at most 0.8 | 0.0065882 | % | tt | 0.0065882 | 0.0065882 | met on the schematic |
| Whole circuit from power-up: full-scale error after its own trim | at most 0.8 | 0.11153 | % | ff_cold | 0.0065882 | 0.11153 | met on the schematic |
| Code 1 to 255 and back, settled within 0.5 LSB into 1 kOhm and 2 pF | at most 60 | 897.8 | ns | ss_cold | 568.4 | 897.8 | missed on the schematic |
| Settling, stretch goal | at most 30 | 897.8 | ns | ss_cold | 568.4 | 897.8 | missed on the schematic (stretch) |
| Output excursion over the second half of each hold | at most 0.5 | 0.4664 | LSB | ss_hot | 0.07113 | 0.4664 | met on the schematic |
| Full-scale gain error after trim | at most 0.8 | 0.1114 | % | ff_cold | 0.00549 | 0.1114 | met on the schematic |
| Full-scale gain error after trim, 20 mismatch samples | at most 0.8 | 0.2314 | % | tt sample 16 | 0.009412 | 0.2314 | met on the schematic |
| Full-scale gain error before trim (reported) | no limit | 1.227 | % | tt | 0.1114 | 2.134 | measured on the schematic (stretch) |
| Full-scale gain error before trim, 20 mismatch samples (reported) | no limit | 1.232 | % | tt sample 1 | 0.004706 | 2.965 | measured on the schematic (stretch) |
| Trim search length in 10 MHz clock cycles | at most 24 | 22 | cycles | tt | 22 | 22 | met on the schematic |
| Distance of the found trim code from the best one | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Worst \|DNL\| over all 256 codes | at most 0.5 | 0.1113 | LSB | tt sample 15 | 0.02242 | 0.1113 | met on the schematic |
| Worst \|DNL\|, stretch goal | at most 0.25 | 0.1113 | LSB | tt sample 15 | 0.02242 | 0.1113 | met on the schematic (stretch) |
| Full-scale current shift, output swept from 0.45 V to 0.70 V | at most 0.25 | 0.0012 | LSB | ss_hot | 0.0002 | 0.0012 | met on the schematic |
| Supply current at code 255, output current excluded | at most 160 | 99.958 | uA | tt | 99.958 | 99.958 | met on the schematic |
| Regulated-cascode loop phase margin at codes 1 and 255 | at least 55 | 60.42 | deg | ff_cold code=255 | 60.42 | 74.39 | met on the schematic |
| Model full-scale settling time against the transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking trim bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Routing violations of the trim logic | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Regulated-cascode loop phase margin at code 255 in trim mode, M23s into SUM | at least 55 | 60.29 | deg | ff_cold code=255 mode=1 | 60.29 | 72.2 | met on the schematic |
| Output 20 us after a step from a long rest at code 0, against the code's DC value | at most 0.5 | 0.0001157 | LSB | tt code=4 | 5.2397e-08 | 0.0001157 | met on the schematic |
| Output 20 us after a step from a long rest at code 0 to code 4, 20 mismatch samples | at most 0.5 | 0.00045434 | LSB | tt code=4 sample 7 | 9.0503e-07 | 0.00045434 | met on the schematic |
| Trim DAC, full scale at trim code 0 against code 15 | at most -5.5 | -5.66 | % | ss_cold | -7.258 | -5.66 | met on the schematic |
| Trim DAC, full scale at trim code 30 against code 15 | at least 5.5 | 5.66 | % | ss_cold | 5.66 | 7.258 | met on the schematic |
| Trim DAC, worst step against the mean step | at most 0.25 | 0.001949 | steps | ss_hot | 0.0009924 | 0.001949 | met on the schematic |
| Trim DAC, worst step against the mean step, 20 mismatch samples | at most 0.25 | 0.1602 | steps | tt sample 17 | 0.08959 | 0.1602 | met on the schematic |
| CCII current into VIN with VIN 40 mV below the window | at least 32 | 13.825 | uA | ss_hot | 13.825 | 83.3 | missed |
| CCII current out of VIN with VIN 40 mV above the window | at least 32 | 31.324 | uA | ss_cold | 31.324 | 100.12 | missed |
| CCII current at VIN in the middle of the window | at most 20 | 0.48848 | nA | ss_hot | 0.00016384 | 0.48848 | met |
| CCII supply current, idle | at most 10 | 9.3705 | uA | ff_cold | 7.8088 | 9.3705 | met |
| CCII active loop, VIN-high half (falling edge), worst phase margin over the errors, at the fastest code of each BETA group | at least 60 |  | deg |  |  |  | not measured |
| CCII active loop, VIN-low half (rising edge), worst phase margin over the errors below the code current, at the fastest code of each BETA group | at least 60 |  | deg |  |  |  | not measured |
| Handover error of the VIN-high half at code 1, the end of the falling edge: below it the active loop crosses over under 15.9 MHz | at most 0.5 |  | uA |  |  |  | not measured |
| Handover error of the VIN-low half at code 255, the end of the rising edge: below it the active loop crosses over under 15.9 MHz | at most 2 |  | uA |  |  |  | not measured |
| VIN inside the CCII window for good after the supply ramp, before the first code at 3 us | at most 1500 | 749.2 | ns | ss_hot | 211.6 | 749.2 | met on the schematic |
| Gate loop phase margin at the lowest and highest code of each BETA group | at least 60 | 40.86 | deg | ff_cold code=255 | 40.86 | 68 | missed on the schematic |
| Gate loop closed-loop time constant at code 1, from its crossover | at most 10 | 70.12 | ns | ss_hot code=1 | 27.25 | 70.12 | missed on the schematic |
| Gate loop closed-loop time constant at code 255, from its crossover | at most 5 | 14.57 | ns | ss_hot code=255 | 6.067 | 14.57 | missed on the schematic |
| VIN at rest against the window centre, a quarter of the window, so mismatch and hold ripple keep the other quarter | at most 25 | 29.585 | mV | ss_cold code=255 | 1.9222 | 29.585 | missed on the schematic |
| Gate amplifier supply current at code 255 | at most 25 | 23.438 | uA | ff_cold code=255 | 18.293 | 23.438 | met on the schematic |
| NB error 2.5 us after VDDA reaches 1.08 V at power-up | at most 0.3 | 0.003 | mV | ss_hot | 0 | 0.003 | met on the schematic |
| Bias block supply current, its three 2 uA outputs excluded | at most 15 | 14.175 | uA | ff_cold | 10.779 | 14.175 | met on the schematic |
| VCM shift while sinking or sourcing 10 uA | at most 10 | 7.6249 | mV | ss_hot | 3.1428 | 7.6249 | met on the schematic |
| Relative sigma of one 125 nA unit, from 16 separate units in each of 20 samples | at most 0.7 | 0.57695 | % | tt, mean of 20 samples | 0.57695 | 0.57695 | met on the schematic |
| Output resistance of one unit | at least 2 | 2.0757 | GOhm | ff_cold | 2.0757 | 17.215 | met on the schematic |
| Skew between the array's steering bits | at most 0.5 | 0.16848 | ns | ss_cold | 0.079876 | 0.16848 | met on the schematic |
| Regulated-cascode loop gain at low frequency, code 255 | at least 60 | 79.927 | dB | ss_hot | 79.927 | 86.605 | met on the schematic |
| Regulated-cascode loop gain at low frequency, code 1 | at least 60 | 65.889 | dB | ss_hot | 65.889 | 73.117 | met on the schematic |
| Regulated-cascode loop bandwidth at code 255 | at least 20 | 21.779 | MHz | ss_hot | 21.779 | 46.514 | met on the schematic |
| Phase margin of the OTA fixture loop at code 255 | at least 55 | 66.57 | deg | ff_cold | 66.57 | 80.577 | met on the schematic |
| Phase margin of the OTA fixture loop at code 1 | at least 55 | 61.436 | deg | ff_cold | 61.436 | 70.328 | met on the schematic |
| OTA supply current at code 255 | at most 20 | 19.511 | uA | ff_cold | 15.195 | 19.511 | met on the schematic |
| OTA output slew at the floor bias, to 90 % of the step | at most 15 | 225.89 | ns | ss_hot | 114.56 | 225.89 | missed on the schematic |
| X - VIN at code 255, three sigma over 20 mismatch samples | at most 2 | 12.326 | mV | tt, 3sigma of 20 samples | -13.254 | 12.326 | missed on the schematic |
| Comparator decision right for +0.125 uA within one clock | at least 1 | 1 | right | tt | 1 | 1 | met on the schematic |
| Comparator decision right for -0.125 uA within one clock | at least 1 | 1 | right | tt | 1 | 1 | met on the schematic |
| Capacitance of the mirror gate line PG | at most 2 | 0.60841 | pF | tt code=255 | 0.19397 | 0.60841 | met on the schematic |
| Capacitance of the output device's drain X | at most 0.25 | 0.65065 | pF | ss_cold code=255 | 0.24921 | 0.65065 | missed on the schematic |
| Trim code after a 200 ns reset from code 0, against the trim from power-up | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Steps 1 to 2 and 2 to 1 settled within 0.5 LSB, worse edge | at most 100 | 56.97 | ns | ss_hot | 28.86 | 56.97 | met on the schematic |
| Output excursion over the second half of holds at codes 7 and 63, the top codes of the two lower CCII gain settings | at most 0.5 | 0.05081 | LSB | tt | 0.03438 | 0.05081 | met on the schematic |
| Full-scale current shift, output swept from 0.45 V to 0.70 V, with the gate amplifier's reference at either window edge | at most 0.25 | 3.8946 | LSB | ss_cold | 0.0034 | 3.8946 | missed on the schematic |
| Full-scale change between the gate amplifier's reference at the upper and the lower window edge, against the full scale at the centre | at most 0.1 | 8.4582 | % | ss_cold | 1.3154 | 8.4582 | missed on the schematic |

## At 105 C with typical and fast devices

The specification's range includes 105 C with fast devices, which the locked corners do not hold. `signoff/hot.toml` runs the DC transfer, the step from a long rest and the regulated-cascode loop at 105 C with typical devices (tt_hot_low, tt_hot_high) and with fast devices and best-case resistors and capacitors (ff_hot_low, ff_hot_high), at 1.08 V and 1.32 V. Copied from its `spec/table.md` in the CI run of commit e612038, with the same netlists as above. The loop's margin at code 255 misses with fast devices; both loop rows are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest step of the DC output over codes 0 to 31, in end-point LSB: a missing or reversed step fails | at least 0.5 | 0.9992 | LSB | tt_hot_high | 0.9992 | 1.004 | met on the schematic |
| Worst \|DNL\| over all 256 codes at DC, read at OUT | at most 0.5 | 0.06837 | LSB | ff_hot_high | 0.0008851 | 0.06837 | met on the schematic |
| Output 20 us after a step from a long rest at code 0, against the code's DC value | at most 0.5 | 0.0013287 | LSB | ff_hot_high code=4 | 3.7398e-08 | 0.0013287 | met on the schematic |
| Regulated-cascode loop phase margin at codes 1 and 255 | at least 55 | 53.54 | deg | ff_hot_low code=255 | 53.54 | 64.51 | missed on the schematic |
| Regulated-cascode loop phase margin at code 255 in trim mode, M23s into SUM | at least 55 | 53.23 | deg | ff_hot_low code=255 mode=1 | 53.23 | 64.25 | missed on the schematic |

## Curves

![Power-up, trim and two codes](function_tt.png)

The whole circuit from unpowered nodes at tt, from the function bench (`signoff sim signoff/dac.toml function --corner tt` on commit e653ff2): the supplies ramp in 1 us, RST_N rises 0.5 us later, the logic holds the trim set-up for 32 cycles and searches for 22, and READY rises at 6.85 us. Code 255 and then code 1 drive the 1 kOhm and 2 pF load.

![Steps](step_tt.png)

Steps from code 0 to 1, 1 to 255 and 255 to 1 at tt, with trim code 15, from the step bench (`signoff sim signoff/dac.toml step --corner tt` on commit e653ff2). At code 0 the output goes into SUM and OUT reads under 20 pA. On the step to code 1 the output moves from SUM to OUT, and the idle cascode gate, joined to CG, pulls OUT to -50 uA for under 1 ns. The output then settles within 0.25 uA of its final 0.494 uA in 46 ns. On the rise VIN dips to 0.29 V and the output settles in 271 ns. On the fall VIN swings up to VDDA, the output spikes to 279 uA for about 7 ns (the array switches kick VIN down first, failure note array-switch-kick), VIN rings across the CCII's window for some 300 ns, and the output then ends in the gate loop's linear tail at code 1, settling in 568 ns (settling note).
