# OTA offset with a small input pair

To keep C(X) under 0.1 pF the input pair is 4u/2u (16 fF on X). At tt over 20 mismatch samples the offset X - VIN at code 255 has a sigma of 4.6 mV, and its three-sigma bounds are -14.3 mV and 13.3 mV, against 2 mV. Runs with a 1 mV gate step on one device of each pair put 1.95 mV (input pair), 1.25 mV (fold sources) and 2.68 mV (first-stage mirror, 1.5u/1.5u) of sigma on X at code 255. Larger devices cost loop margin:

- a 2u/4u mirror cut its share to 1.2 mV but left 17.7 MHz at ss_hot and 58 degrees at ff_cold.
- a 4u/4u pair on top of that left 15.8 MHz at ss_hot and 46.8 degrees at ff_cold.

At code 1 the offset is larger (12 mV sigma at tt), because the mirror carries three times the current of each pair device there. The trim removes the offset at the rest position, and the mirror's edge-to-edge gain row bounds what is left.
