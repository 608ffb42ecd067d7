# OTA fold current set by narrow-width effects

The bias sinks were first drawn with widths from 0.15u to 6u at the same length, and the narrow ones carried far less than their share. At code 255 the fold current came out at 70 nA instead of about 1 uA, which put the fold-node pole near the crossing and left 52 degrees. Every current ratio within a family of sinks is now set by the number of identical units: 1u/2u on IB, 0.3u/4u on the replica's NR (failure note ota-ff-hot-leakage), and 2u/2u for the fold sources and their PB diode.
