# Code 255 crossing spread over the corners

With an undegenerated input pair in weak inversion, gm of the pair changes by 1.9 times between ss_hot and ff_cold and the MIM capacitor by another 1.2 times. With one capacitor the code 255 crossing spread from 15.5 MHz at ss_hot to 39.7 MHz at ff_cold, and no size gave 20 MHz at ss_hot together with 55 degrees at ff_cold. Three changes closed it:

- 16 kOhm of rhigh in each source of the pair, which narrows the spread of its gm.
- PMOS cascodes of 0.5 um instead of 1 um, because the fold node lagged 45 degrees at a 37 MHz crossing at ff_cold.
- a cascode (MRC) on the replica, so that the 1.32 V supply at ff_cold no longer raises the replica current through channel-length modulation.

Narrower cascodes (2u/0.5u) and a 1.5u/1.5u mirror took a little more phase off the fold and mirror nodes. The crossing now spans 23.1 MHz (ss_hot) to 52.6 MHz (ff_cold) with at least 61.7 degrees (ota bench, schematic).
