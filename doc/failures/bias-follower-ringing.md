# Follower loop rang after the start-up charge

Once the start-up charged the pin quickly, the follower loop of MF, MR and CPIN showed its peaking of 2.5 dB at ff_cold. NBR came back 5 mV above its final value 0.3 us after the end of the ramp, NB followed it, and the weak pull-down of the buffer took 0.65 us to remove the 5.6 mV excess. A smaller CPIN made it worse (14 dB of peaking with 1.15 pF). A 13 kOhm resistor (RZ) now sits in series with CPIN, which keeps the peaking below 0.3 dB at every corner and brings NBR within 1 mV of final by 1.3 us at ff_cold.
