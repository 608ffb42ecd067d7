# NB buffer lost its gain at ff and 105 C

The NB buffer's NMOS load and excess mirror first used 0.5u by 4u units in weak inversion. At ff, 105 C and 1.08 V their diodes sat at 0.09 V, the mirror output M4 dropped out of saturation, the loop gain fell to 39 dB and NB was 0.45 mV off at the deadline. The units are now 0.3u by 8u in strong inversion, which lifts N0 and N1 to 0.14 V there (0.24 V at tt) and brings the error to 0.09 mV.
