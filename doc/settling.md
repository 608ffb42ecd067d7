# Settling

A step of the code changes the array's sink current at VIN at once, while the mirror gate PG still holds the old current in M20. The difference, the error e = I(M20) − code × 125 nA, flows into VIN and moves it out of the CCII's window. Three mechanisms then bring PG to its new level, one after the other. Each table names the run that made it and which cells were extracted. Attempts 0 to 5 were run before the gate amplifier and the CCII were drawn, so their figures are from those two schematics with the extracted mirror, trim DAC and cascode; attempt 6 was run on the drawn core. The step figures of the drawn core at every corner are in the table of the last CI run in the README.

## The three phases

- Slew. With VIN outside the window, the CCII conveys its largest current and its Z output drives the gate amplifier's integrator node VC, so VC moves at about β·e/C_I (C_I = 1.5 pF, two 20 um × 25 um MIM plates; 0.75 pF up to attempt 5). PG follows VC through the PMOS follower on VI (through an NMOS level shift and the follower up to attempt 5). On a rising code step the follower sinks PG's charge with no limit of its own. On a falling step the 12 uA pull-up (MPB) charges C(PG), so PG moves about 0.25 V in 10 ns at code 255's C(PG).
- Active approach. While VIN is held at a window edge, de/dt = −k·e, with k = β·g_b·gm20/C_I, where g_b is the small-signal gain from VC to PG (just under 1, the follower). With weak-inversion gm20 the rate k spans a factor of about 4 across each group of codes, so BETA[1:0] selects the CCII's gain in four groups (codes 0 to 3, 4 to 15, 16 to 63 and 64 to 255) and the gate amplifier's tail in the same groups.
- Linear tail. Once VIN re-enters the window, the CCII goes idle and the gate amplifier finishes the approach. Its loop has one integrator at VIN and a PI network (R_Z = 38 kOhm with C_I, zero at 1/(2π·R_Z·C_I), about 2.8 MHz; 77 kOhm with 0.75 pF up to attempt 5). The closed-loop time constant is τ_lin = C(VIN)/(A·g_b·gm20), where A is the gate amplifier's transconductance times R_Z. The tail takes τ_lin·ln(e_h/62.5 nA) from the handover error e_h.

The output then follows M20 through the regulated cascode into 1 kOhm and 2 pF, a 2 ns pole. The settle figure is the later of the output current entering 0.25 uA and the load voltage entering 0.25 mV of its final value.

## Block figures

Gate amplifier bench, loop broken at the gate amplifier's input, `signoff sim signoff/dac.toml gate_amp ccii --corner tt` on commit b93e8d9 (extracted gate amplifier, CCII and mirror, schematic bias and array).

| Code | gm20 (uS) | C(PG) (pF) | C(VIN) (pF) | Crossover (MHz) | Margin (deg) | τ (ns) | VIN offset from the window's centre (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 4.96 | 0.217 | 0.324 | 4.81 | 63.2 | 33.1 | 19.6 |
| 3 | 11.7 | 0.233 | 0.326 | 11.3 | 60.8 | 14.1 | 15.7 |
| 4 | 14.9 | 0.248 | 0.328 | 6.56 | 59.8 | 24.3 | 2.6 |
| 15 | 49.1 | 0.320 | 0.333 | 16.2 | 54.5 | 9.8 | 2.0 |
| 16 | 51.8 | 0.327 | 0.333 | 6.61 | 59.6 | 24.1 | 5.3 |
| 63 | 151 | 0.445 | 0.349 | 16.7 | 52.2 | 9.6 | 9.7 |
| 64 | 153 | 0.448 | 0.349 | 9.72 | 60.5 | 16.4 | 11.1 |
| 255 | 378 | 0.562 | 0.399 | 19.2 | 50.3 | 8.3 | 24.7 |

The crossover rises by 2 to 3 times across each group, because the tail steps only at the group's boundary while gm20 grows by 4. The margin therefore falls to 50 deg to 54 deg at the fastest code of each group, under the 60 deg of the gate amplifier's margin row, and τ_lin at code 1 (33 ns) is more than three times the 10 ns of the settling budget. The drawn cell costs 8 deg at code 255 against its schematic (layout note). The gate amplifier draws 21.9 uA at code 255.

