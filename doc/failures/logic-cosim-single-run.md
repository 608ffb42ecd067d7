# dac_logic dead after a second analysis

Icarus runs its design once in each ngspice process. A deck that ran `op` before `tran`, or a second `tran` after `reset`, got outputs that stayed at 0 V through the whole transient, with no error and an exit status of 0. A deck that holds `dac_logic` therefore runs exactly one transient and no other analysis, and a search over several runs starts ngspice once for each run. Every such deck must also measure READY, so a dead logic shows up as a failed measure.
