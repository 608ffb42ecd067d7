# Gate amplifier supply with the M20 replica

The tail of codes 0 to 3 fades through a replica of M20 (MRP) and the boost source MBP (0.25 uA at tt), and both draw from VDDA at every code. With MRP at 1.5u/0.6u, a quarter finger of M20 and so I(M20)/16, the gate bench of `signoff/dac.toml` read 25.87 uA at code 255 and ff_cold on the schematic, against 22.93 uA with the schematic before these devices and the 25 uA limit of `gate_amp_supply`. The row bench of `signoff/core.toml` (`gate_amp_alone_supply`) missed by more, 25.74 uA on the schematic and 25.58 uA extracted, because PG has no M20 on it there and rests only 0.5 V below VDDA, so MRP carried 3.9 uA.

The layout could not change this. The schematic now has the narrower replica. MRP is 0.5u/0.6u, a 48th of M20, and MRS takes three replicas (m = 3), which keeps the fade point near 4 uA of I(M20). The layout follows with a 0.5 um MRP and three MRS fingers beside MRD.

The row now passes. `signoff run signoff/core.toml -j 2` on the layout branch after the change gave 20.37 uA at tt, 18.95 uA at ss_hot, 17.97 uA at ss_cold and 23.29 uA at ff_cold on the extracted gate amplifier, and the configuration ended with SIGNOFF PASS. The same bench on the schematic (`signoff sim signoff/core.toml gate_amp_alone --corner ff_cold --schematic`) gives 23.35 uA at ff_cold. In the DAC's own gate bench (`signoff sim signoff/dac.toml gate_amp --corner ff_cold -j 1`, gate amplifier extracted) `gate_amp_supply` reads 24.36 uA at code 255.
