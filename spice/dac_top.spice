* 8-bit current-output DAC with power-up gain trim
* The analog part comes first, so a mismatch sample draws the same devices as in a deck of the analog part alone.
.subckt dac_top VDDA VSSA VDDD VSSD IBIAS IREF OUT CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xanalog VDDA VSSA IBIAS IREF OUT
+ QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7
+ QU0 QU1 QU2 QU3 QU4 QU5 QU6 QU7 QU8 QU9 QU10 QU11 QU12 QU13 QU14 QU15 QU16 QU17 QU18
+ QU19 QU20 QU21 QU22 QU23 QU24 QU25 QU26 QU27 QU28 QU29 QU30
+ QHALF QB0 QB1 QSEL QIREF QRST QSTB CMP dac_analog
xlogic VDDD VSSD CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CMP
+ QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QB0 QB1
+ QU0 QU1 QU2 QU3 QU4 QU5 QU6 QU7 QU8 QU9 QU10 QU11 QU12 QU13 QU14 QU15 QU16 QU17 QU18
+ QU19 QU20 QU21 QU22 QU23 QU24 QU25 QU26 QU27 QU28 QU29 QU30
+ QHALF QSEL QIREF QRST QSTB
+ READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dac_logic
.ends dac_top
