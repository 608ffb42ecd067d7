# Comparator clamp made of diodes

A pair of diode-connected NMOS between SUM and VCM clamped only at about 0.28 V because of the body effect, and with their bulks on VCM they clamped at 0.22 V to 0.24 V but leaked 60 nA at 25 mV at ss_hot, half of the smallest error current. An exponential device cannot both hold 8 uA at 150 mV and pass a few nA at 20 mV. The clamps are now active: a common-gate sense device referenced to VCM trips a current-source load and turns on a separate clamp transistor, so the leak at VCM is a few nA and the two directions cancel.
