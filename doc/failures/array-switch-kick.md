# Array switch kick on the falling step

On the step from code 255 to code 1, VIN first falls by 0.22 V in 0.5 ns before it rises (step bench at tt, CI run of commit 8d12d7d, drawn core). The 254 VIN-side steering switches of bits 1 to 7 (0.5u/0.13u each) turn off together, and their gate overlap and channel charge, about 80 fC, land on C(VIN) of 0.33 pF. VIN drops below the CCII's lower edge, the lower half conveys in the wrong direction for about 3 ns, PG falls by 64 mV, and M20 rises to 51 uA. The output spikes to 239 uA for about 5 ns, and V(OUT) reaches 0.745 V, above the 0.70 V of the output range. The CI run of commit 9b1b2a9, before the symmetric gate amplifier, showed the same spike (233 uA).

Tried: a half-size dummy (0.25u/0.13u, source and drain on VIN) beside each VIN-side switch, driven by its DB line (working copy of commit 8d12d7d, `signoff sim signoff/dac.toml step --corner tt` and `gate_amp`). VIN then rises from the first nanosecond, the output peaks at 135 uA, and the fall settles in 662 ns instead of 684 ns. The dummies add 125 fF to C(VIN) (0.33 pF to 0.45 pF at code 1), so the gate loop's τ at code 1 grows from 39 ns to 50 ns at tt and from 60 ns to 75 ns at ss_hot, while its worst margin rises from 39 deg to 44 deg. In the step bench the fall settles sooner at every corner (662 ns against 684 ns at tt, 328 ns against 706 ns at ss_cold). The CI run of commit 2c4cfde, which carried the dummies, then failed the array's unit output resistance row at ff_cold: 1.91 GOhm against 2 GOhm (2.08 GOhm without them). The bench sweeps VIN at code 1, where the 254 dummies of bits 1 to 7 are on with their gates at VDDA and their channels on VIN. The dummies are the only change, but which of their currents moves with VIN was not traced.

Not kept, and listed in signoff/pending (fall_glitch). Smaller VIN-side switches with minimum-width dummies would cut the charge, the added capacitance and the gate current together; that is not tried yet.
