# Trim after a short reset from code 0

A 200 ns reset while the DAC ran at code 0 gave a second trim four codes away from the first. Its first comparison came 0.5 us after the release, while the core was still waking from code 0, and the trim fingers were then still switched at their gates. Two changes were made: the logic holds the trim set-up for 32 cycles after the release before its 22-cycle search (which also covers a release 0.5 us after the supply is up), and the fingers are steered at their drains. With both, the bench gave the same code twice at tt. The wait was not run on its own after the steering change, so how much each change contributes is not known.
