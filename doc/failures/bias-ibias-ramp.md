# NB started late when IBIAS ramped with the supply

The bias bench first held IBIAS at 1 uA from the start. With IBIAS ramping from 0.1 us to 1.1 us like the supply, the pin received only 0.5 pC by the end of the ramp, while CPIN and the gates on the pin need about 1.4 pC at ss_cold. NBR, PB, the buffer tail and NC therefore waited until 2.0 us, and the buffer then slewed NB past its final value, so NB was still 6.5 mV high at 3.0 us and 1.5 mV high at the deadline. A one-shot start-up was added. MSU charges the pin during the ramp (about 1 pC at ss_cold and 0.7 pC at ff_cold), and MSR latches it off once MSN sees NBR near its final value. With the damping changes in the other bias notes, NB is within 0.02 mV of final at 3.0 us at every corner of the bias bench.
