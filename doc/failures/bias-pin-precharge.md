# Capacitive precharge of the IBIAS pin overshot

A 0.65 pF capacitor from VDDA to the IBIAS pin was tried to lift the pin to a third of VDDA during the supply ramp. At ff_cold the ramp kept injecting 0.86 uA into the pin, so NBR sat 55 mV above its final value until the ramp ended, NB followed it up, and the weak pull-down left NB 4.8 mV high at the deadline. The capacitor was removed and the pin capacitor goes to VSSA only.
