# NC dip lifted NB after it settled

When NB rises, the array's cascodes draw charge from NC. The NC diode stack removes any upward kick at once, but only the 0.75 uA of MNCP restores a downward one, so NC fell from 0.82 V to 0.38 V at ss_cold and needed about 1 us to recover. The array's sources sat in triode meanwhile, and their recovery coupled NB 6.5 mV above its final value. With NC held by the bench the excess fell to 1.9 mV. A 1 pF capacitor (CNCV) from NC to VDDA now lifts NC with the supply and holds it while the cascodes turn on. Without it, the present design still overshoots by 6.5 mV at ss_hot, and values from 0.5 pF to 3 pF all gave 0.15 mV or less in an earlier version of the buffer.
