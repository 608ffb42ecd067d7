# Trim steps lost under mismatch with binary fingers

The trim DAC was first built from binary fingers (1, 2, 4, 8 and 16 unit fingers of 0.33u/0.6u). Over the 20 mismatch samples of the CI run of commit 8d12d7d (extracted trim DAC, tt) the worst step was 0.10 to 0.61 steps away from the mean step, and 10 samples missed the 0.25 steps of the trim DNL row. At the carry from code 15 to 16, 15 fingers leave X and 16 others join it, so the step carries the mismatch of all 31 fingers, and its sigma is about 5.6 times (the square root of 31) that of one finger. Larger fingers would have cost C(PG).

The trim code is now decoded by the logic into 31 unit lines, and finger n is steered to X while the code exceeds n. Every step is then exactly one finger. With the same finger size the worst step over the 20 samples is 0.09 to 0.16 steps (CI run of commit 6cba632, drawn core extracted, tt).
