# OTA fold current set by narrow-width effects

The bias sinks were first drawn with widths from 0.15u to 6u at the same length, and the narrow ones carried far less than their share. At code 255 the fold current came out at 70 nA instead of about 1 uA, which put the fold-node pole near the crossing and left 52 degrees. Every current ratio is now set by the number of identical units (0.5u by 2u NMOS, 4u by 4u PMOS).
