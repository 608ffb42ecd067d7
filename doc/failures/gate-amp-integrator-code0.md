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

The integrator must hold INT at code 0, not starve. Nothing in the gate amplifier tells code 0 from codes 1 to 3, because PG at code 0 and at code 1 differ by less than the corner spread, and BETA is the same for codes 0 to 3. A hold line from the logic, true at code 0, that opens the integrator's tail is the likely mend. It adds a port to the gate amplifier and an output to the logic, so it goes to a reviewer before it is built. The fault stays listed in signoff/pending.
