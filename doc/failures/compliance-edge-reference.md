# Compliance bench no longer moving VIN to the window edges

The compliance bench holds the gate amplifier's reference at either window edge and reads the full scale there. It forced VREF through a 1 S conductance. With the offset integrator (commit d35185c) the input pair's reference is REFC, and VREF only feeds the integrator, which takes far longer than the bench's 9 us to move REFC. VIN then stayed within 0.05 mV of its rest in both edge sweeps, and the rows `compliance_rest_edges` and `gain_rest_edges` passed with 0.0006 LSB and 0.0005 % without testing anything (`signoff sim signoff/dac.toml compliance` on commit 2657470, figures `vin_up_mv` and `vin_down_mv`).

The bench now forces REFC. VIN moves by 30 mV to 51 mV towards the edges, and both rows miss at some corners (signoff/pending).
