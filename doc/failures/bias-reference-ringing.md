# NBR follower loop rang at power-up

The follower MF that charges the reference gates (NBR, about 5.6 pF) forms a two-pole loop with the IBIAS pin capacitor. With 1 pF on the pin and about 1 uA in the follower, NBR ran into a relaxation oscillation at power-up, and a 100 kOhm zero resistor in series with the pin capacitor made it worse. With a 2 uA follower and 1.35 pF the loop still peaked by 2.4 dB (Q about 1.2), and NB at tt still swung by 0.3 mV 1.5 us after VDDA reached 1.08 V. The follower is now a weak-inversion device carrying about 3 uA, with 1.6 pF on the pin, which brings the peaking down to 0.4 dB.
