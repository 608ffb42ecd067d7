# VCM 22 mV low from unmatched class AB currents

The floating class AB control of the VCM amplifier was first fed from PB (0.5 uA) and drained through a device on NBR of a different length (0.41 uA). The 90 nA difference flowed into the 0.5 uA first stage and left VCM 22 mV below VREF at tt. The sink and the tail now mirror an NMOS diode (NBIAS) that is itself fed from PB, so both ends of the floating pair track, and the offset at tt is 1.7 mV.
