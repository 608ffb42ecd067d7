# Trim finger too strong

The trim fingers were first drawn at 0.64 um, the width ratio of 0.016 to M20's 5 um fingers. Narrow fingers carry more current per micron, so the LSB came out at 0.019 of M20 instead of 0.016. A DC run at a fixed gate gave the widths now used (0.54 um for the LSB, 0.26 um for the half step), which give 0.0163 and 0.0082.

After the mirror moved to L = 0.6 um the range at ss_cold fell to -5.45 % and 5.45 % against the 5.5 % of the trim range rows (whole sign-off run, extracted trim DAC, 0.32 um fingers). The fingers are now 0.33 um and the half step 0.17 um (the generator draws widths on a 10 nm grid); 0.165 um for the half step gave -5.63 % and 5.63 % at ss_cold (`signoff sim signoff/dac.toml trim --corner ss_cold --schematic --samples 0`, schematic).
