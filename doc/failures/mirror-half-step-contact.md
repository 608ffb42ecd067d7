# Half-step finger contact against the trim bar

In the first draw of the mirror with its trim row, Magic's DRC flagged the half-step finger MTH (0.17u/0.6u) for Metal1 spacing (M1.b). The PG bar of the trim row runs under the source and drain contacts of every finger, and it is level with the top of the gate pad. With the gate contact 0.25 um from the gate, as in the former trim DAC, the contact Metal1 of the narrow finger stood 0.175 um from the bar, against 0.18 um. The 0.33 um units keep 0.21 um.

The half-step finger is now generated with its gate contact 0.28 um from the gate, which gives 0.205 um and a clean DRC in Magic and in the kit's deck.