The CCII bench at the same corner and commit gives 32.9 uA into VIN 20 mV below the lower edge and 49.7 uA out of VIN 40 mV above the upper edge, 4.3 nA into VIN at the window's centre and 8.6 uA of supply. The CCII's active state has a bench of its own (section on the CCII in its active state).

## Attempts

Step bench, `signoff sim signoff/dac.toml step --corner tt` unless the row names another corner. The first two rows were run with the mirror still schematic.

| Attempt | Design | Rise (ns) | Fall (ns) | Hold ripple (LSB) | What it showed |
|---|---|---|---|---|---|
| 0 | First cut, commit 438e249: rectified CCII into PG, C(PG) 2.75 pF, no gate amplifier | 987 | 675 | 0.74 | Hyperbolic tail on the fall (code-1 boost limited to 0.5 uA), creep through M20's output conductance on the rise |
| 1 | Mirror at L = 0.6 um, gate amplifier with the CCII's Z on its integrator, first-cut OTA (commit d9e8e09 and its tuning) | 428 | 325 | 0.097 | Every edge now ends in the linear loop. ss_hot 666/679 ns with a code-1 output of 1.19 uA (CCII leak at 105 C), ss_cold 446/425 ns with VIN outside the window after the rise, ff_cold 380/269 ns |
| 2 | Four-group CCII with Z gains up to 16 and no boost limit (separate branch, not merged) | none | none | none | The whole DAC cycled between the window edges, with Z on VC or on PG, with or without the gate amplifier, and even with BETA forced to 0. Its own block rows were met at every corner (38.5 uA to 125 uA conveyed, 3.4 nA idle, 9.3 uA supply). The wake of 11 ns to 21 ns and a CCII gain of 48 at X left 28 deg to 61 deg of lag in the active state at ff_cold |
| 3 | Half C_I: 464/236 ns. Z on PG with the first-cut CCII: 1780/294 ns. New two-stage OTA: the rise settled fast, but the fall cycled at code 1, because the codes 0 to 3 tail acted while gm20 was still large | 165 | 513 | | A code-1 tail of 12 units gave 165/513 ns; 25 units and C_I of 1.5 pF cycled |
| 4 | The codes 0 to 3 tail fades as a quarter-size replica of M20 passes 4 uA, RR set for the new OTA (commit 7554530) | 163 | 244 | 0.062 | Rise hands over at 0.30 uA with τ_lin 19.7 ns, fall at 1.2 uA with τ_lin 57 ns. VIN dips to 0.62 V on the rise. Code 1 gives 0.71 uA, the CCII's soft edge leaking into VIN. At ff_cold the hold after the fall cycled with an 11 ns period (failure note gate-amp-ff-cold-limit-cycle) |
| 5 | Kept (commit 747a05d): MT2 fades with MT3, a replica of a 48th of M20 | 165 | 311 | 0.069 | No cycle at any corner. The fall hands over at 0.75 uA with τ_lin 65 ns at tt, so it is slower than in attempt 4 |

The best settle figure is 244 ns at tt (attempt 4), against 60 ns, and the kept design gives 311 ns. The fall is the longer edge. Its handover error of 0.75 uA is 12 times the band, and with τ_lin of 65 ns at code 1 the tail alone takes τ_lin·ln(0.75 uA/62.5 nA) ≈ 160 ns. Reaching the budget needs both e_h under 0.5 uA and τ_lin near 10 ns at code 1, so the code-1 gate loop needs about four times its present crossover at 60 deg of margin. The rise overshoots to 38 uA in M20 and hands over at 1.5 uA with τ_lin of 20 ns, which the same change would serve.

## Corners of the kept design

`signoff sim signoff/dac.toml step --corner CORNER` on the design of commit 747a05d (schematic gate amplifier and CCII, extracted mirror, trim DAC and cascode).

| Corner | Rise (ns) | Fall (ns) | Hold ripple (LSB) | Start-up (ns) | Code 1 (uA) | Code 255 (uA) | Notes |
|---|---|---|---|---|---|---|---|
| tt | 165 | 311 | 0.069 | 137 | 0.73 | 125.7 | Fall hands over at 0.75 uA, τ_lin 65 ns |
| ss_hot | 556 | 720 | 0.190 | 225 | 1.13 | 124.7 | The code-1 output is the CCII's leak at 105 C (design review G3); the fall hands over at 6.1 uA |
| ss_cold | 305 | 395 | 0.155 | 337 | 0.49 | 120.0 | VIN stays outside the window after the rise, so code 255 is compressed by the gate amplifier's headroom (G2) |
| ff_cold | 220 | 270 | 0.047 | 25 | 0.65 | 127.4 | Fall hands over at 0.89 uA, τ_lin 57 ns |

