* Mirror, gate amplifier, CCII and cascode core
.subckt core VDDA VSSA VIN DUMP OUT SUM IB_OTA IB_CCII IB_GA
+ TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN BP0 BP1 BN0 BN1 SP SN
xmirror VDDA VSSA PG VIN X mirror
xtrim VDDA VSSA PG X DUMP TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN trim_dac
xgamp VDDA VSSA VIN PG VC IB_GA BP0 BP1 gate_amp
xccii VDDA VSSA VIN VC IB_CCII BP0 BP1 ccii
xota VDDA VSSA VIN X CG PG IB_OTA ota
xcascode VDDA VSSA X CG OUT SUM SP SN cascode
.ends core
