# CCII comparator conducted inside the window

With 1 um by 0.5 um PMOS loads the comparators' load diodes needed about 0.49 V, which pulled the drain of the reference-side input transistor down to 17 mV above its tail. That transistor fell into triode, the pair went out of balance, and the rectifier conducted 2.9 uA with VIN in the middle of the window. The loads are now 6 um by 0.3 um, which keeps both input transistors saturated 0.2 V below VDDA, and the idle current is 4 nA at tt.
