# Trim finger too strong

The trim fingers were first drawn at 0.64 um, the width ratio of 0.016 to M20's 5 um fingers. Narrow fingers carry more current per micron, so the LSB came out at 0.019 of M20 instead of 0.016. A DC run at a fixed gate gave the widths now used (0.54 um for the LSB, 0.26 um for the half step), which give 0.0163 and 0.0082.
