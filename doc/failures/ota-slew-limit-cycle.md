# OTA slew boost limit cycle at code 1

A detector with a 37 mV dead band first switched a fixed 8 uA pull-up and pull-down onto OUT. At code 1 the loop then oscillated with a period of about 175 ns, OUT hitting VDDA, because X recharges from only 0.5 uA and always overshot the opposite dead-band edge. The boost limits are now biased from the replica (NR) and PB lines, so the boost scales with the code and is nearly off at the floor bias. The price is the floor slew, which takes 80 ns instead of 15 ns at tt.
