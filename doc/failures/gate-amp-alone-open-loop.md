# Gate amplifier supply bench with its loop open

The supply bench of the drawn gate amplifier alone (signoff/core.toml) held VIN at the window's centre with a voltage source and left PG unloaded. With the loop open the output goes to whichever rail the offset picks. The old first stage could not pull VI low, so the reading was sensible by accident. With the symmetric first stage VI went to ground at ff_cold, PG followed it down, and the M20 replica that sets the tail conducted fully: the bench read 35.9 uA against 25 uA (signoff run signoff/core.toml, working tree of commit 8d12d7d).

Fix: the bench closes the loop as in the DAC. VIN is the drain of a copy of M20 on PG, with a supply of its own, sunk by 255 units of 125 nA through a source that fades within 0.1 V of ground as the array does, so the amplifier rests at its code-255 point. It now reads 17.8 uA to 21.0 uA over the four corners and prints VIN's offset from the centre (34 mV at ss_cold, where VI is at the bottom of its range).