The step bench's operating points at power-up and at the C(PG) points did not converge at ff_cold with the default limits, so the bench raises the iteration limits and puts a 1 TOhm shunt on every node, as the loop bench does.

## The drawn core

CI run of commit 4f26e95 (`.ci/run` on a fresh clone), with the mirror, trim DAC, cascode, gate amplifier and CCII extracted. The ff_cold row is from `signoff sim signoff/dac.toml step --corner ff_cold` on the same design after the fix of the C(PG) point below, because the CI run stopped there.

| Corner | Rise (ns) | Fall (ns) | Hold ripple (LSB) | Start-up (ns) | Code 1 (uA) | Code 255 (uA) | Fall handover (uA) | Fall τ_lin (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 243 | 682 | 0.135 | 183 | 0.69 | 126.0 | 0.48 | 127 |
| ss_hot | 595 | 624 | 0.561 | 429 | 1.07 | 124.9 | 0.47 | 107 |
| ss_cold | 432 | 674 | 0.456 | 323 | 0.51 | 120.2 | 0.13 | 305 |
| ff_cold | 436 | 766 | 0.214 | 38 | 0.64 | 127.7 | 1.21 | 93 |

The drawn core is two to three times slower than the schematics. The fall's linear tail at tt has a time constant of 127 ns instead of 65 ns, and the gate loop loses 8 deg of margin at code 255 in the drawn gate amplifier (layout note). The CCII's wiring puts 86 fF on its Z node (the gate amplifier's integrator VC in the core) and 54 fF on VIN. Which of these sets the slower tail has not been traced.

At ss_hot the hold at code 0 drifts by 0.56 LSB, over the 0.5 LSB of the hold ripple row. At codes 0 and 1 the gate amplifier's output is at its ceiling, M20 cannot be turned off, and the CCII's upper half holds VIN (failure note gate-amp-output-ceiling).

In the CI run the step bench at ff_cold stopped in the operating point of its code-1 C(PG) point, which started from BETA 3. That point now keeps BETA at 0, which moves no device on PG.

## Attempt 6: the gate amplifier's output range

The drawn core of attempt 5 held codes 0 and 1 with the CCII's upper half instead of the gate loop (failure note gate-amp-output-ceiling): its five-transistor first stage could swing VI only about 0.28 V, from its NMOS pair's tail to M4's saturation, against the 0.34 V to 0.40 V that PG needs between code 0 and code 255. The gate amplifier now has a symmetric first stage: M2 drives a diode M3B of its own, whose copy M5 feeds the NMOS mirror M6 and M7, so VI swings from M7 up to M4, within about 0.1 V of either rail. The NMOS level shift is gone and the PMOS follower MPF sits on VI itself, so PG = VI + Vsg reaches within 0.12 V to 0.17 V of VDDA at code 0. MPF's gate now loads VI, so R_Z is halved and C_I doubled (the same zero), and the tail is doubled (MD3 one unit, MT0 and MT1 two) to keep the mirror poles above the crossover at code 255. The gate amplifier stays one block with the same ports and the same role.

Gate amplifier bench, `signoff sim signoff/dac.toml gate_amp` on commit 8d12d7d (extracted gate amplifier, CCII and mirror; schematic bias and array), at the fastest and slowest codes:

| Corner | Margin, worst (deg) | τ at code 1 (ns) | τ at code 255 (ns) | VIN offset, worst (mV) | Supply at code 255 (uA) |
|---|---|---|---|---|---|
| tt | 50.7 (code 63) | 39.4 | 8.5 | 5.3 | 20.3 |
| ss_hot | 56.4 (code 1) | 59.7 | 13.3 | 19.8 | 18.8 |
| ss_cold | 53.1 (code 63) | 29.7 | 9.6 | 29.5 (code 255) | 17.5 |
| ff_cold | 39.2 (code 255) | 25.4 | 5.6 | 17.8 | 22.4 |

Before the change the same bench found no loop gain above unity at ss_hot (codes 1 and 255) and at ss_cold (code 255), and VIN rested 55 mV and 60 mV from the centre at code 255 there. Every point now has gain. The worst margin is lower at ff_cold (39 deg at code 255 against 44 deg), and τ at code 1 is slower (39 ns at tt against 33 ns). A tail of one unit for codes 64 to 255 brings the ff_cold margin to 45.5 deg but τ at code 255 to 12.4 ns at tt (a sweep of the gate bench with every cell from its schematic); the kept tail of two units favours the time constant. At ss_cold the PMOS follower needs 0.5 V of Vsg, so at code 255 VI sits within 25 mV of ground and VIN rests 29.5 mV from the centre.

Step bench, `signoff sim signoff/dac.toml step --corner CORNER` on commit 8d12d7d (extracted mirror, trim DAC, cascode, gate amplifier and CCII; schematic bias, array, drivers, comparator and OTA):

| Corner | Rise (ns) | Fall (ns) | Hold ripple (LSB) | Code 1 (uA) | Fall handover (uA) | Fall τ_lin (ns) |
|---|---|---|---|---|---|---|
| tt | 184 | 684 | 0.214 | 0.548 | 0.71 | 165 |
| ss_hot | 247 | 690 | 0.248 | 0.552 | 0.91 | 158 |
| ss_cold | 229 | 706 | 0.287 | 0.505 | 1.48 | 41 |
| ff_cold | 148 | 593 | 0.182 | 0.574 | 0.91 | 137 |

Code 1 now reads 0.51 uA to 0.57 uA at every corner (0.64 uA to 1.07 uA before), the hold at ss_hot stays within 0.25 LSB (0.56 LSB before), and the codes bench's step from code 1 to 2 takes 25 ns to 47 ns (107 ns at ss_hot before). The rise is faster at every corner, by 59 ns to 348 ns. The fall is not: it still ends in the gate loop's linear tail at code 1, which hands over at 0.7 uA to 1.5 uA and decays with 41 ns to 165 ns, against the budget's 0.5 uA and 10 ns. The best settle figure stays 244 ns at tt (attempt 4).


Why the fall's tail is slow. In the gate bench at code 1 at tt (schematic gate amplifier, commit 8d12d7d) the gain from VIN to VI above the PI zero is only about 2: the pair carries 11.3 uA a side with gm of 73 uS, M1's drain sits 0.21 V above the tail because the PMOS diodes need 0.58 V, so M1 is at the edge of saturation, and VI's own resistance (167 kOhm) is in parallel with R_Z. A pair of 4 um instead of 1 um gives the same loop gain within 0.5 dB, because the extra width only pushes M1 further into triode. The loop crosses over at 4 MHz, just above the 2.8 MHz zero, so its closed-loop poles are complex and decay with about 2/ω_u, some 80 ns, twice the 1/ω_u that the gate bench prints as τ. Reaching 10 ns at code 1 needs about four times the proportional gain at code 1 with the zero kept at a quarter of the crossover, while the codes 64 to 255 group needs small devices on D1, D2 and D3 for its mirror poles. A code-switched pair or R_Z for codes 0 to 3 is the next step; it is not built.

## Attempt 7: dummy switches on VIN (not kept)

On the step from 255 to 1 the 254 VIN-side steering switches that turn off kick VIN down by 0.22 V in 0.5 ns, so the CCII's lower half first conveys the wrong way, PG falls, and the output spikes to 239 uA (failure note array-switch-kick). A half-size dummy beside each VIN-side switch, driven by its DB line, takes the charge back. Step bench, CI run of commit 2c4cfde (drawn mirror, trim DAC, cascode, gate amplifier and CCII; schematic bias, array, drivers, comparator and OTA):

| Corner | Rise (ns) | Fall (ns) | Hold ripple (LSB) | Code 1 (uA) | Fall handover (uA) | Fall τ_lin (ns) | Peak of the fall (uA) |
|---|---|---|---|---|---|---|---|
| tt | 185 | 662 | 0.214 | 0.547 | 1.00 | 164 | 135 |
| ss_hot | 244 | 589 | 0.249 | 0.552 | 0.53 | 113 | 131 |
| ss_cold | 224 | 328 | 0.228 | 0.506 | 0.77 | 63 | 131 |
| ff_cold | 144 | 582 | 0.177 | 0.574 | 0.70 | 138 | 147 |

The fall was shorter at every corner, most at ss_cold (328 ns against 706 ns), and its spike was gone. The dummies add 125 fF to C(VIN), so in the gate bench τ at code 1 grew from 39 ns to 50 ns at tt, and the worst margin rose from 39 deg to 44 deg at ff_cold code 255. The same CI run failed the array's unit output resistance row at ff_cold (1.91 GOhm against 2 GOhm), with the 254 dummies of bits 1 to 7 on, their channels on VIN; which of their currents moves with VIN was not traced. The dummies were therefore taken out again, and the design stands as in attempt 6. The best settle figure stays 244 ns at tt (attempt 4); this attempt's worst corner, 662 ns, is the best figure on the drawn core.

## Attempt 8: the CCII idle at rest, the offset integrator

With the whole loop closed at DC the CCII conducted at rest at 105 C and over mismatch (failure notes ccii-hot-leakage and gate-amp-dc-gain). Its rectified mirror nodes now have bleeds, its X-low output reaches VDDA only through a series switch, and a slow integrator in the gate amplifier moves M2's reference until VIN rests at VREF. Step bench, `signoff sim signoff/dac.toml step` on commit 2657470 (extracted mirror, trim DAC, cascode, gate amplifier and CCII; schematic bias, array, drivers, comparator and OTA):

| Corner | Rise (ns) | Fall (ns) | Hold ripple (LSB) | Code 1 (uA) | Fall handover (uA) | Fall τ_lin (ns) | Start-up (ns) |
|---|---|---|---|---|---|---|---|
| tt | 271 | 568 | 0.118 | 0.494 | 0.09 | 50 | 555 |
| ss_hot | 529 | 797 | 0.453 | 0.486 | 0.05 | | 1209 |
| ss_cold | 515 | 895 | 0.310 | 0.484 | 0.19 | 69 | 764 |
| ff_cold | 144 | 592 | 0.071 | 0.518 | 0.16 | 39 | 430 |

Code 1 now reads within 0.02 uA of 0.5 uA at every corner, and the fall hands over under the budget's 0.5 uA everywhere. The rise is slower at tt, ss_hot and ss_cold, and both edges grew by about 200 ns at ss_cold, likely because every CCII output now waits for its rectified current to pass a bleed before it conveys (design review K4). The hold at ss_hot comes within 0.05 LSB of its row, and the start-up at ss_hot takes 1.2 us of the 1.5 us allowed. The worst settle figure is 895 ns at ss_cold.

## The CCII in its active state

The ccii_active testbench holds the CCII active, conveying a set error with VIN at the edge of its window, and measures the active loop as the core has it. Z drives the gate amplifier's VC, so the loop runs from VIN through the CCII, C_I and R_Z to VI, and through the follower onto PG and M20. The gate amplifier's input pair sees the same VIN, as it does during a step. The mirror and the trim DAC at code 15 load PG, and the array and the bias are those of the DAC. A bounded servo sets PG at DC so that the CCII conveys a chosen error e (0.25 uA, 1 uA, 4 uA and 16 uA), out of VIN for the VIN-high half (falling edge) and into VIN for the VIN-low half (rising edge). The VIN-low half cannot convey more than the array sinks, so its errors stop below 0.8 times the code current. A second servo holds VC through an inductor at the level where the follower puts PG at the servo's value, and the inductor takes the DC current of Z and of the saturated input stage, which in a step would charge C_I. The loop is broken at PG. The mirror and the trim DAC on the injection side carry the currents into VIN and X, and a second copy loads the gate amplifier's output with the DAC's C(PG). The crossover of the loop gain is the loop rate k, and the margin is read at the first unity crossing with the phase unwrapped from 1 kHz. The largest gain above the crossover is printed as well.

We define the handover error e_h as the error below which the active loop crosses over under 1/(2π·10 ns) = 15.9 MHz, the rate the settling budget books for the gate loop's linear tail at code 1. Below e_h the CCII is slower than the tail that has to finish the approach. When the crossover is above 15.9 MHz even at 0.25 uA, e_h is printed as 0.25 uA (an upper bound), and when it stays under 15.9 MHz up to the largest error, as that error (a lower bound).

`signoff sim signoff/dac.toml ccii_active --corner CORNER -j 3`, one corner at a time, on commit 6cba632 (drawn cells extracted, bias and array as schematics). The CI run of the same commit gives the same figures.

| Corner | Code | Worst margin, VIN-high half (deg) | Worst margin, VIN-low half (deg) | Crossover at 1 uA, high and low half (MHz) | e_h, high and low half (uA) |
|---|---|---|---|---|---|
| tt | 63 | 52.7 at 1 uA | 35.3 at 0.25 uA | 4.1, 5.5 | ≥ 16, ≥ 4 |
| tt | 255 | 30.1 at 1 uA | 35.1 at 0.25 uA | 4.4, 7.6 | ≥ 16, ≥ 16 |
| ss_hot | 63 | 55.2 | 44.3 | 3.2, 3.3 | ≥ 16, ≥ 4 |
| ss_hot | 255 | 29.5 | 47.2 | 3.5, 4.5 | ≥ 16, ≥ 16 |
| ss_cold | 63 | 10.0 | 44.7 | 5.3, 3.1 | ≥ 16, ≥ 4 |
| ss_cold | 255 | 1.3 | 53.4 | 5.8, 3.4 | ≥ 16, ≥ 16 |
| ff_cold | 63 | 51.4 at 1 uA | 23.3 at 0.25 uA | 5.1, 9.7 | ≥ 16, ≥ 4 |
| ff_cold | 255 | 31.4 at 1 uA | 19.2 at 0.25 uA | 5.3, 13.6 | ≥ 16, 3.07 |

At codes 1, 3 and 15 no margin is defined. At every corner the VIN-high half has a negative loop gain at 1 kHz (-0.25 to -29) at one or two of the errors between 0.25 uA and 4 uA, so the DC point that the servos hold has positive feedback and the circuit runs through it rather than resting there. At code 3 the VIN-low half has a loop gain of only 0.64 to 0.98 at 1 kHz at 0.25 uA. Where these codes do give a loop, read point by point from the same runs, the crossover is 0.5 MHz to 7.4 MHz with 77 deg to 162 deg of margin (one point, ff_cold code 3 at 0.25 uA, reads 22 MHz with its phase unwrapped past a full turn). A likely cause, not traced node by node, is the fade of the gate amplifier's large tail in these groups: as PG rises, its replica of I(M20) falls below about 4 uA, the tail grows and drives VI further the same way. The post script refuses such a loop gain, so the margin rows and the code-1 handover row have no value at these codes and are listed.

What the figures show:

- The active loop through C_I is slow. At codes 63 and 255 its crossover is 1.4 MHz to 16.5 MHz, and under the 15.9 MHz of the definition at every point but one (ff_cold, code 255, VIN-low half at 4 uA), so e_h is a lower bound (at least 4 uA to 16 uA) nearly everywhere. The CCII slews VC, but the approach to the handover is not the fast de/dt = -k·e of the budget.
- The margin of the VIN-high half falls with e at codes 63 and 255 and is worst at 1 uA, 30 deg at tt and 1.3 deg at ss_cold code 255.
- A first version of the bench put Z on PG with the gate amplifier absent, as the Architecture describes the loop, and measured -236 deg to -261 deg at codes 63 and 255 (commit 5ae3cb6). That is not the loop of the core, which the bench now follows.


With the CCII's bleeds and the offset integrator (commit 2657470), `signoff sim signoff/dac.toml ccii_active --corner CORNER -j 2` at each corner, with the deck's adaptive stepping, gives margins at code 255 only. There the VIN-high half keeps 5.7 deg at tt and -2.5 deg at ss_hot, both at 0.25 uA, and 30.3 deg at ff_cold at 1 uA. The VIN-low half crosses over above 15.9 MHz at 0.25 uA at tt and ff_cold, so the rise's handover error is 0.25 uA there, and at least 16 uA at ss_hot. At codes 1 to 63 the loop gain at 1 kHz is under one at the smallest errors at tt, ss_hot and ff_cold, and negative at code 15 up to 4 uA at tt and ff_cold, so the bench prints no margin. At ss_cold the servo finds no DC point at most errors of the VIN-high half. A rectified current that must first pass its bleed gives the active loop almost no gain at small errors, which agrees with the figures but was not traced.
