# First-stage mirror cascode in triode at ss_hot

The mirror under the folded cascode was first a wide-swing cascode mirror with its cascode gate on a weak diode (NC). The mirror's own VGS, 0.30 V at ss_hot, cannot hold two saturation voltages, so the cascode on the diode side was left with 0.12 V against 0.16 V and the OTA phase fell steeply above 10 MHz at ss_hot. The mirror is now two stacked diodes (MN1 on MM1). It needs no bias line, and the 0.6 V to 0.8 V it takes is free because O1 rests near VDDA - 0.45 V.
