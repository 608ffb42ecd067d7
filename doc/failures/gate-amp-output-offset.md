# Systematic offset of the first gate amplifier

The first gate amplifier had a symmetrical output stage: the pair's PMOS diode loads were copied four times to the PI node, one side through an NMOS mirror, and each diode carried an extra 0.5 uA so that its pole stayed high at the smallest tail current. VIN came to rest 20 mV to 75 mV from the reference, worst at codes 64 to 255. The output mirrors see VI, which follows PG across 0.25 V, while their diodes sit at a fixed drain voltage, and the resulting ratio error acts on the tail current plus the extra 0.5 uA, so it dwarfs the 125 nA tail's own gm.

The stage is now a single mirror-loaded pair whose output is the PI node, with no extra diode current and a 1 um long pair. The offset over the eight test codes at tt is 0.5 mV to 20 mV against the window centre (gate bench). The mirror pole now needs the short 2 um by 0.3 um load.
