* Analog part of the DAC: array, bias, core, comparator and switch drivers
.subckt dac_analog VDDA VSSA IBIAS IREF OUT
+ C0 C1 C2 C3 C4 C5 C6 C7 T0 T1 T2 T3 T4 HALF B0 B1 SEL IREF_EN SUM_RST STB CMP
xbias VDDA VSSA IBIAS NB NC IB_OTA IB_CCII IB_GA VCM bias
xarray VDDA VSSA VIN DUMP NB NC D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 array
xdrivers VDDA VSSA C0 C1 C2 C3 C4 C5 C6 C7 T0 T1 T2 T3 T4 HALF B0 B1 SEL
+ D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN BP0 BP1 BN0 BN1 SP SN drivers
xcore VDDA VSSA VIN DUMP OUT SUM IB_OTA IB_CCII IB_GA
+ TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 HP HN BP0 BP1 BN0 BN1 SP SN core
xcomparator VDDA VSSA SUM VCM IREF IREF_EN SUM_RST STB CMP comparator
.ends dac_analog
