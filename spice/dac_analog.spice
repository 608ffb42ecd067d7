* Analog part of the DAC: array, bias, core, comparator and switch drivers
.subckt dac_analog VDDA VSSA IBIAS IREF OUT
+ C0 C1 C2 C3 C4 C5 C6 C7
+ U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23
+ U24 U25 U26 U27 U28 U29 U30
+ HALF B0 B1 SEL IREF_EN SUM_RST STB CMP
xbias VDDA VSSA IBIAS NB NC IB_OTA IB_CCII IB_GA VCM bias
xarray VDDA VSSA VIN DUMP NB NC D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 array
xdrivers VDDA VSSA C0 C1 C2 C3 C4 C5 C6 C7
+ U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23
+ U24 U25 U26 U27 U28 U29 U30
+ HALF B0 B1 SEL
+ D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18
+ TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18
+ TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30
+ HP HN BP0 BP1 BN0 BN1 SP SN drivers
xcore VDDA VSSA VIN DUMP OUT SUM IB_OTA IB_CCII IB_GA
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18
+ TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18
+ TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30
+ HP HN BP0 BP1 BN0 BN1 SP SN core
xcomparator VDDA VSSA SUM VCM IREF IREF_EN SUM_RST STB CMP comparator
.ends dac_analog
