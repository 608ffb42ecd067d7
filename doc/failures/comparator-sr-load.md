# Comparator offset from the SR latch load

The NAND SR latch hung directly on the StrongARM outputs, so the gate loads on ON and OP depended on the stored decision as well as on the devices. At tt the comparator had 4.9 mV of offset referred to SUM. Two equal inverters now buffer ON and OP and a NOR latch follows them, and the offset at tt is below 1 mV.
