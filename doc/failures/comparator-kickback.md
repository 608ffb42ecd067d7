# Comparator kickback on SUM

With the StrongARM inputs on SUM and VCM directly, the channel charge of the input pair (about 40 fC) kicked both inputs at the strobe. SUM and VCM have different impedances, so the kick left an 18 mV difference before the latch resolved, and the offset at tt was 11 mV. A static preamplifier (2 uA, gain about 4) now sits between SUM and the latch, and the kick lands on its matched load resistors instead.
