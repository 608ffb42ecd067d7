# Compensation capacitor returned to the fold node

We tried the Miller capacitor from OUT to the fold node F2 instead of to O1, to drop the series resistor and the right-half-plane zero. The code 255 loop then crossed at 88 MHz at ss_hot and 145 MHz at ff_cold with negative margin, because the path through the capacitor and the PMOS cascode kept the OTA gain flat above the dominant pole. The capacitor is back on O1 through a 65 kOhm rhigh resistor.
