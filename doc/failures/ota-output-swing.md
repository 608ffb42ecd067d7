# OTA output stack against the cascode gate range

The first redesign kept one folded-cascode stage with an NMOS cascode mirror under its output. At code 255 the gate of M23 sits at 0.30 V at ss_cold with VIN at its nominal level, and about 0.08 V lower with VIN at 0.80 V, which leaves no room for two NMOS saturation voltages. With the inputs at 0.80 V the loop gain fell to 34 dB at tt and 36 dB at ss_cold (ota bench, schematic). The OTA now has a second stage, a PMOS common source with an NMOS sink that swings to about 0.1 V, and the folded cascode only drives its gate near VDDA - 0.45 V.
