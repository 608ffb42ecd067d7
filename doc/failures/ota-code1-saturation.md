# First stage saturated by mismatch at code 1

With two floor units on PB, the fold sources carried 250 nA each at code 1 against a 62.5 nA tail, so the stage-one mirror carried about 220 nA per side while each pair device carried 31 nA. In weak inversion the mirror's mismatch current (some 10 % of its current per sigma at -40 C) then approaches the whole tail current, and one of 20 mismatch samples at ss_cold saturated the first stage: X rested 100 mV below VIN at code 1, the loop gain there fell to 50 dB, and with the inputs at 0.80 V no crossing was found. PB now has one floor unit, so the mirror carries about 94 nA at code 1. Every sample at tt and ss_cold then holds the loop, with at least 67 dB of loop gain at code 1. The price was the code 1 margin at ff_cold, which dropped from 62.0 to 58.1 degrees at that stage of the design.
