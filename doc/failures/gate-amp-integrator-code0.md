# Offset integrator not held at code 0

The gate amplifier's offset integrator (failure note gate-amp-dc-gain) is meant to stop at code 0, where nothing regulates VIN. MCE, a PMOS from VDDA to the integrator's supply VDDC with its gate on VC, was to cut that supply there. It does not. PG rests 0.12 V to 0.17 V below VDDA at code 0, and VC sits a follower's VSG lower, so MCE keeps 0.35 V (tt) to 0.60 V (ss_cold) of VSG and only starves the integrator. With VDDC 0.7 V to 0.8 V below VDDA, the NMOS mirror that discharges INT (MC7K and MC7, about 0.9 V of stacked diodes) has no headroom, while MC5 still charges INT. INT therefore climbs at code 0 whatever the sign of VIN - VREF.

With one mismatch sample at tt (seed 2) INT reaches 0.401 V after 1.46 ms at code 0, REFC is pulled 305 mV below VDDA, and VIN rests 274 mV below VDDA, past the CCII's lower edge at 268 mV. A step to code 4 from that state leaves OUT between 0 and 0.012 uA for the 38 us run, with PG 5 mV to 33 mV below VDDA and the CCII's lower half feeding the array through VIN. INT hardly moves, so the state holds. After 1.0 ms at code 0 (INT 0.319 V) the same step settles normally. These are scratch transients of the whole analog part (extracted mirror, trim DAC, cascode, gate amplifier and CCII) cut from the dnl deck of commit 2657470. Without mismatch at tt the same idle moves the output by only 0.05 LSB.

A scratch copy with MCE's gate on VSSA, so that the integrator is always supplied, was tried on the same decks:

| Case | MCE on VC (commit 2657470) | MCE held on (scratch) |
|---|---|---|
| tt, seed 2, code 0 at DC: INT, REFC below VDDA, VIN below VDDA | 0.401 V, 305 mV, 274 mV | 0.331 V, 268 mV, 232 mV |
| tt, seed 2, code 0 to 4 from that point | OUT stays under 0.012 uA for 38 us | 1.944 uA after 3 us |
| ff 1.32 V 105 C rc bcs, code 0 at DC: INT, REFC below VDDA | 0.234 V, 259 mV | 1.071 V, 875 mV |
| ff 1.32 V 105 C rc bcs, code 0 to 1 from that point | within 0.05 LSB of 0.542 uA after 0.2 us | under 0.12 uA for 38 us |

With fast devices at 105 C, M20 still leaks at code 0 with PG at the rail, so VIN stays above VREF and a supplied integrator winds INT to 1.07 V. The next code then finds the reference 600 mV low and the output off for tens of microseconds while INT unwinds at about 4 mV/us. Neither version is right, and the variant was not kept.

The integrator must not run open at code 0. Nothing in the gate amplifier tells code 0 from codes 1 to 3, because PG at code 0 and at code 1 differ by less than the corner spread, and BETA is the same for codes 0 to 3. A hold line from the logic was drawn in a scratch copy (MCE gated from the logic, a switch in the integrator's tail). At DC it leaves INT where the leakages balance, 0.9 mV at tt, which is the power-up state of design review K1, so a rest long enough still loses the correction. It was not kept.

Fix: code 0 no longer opens the loop. The logic loads one unit into the array at code 0 and steers the output through M23s into SUM, which stays in reset, so the gate loop and the integrator sit at the code-1 operating point and OUT carries only M23o's leakage. No analog block changed. The rest bench starts from the operating point at code 0 and reads OUT 20 us after a step to code 1 or 4, against the code's DC value (`signoff sim signoff/dac.toml rest --corner tt --samples 60`, analog part with mirror, trim DAC, cascode, gate amplifier and CCII extracted):

| Design | Samples off by more than 0.5 LSB at code 4 | Worst error of the others | VIN at code 0, below VDDA |
|---|---|---|---|
| Array off at code 0 (commit 441b761) | 6 of 53 (3.83 LSB to 3.98 LSB, OUT about 0), and 7 samples found no operating point at code 0 (the deck had no shunt on its nodes yet) | 0.003 LSB | 159 mV to 293 mV |
| One unit into SUM at code 0 | none of 60, at codes 1 and 4 | 0.0004 LSB | 195 mV to 258 mV |

OUT at code 0 reads 10.6 pA to 11.5 pA over the 60 samples.
