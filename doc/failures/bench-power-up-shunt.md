# Whole-circuit benches too slow from power-up

With the CCII's bleeds and the gate amplifier's offset integrator (commit 2657470), the codes and function benches did not finish at ss_cold within their 20 minutes (`signoff sim signoff/dac.toml codes` and `function`), while tt, ss_hot and ff_cold took about 6 minutes a run. The operating point at zero supply already needed the transient fallback, and the power-up that followed crawled: in a scratch copy of the codes deck 0.83 us of it had run after 8 minutes.

The step bench, which has run the same core from power-up in about 6 minutes at every corner, puts a 1 TOhm shunt on every node (`rshunt`). The same option in a copy of the codes deck ran the first 1.5 us in 79 s at ss_cold. The codes, function and reset benches now set it as well; the reset bench, which runs at tt only, had taken more than 16 minutes there against 7 minutes before the change. A shunt of 1 TOhm draws at most 1.3 pA from a node at 1.32 V, against the nanoamps and microamps that the rows read.
