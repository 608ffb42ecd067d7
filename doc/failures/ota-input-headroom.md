# OTA input pair in triode with a PMOS mirror load

The first OTA was a plain two-stage Miller amplifier with the NMOS pair loaded by a PMOS mirror. The mirror holds the pair's drains one VSG (about 0.45 V) below VDDA while the inputs sit only 0.16 V to 0.26 V below it, so at tt the pair had 55 mV of VDS and the open-loop gain at code 255 fell to 35 dB. The input stage is now a folded cascode, which keeps the pair's drains within about 0.2 V of VDDA.
