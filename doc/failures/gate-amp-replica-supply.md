# Gate amplifier supply with the M20 replica

The tail of codes 0 to 3 fades through a replica of M20 (MRP, a quarter finger, so I(M20)/16) and the boost source MBP (0.25 uA at tt). Both draw from VDDA at every code. At code 255 and ff_cold the gate bench of `signoff/dac.toml` reads 25.87 uA on the schematic, against 22.93 uA with the schematic before these devices and the 25 uA limit of `gate_amp_supply`. The row bench of `signoff/core.toml` (`gate_amp_alone_supply`) misses by more, 25.74 uA on the schematic and 25.58 uA extracted, because PG has no M20 on it there and rests only 0.5 V below VDDA, so MRP carries 3.9 uA.

The layout cannot change this, and the schematic is left as it stands. A replica a third as wide (0.5 um), with MRS three times MRD, keeps the 4 uA threshold of I(M20) and would save about 1.7 uA at ff_cold code 255. It has not been run.
