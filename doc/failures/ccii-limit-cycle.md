# Limit cycles of the CCII loop

Three limit cycles were met, all from the delay between VIN leaving the window and the conveyor's full response.

- At code 1, with comparators that drove the conveying devices from a high-impedance output, the gate line PG overshot after every correction and VIN then crossed the dead zone at 125 nA, about 300 ns each way. We replaced the comparator outputs by rectifying diodes, which conduct only the difference current and keep the nodes fast, and limited the high-gain boost path to 0.5 uA.
- At code 255, in the first run with the real array and OTA, VIN swung between both window edges with a 50 ns period and the output ran between 100 uA and 180 uA. The kickback of the input pairs also moved the window references by 50 mV. The CCII gain for codes 64 to 255 is now a quarter and the window references are decoupled to VDDA by 10 um by 10 um MIM capacitors, and the output settles to 125 uA with 0.5 uA peak to peak.
- At codes 2 and 7, with the gain of eight, the codes bench still shows a limit cycle (5.6 LSB peak to peak at code 7 at tt, 0.75 us period). A gain of four at codes 1 to 7 was tried: code 7 still cycled (6.2 LSB) and the falling step slowed from 0.7 us to 1.8 us, so it was not kept. This one is open.

The first two fixes trade settling time for stability. The step bench shows the cost.
