# CCII pair fingers

The schematic gives each device of the two CCII input pairs as one 8u/0.5u finger. The layout draws each as two 4u fingers in A B B A order, so that the pairs share a centroid. The model gives the 4 um finger a threshold about 17 mV higher at the same current, which moves the upper comparator. In the ccii bench at tt the current out of VIN 40 mV above the window rose from 43.25 uA on the schematic to 49.71 uA extracted, while the other figures moved by less than 1 %. A copy of the schematic with the pairs as two 4u devices (m=2) gives 49.8 uA, so the fingers alone account for it.

The layout keeps the interdigitated fingers. The schematic should give the pairs as two 4u devices so that it simulates what is drawn. A single 8u finger per device, side by side between dummies, would follow the present schematic at the cost of the common centroid.
