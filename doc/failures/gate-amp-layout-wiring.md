# Gate loop margin lost to layout wiring

D1, VI, VS and TAIL carry the poles of the gate loop at currents of 80 nA to a few microamps, so femtofarads of wiring move them. The first draw of the gate amplifier spread MNB over the bias rows and put RZ at the far end of the resistor block. It left 112 fF of wiring on VS, 48 fF on VI and 25 fF on D1, and the margin at code 255 fell to 18.5 deg.

The present floorplan gives D1 a short trunk of its own beside the pair, puts RZ beside the spine and MNB in rows of its own below the follower, and spaces the rails of these rows 1.2 um to 1.6 um apart. The gate bench at tt still loses 8.3 deg at code 255 against the schematic (46.4 deg against 54.8 deg). With the extracted wiring of the four nets removed from that deck the margin is 58.8 deg, and TAIL alone is worth 4.3 deg. TAIL has 4.0 fF to T1, whose rails run beside it in the top tail row (0.66 um apart) and in the switch row. Moving T1 away from TAIL, and a wider pitch in the top tail row, are the next candidates. Neither has been run.
