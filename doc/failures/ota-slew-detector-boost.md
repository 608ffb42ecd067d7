# Tail boost from an offset detector

We tried a detector pair with a 1:16 width ratio (small device on VIN, large device on X) whose small-device current was mirrored eight times into the tail, with the fold floor doubled so that the fold could pass the boosted current. Its current at balance replaced the floor tail, so the code 1 margin stayed at 63 degrees or more. The floor slew reading fell to 40 ns at ff_cold and 64 ns at ss_hot, but X recovered no sooner. At ss_hot X still fell 200 mV below VIN during the ramp, because the detector trips only some 100 mV below VIN, and the boost then wound CG up to 1.05 V, so X overshot VIN by 150 mV and took another 300 ns to settle. Without the boost X returns to VIN in about 250 ns with no overshoot, so the boost was not kept (ota bench fixture, schematic, ss_hot).
