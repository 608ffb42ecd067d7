# Trim search stopped during the supply ramp at ss_cold

The first CI run with the unit trim fingers (commit 6cba632) lost the trim bench at ss_cold. Its search transient stopped at 0.83 us, with the supplies at 0.78 V of their ramp, on a time step too small, and every trim row had no value there. The same deck with ngspice's `rshunt` option at 1 TOhm ran through the ramp, while `maxord=2` failed at the same point. The node that held the solver up was not found. The search deck now sets `rshunt=1e12`, which draws about 1 pA from each node, far below the 0.125 uA that the comparator resolves.
