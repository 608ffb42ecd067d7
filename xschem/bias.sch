v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 40 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -300 60 0 0 {name=p4 lab=NB}
C {opin.sym} -300 80 0 0 {name=p5 lab=NC}
C {opin.sym} -300 100 0 0 {name=p6 lab=IB_OTA}
C {opin.sym} -300 120 0 0 {name=p7 lab=IB_CCII}
C {opin.sym} -300 160 0 0 {name=p9 lab=IB_GA}
C {opin.sym} -300 140 0 0 {name=p8 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=56u w=10.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REFD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBR}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {8 array units, 125 nA each} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=REFD}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSSA}
T {as MF at a third of its current, so MR sees the array's drain voltage, NBR plus 40 mV} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MF l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=NBR}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSSA}
T {follower charges NBR so IBIAS only charges CPIN, weak inversion for damping gm} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MK l=3.5u w=3.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=NBR}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=NBR}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=VSSA}
T {about 3 uA for the follower, short to keep NBR light} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 0 0 0 {name=RZ w=0.5u l=4u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 3200 30 0 1 {name=l18 lab=PINC}
T {13 kOhm zero with CPIN, damps the follower loop after the start-up charge} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CPIN model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l19 lab=PINC}
C {lab_pin.sym} 0 290 0 1 {name=l20 lab=VSSA}
T {1.6 pF, dominant pole of the follower loop} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MSU l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l21 lab=IBIAS}
C {lab_pin.sym} 780 260 0 0 {name=l22 lab=SU}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 820 260 0 1 {name=l24 lab=VDDA}
T {long for a peak of about 3.4 uA at ss_cold and at ff_cold} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=CSU model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 1 {name=l25 lab=SU}
C {lab_pin.sym} 1600 290 0 1 {name=l26 lab=VSSA}
T {0.15 pF holds SU low against the gate coupling of MSU during the ramp} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MSN l=8u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l27 lab=SX}
C {lab_pin.sym} 2380 260 0 0 {name=l28 lab=NBR}
C {lab_pin.sym} 2420 290 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 2420 260 0 1 {name=l30 lab=VSSA}
T {0.25 uA 10 mV to 30 mV below the final NBR, short to keep its gate charge off SX} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 260 0 0 {name=CSX model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 230 0 1 {name=l31 lab=SX}
C {lab_pin.sym} 3200 290 0 1 {name=l32 lab=VDDA}
T {smallest plate that holds SX at VDDA during the ramp} 3240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MSR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=SU}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=SX}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDDA}
T {short, lifts SU within tens of ns, no current once latched} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MPN l=56u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l37 lab=PBD}
C {lab_pin.sym} 780 520 0 0 {name=l38 lab=NBR}
C {lab_pin.sym} 820 550 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 820 520 0 1 {name=l40 lab=VSSA}
T {two array units, so PB carries 0.25 uA} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MPNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 1580 520 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1620 550 0 1 {name=l43 lab=PBD}
C {lab_pin.sym} 1620 520 0 1 {name=l44 lab=VSSA}
T {drops PBD near the array's drain voltage, so the ratio holds within 2 %} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 2380 520 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 2420 490 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 2420 520 0 1 {name=l48 lab=VDDA}
T {0.25 uA diode, the PMOS unit, small so PB slews fast at power-up} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=MOTA l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 550 0 1 {name=l49 lab=IB_OTA}
C {lab_pin.sym} 3180 520 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 3220 490 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 3220 520 0 1 {name=l52 lab=VDDA}
T {2 uA to the OTA} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MCCII l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=IB_CCII}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 20 750 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=VDDA}
T {2 uA to the CCII} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MNCP l=1u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=NC}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 820 750 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=VDDA}
T {0.75 uA, so NC recovers from the array's kick before NB settles} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNCC l=1u w=0.8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l61 lab=NC}
C {lab_pin.sym} 1580 780 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 1620 810 0 1 {name=l63 lab=NCX}
C {lab_pin.sym} 1620 780 0 1 {name=l64 lab=VSSA}
T {6 array cascodes} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=MNCS l=9.3u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l65 lab=NCX}
C {lab_pin.sym} 2380 780 0 0 {name=l66 lab=NCX}
C {lab_pin.sym} 2420 810 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 2420 780 0 1 {name=l68 lab=VSSA}
T {6 units of density on a sixth of the length, so NCX sits near NB} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 780 0 0 {name=CNCV model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 750 0 1 {name=l69 lab=NC}
C {lab_pin.sym} 3200 810 0 1 {name=l70 lab=VDDA}
T {1 pF lifts NC with the supply and holds it while the cascodes turn on} 3240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MT l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} -20 1040 0 0 {name=l72 lab=PB}
C {lab_pin.sym} 20 1010 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l74 lab=VDDA}
T {4 uA tail} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M1 l=2.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l75 lab=N0}
C {lab_pin.sym} 780 1040 0 0 {name=l76 lab=NBR}
C {lab_pin.sym} 820 1010 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 820 1040 0 1 {name=l78 lab=TAIL}
T {weak inversion pair, 50 um2 for offset, own well} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M2 l=2.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l79 lab=N1}
C {lab_pin.sym} 1580 1040 0 0 {name=l80 lab=NBO}
C {lab_pin.sym} 1620 1010 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 1620 1040 0 1 {name=l82 lab=TAIL}
T {feedback side} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=M3 l=8u w=0.3u ng=1 m=59 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l83 lab=N0}
C {lab_pin.sym} 2380 1040 0 0 {name=l84 lab=N0}
C {lab_pin.sym} 2420 1070 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 2420 1040 0 1 {name=l86 lab=VSSA}
T {diode, 59 of 60 parts of the left current, strong inversion so N0 stays above 0.15 V at ff and 105 C} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1040 0 0 {name=M4 l=8u w=0.3u ng=1 m=59 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1010 0 1 {name=l87 lab=N1}
C {lab_pin.sym} 3180 1040 0 0 {name=l88 lab=N0}
C {lab_pin.sym} 3220 1070 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 3220 1040 0 1 {name=l90 lab=VSSA}
T {mirror of M3} 3240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M5 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l91 lab=N1}
C {lab_pin.sym} -20 1300 0 0 {name=l92 lab=N1}
C {lab_pin.sym} 20 1330 0 1 {name=l93 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l94 lab=VSSA}
T {takes the excess, about 25 nA at rest} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M6 l=8u w=0.3u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l95 lab=P6}
C {lab_pin.sym} 780 1300 0 0 {name=l96 lab=N1}
C {lab_pin.sym} 820 1330 0 1 {name=l97 lab=VSSA}
C {lab_pin.sym} 820 1300 0 1 {name=l98 lab=VSSA}
T {excess times 3, small to keep the N1 pole high} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1300 0 0 {name=R7 w=0.5u l=36u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 1600 1330 0 1 {name=l100 lab=P7}
T {120 kOhm, 10 mV at rest, raises the pull-up gain at large excess so NB slews at ss_hot} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=l101 lab=P6}
C {lab_pin.sym} 2380 1300 0 0 {name=l102 lab=P6}
C {lab_pin.sym} 2420 1270 0 1 {name=l103 lab=P7}
C {lab_pin.sym} 2420 1300 0 1 {name=l104 lab=VDDA}
T {pull-up mirror input, small for the P6 pole} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=M8 l=1u w=0.5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1330 0 1 {name=l105 lab=NBO}
C {lab_pin.sym} 3180 1300 0 0 {name=l106 lab=P6}
C {lab_pin.sym} 3220 1270 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 3220 1300 0 1 {name=l108 lab=VDDA}
T {pull-up, 1.2 uA at rest, up to 200 uA at full excess} 3240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M9 l=8u w=0.3u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l109 lab=NBO}
C {lab_pin.sym} -20 1560 0 0 {name=l110 lab=N0}
C {lab_pin.sym} 20 1590 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 20 1560 0 1 {name=l112 lab=VSSA}
T {pull-down, 1.2 uA at rest} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1560 0 0 {name=RS w=2.7u l=0.96u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1530 0 1 {name=l113 lab=NBO}
C {lab_pin.sym} 800 1590 0 1 {name=l114 lab=NB}
T {560 Ohm, zero with the 136 pF line near the crossover of the buffer loop} 840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1560 0 0 {name=RV1 w=0.5u l=440u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1530 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1600 1590 0 1 {name=l116 lab=VREF}
T {1.3 MOhm} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1560 0 0 {name=RV2 w=0.5u l=372u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1530 0 1 {name=l117 lab=VREF}
C {lab_pin.sym} 2400 1590 0 1 {name=l118 lab=VSSA}
T {1.1 MOhm, VREF is 0.458 VDDA at 0.5 uA} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1560 0 0 {name=MNBP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1590 0 1 {name=l119 lab=NBIAS}
C {lab_pin.sym} 3180 1560 0 0 {name=l120 lab=PB}
C {lab_pin.sym} 3220 1530 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 3220 1560 0 1 {name=l122 lab=VDDA}
T {0.25 uA into the NMOS bias diode} 3240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNBD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l123 lab=NBIAS}
C {lab_pin.sym} -20 1820 0 0 {name=l124 lab=NBIAS}
C {lab_pin.sym} 20 1850 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 20 1820 0 1 {name=l126 lab=VSSA}
T {NMOS unit, 0.25 uA} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=MVT l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l127 lab=VTAIL}
C {lab_pin.sym} 780 1820 0 0 {name=l128 lab=NBIAS}
C {lab_pin.sym} 820 1850 0 1 {name=l129 lab=VSSA}
C {lab_pin.sym} 820 1820 0 1 {name=l130 lab=VSSA}
T {0.5 uA tail} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MVA l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l131 lab=VA}
C {lab_pin.sym} 1580 1820 0 0 {name=l132 lab=VREF}
C {lab_pin.sym} 1620 1850 0 1 {name=l133 lab=VTAIL}
C {lab_pin.sym} 1620 1820 0 1 {name=l134 lab=VSSA}
T {weak inversion keeps the tail saturated at 1.08 V, long for gain} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=MVB l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l135 lab=VD}
C {lab_pin.sym} 2380 1820 0 0 {name=l136 lab=VCM}
C {lab_pin.sym} 2420 1850 0 1 {name=l137 lab=VTAIL}
C {lab_pin.sym} 2420 1820 0 1 {name=l138 lab=VSSA}
T {feedback side} 2440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1820 0 0 {name=MVC l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1850 0 1 {name=l139 lab=VD}
C {lab_pin.sym} 3180 1820 0 0 {name=l140 lab=VD}
C {lab_pin.sym} 3220 1790 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 3220 1820 0 1 {name=l142 lab=VDDA}
T {load diode at the density of MVP, so VD sits at VA} 3240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MVD l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l143 lab=VA}
C {lab_pin.sym} -20 2080 0 0 {name=l144 lab=VD}
C {lab_pin.sym} 20 2050 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 20 2080 0 1 {name=l146 lab=VDDA}
T {load mirror, VA drives the pull-up} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MVP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 1 {name=l147 lab=VCM}
C {lab_pin.sym} 780 2080 0 0 {name=l148 lab=VA}
C {lab_pin.sym} 820 2050 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 820 2080 0 1 {name=l150 lab=VDDA}
T {pull-up, twice MRP1, about 1 uA at rest, wide for a small swing at 10 uA} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MVN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l151 lab=VCM}
C {lab_pin.sym} 1580 2080 0 0 {name=l152 lab=VN}
C {lab_pin.sym} 1620 2110 0 1 {name=l153 lab=VSSA}
C {lab_pin.sym} 1620 2080 0 1 {name=l154 lab=VSSA}
T {pull-down, twice MRN1} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2080 0 0 {name=MFP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2110 0 1 {name=l155 lab=VN}
C {lab_pin.sym} 2380 2080 0 0 {name=l156 lab=VBP}
C {lab_pin.sym} 2420 2050 0 1 {name=l157 lab=VA}
C {lab_pin.sym} 2420 2080 0 1 {name=l158 lab=VA}
T {floating control, same as MRP2} 2440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2080 0 0 {name=MFN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2050 0 1 {name=l159 lab=VA}
C {lab_pin.sym} 3180 2080 0 0 {name=l160 lab=VBN}
C {lab_pin.sym} 3220 2110 0 1 {name=l161 lab=VN}
C {lab_pin.sym} 3220 2080 0 1 {name=l162 lab=VSSA}
T {floating control, same as MRN2} 3240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MFS l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l163 lab=VA}
C {lab_pin.sym} -20 2340 0 0 {name=l164 lab=PB}
C {lab_pin.sym} 20 2310 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 20 2340 0 1 {name=l166 lab=VDDA}
T {0.5 uA through the floating pair} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MFK l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l167 lab=VN}
C {lab_pin.sym} 780 2340 0 0 {name=l168 lab=NBIAS}
C {lab_pin.sym} 820 2370 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 820 2340 0 1 {name=l170 lab=VSSA}
T {0.5 uA out of the floating pair, matched to MFS through PB} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=CC1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 1600 2370 0 1 {name=l172 lab=VA}
T {0.6 pF Miller} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2340 0 0 {name=CC2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2310 0 1 {name=l173 lab=VCM}
C {lab_pin.sym} 2400 2370 0 1 {name=l174 lab=VN}
T {0.6 pF Miller} 2440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2340 0 0 {name=MRP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l175 lab=RP}
C {lab_pin.sym} 3180 2340 0 0 {name=l176 lab=RP}
C {lab_pin.sym} 3220 2310 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 3220 2340 0 1 {name=l178 lab=VDDA}
T {replica of MVP at half size} 3240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MRP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l179 lab=VBP}
C {lab_pin.sym} -20 2600 0 0 {name=l180 lab=VBP}
C {lab_pin.sym} 20 2570 0 1 {name=l181 lab=RP}
C {lab_pin.sym} 20 2600 0 1 {name=l182 lab=RP}
T {replica of MFP} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MRPK l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l183 lab=VBP}
C {lab_pin.sym} 780 2600 0 0 {name=l184 lab=NBIAS}
C {lab_pin.sym} 820 2630 0 1 {name=l185 lab=VSSA}
C {lab_pin.sym} 820 2600 0 1 {name=l186 lab=VSSA}
T {0.25 uA} 840 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MRNS l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2630 0 1 {name=l187 lab=VBN}
C {lab_pin.sym} 1580 2600 0 0 {name=l188 lab=PB}
C {lab_pin.sym} 1620 2570 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 1620 2600 0 1 {name=l190 lab=VDDA}
T {0.25 uA} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=MRN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l191 lab=VBN}
C {lab_pin.sym} 2380 2600 0 0 {name=l192 lab=VBN}
C {lab_pin.sym} 2420 2630 0 1 {name=l193 lab=RN}
C {lab_pin.sym} 2420 2600 0 1 {name=l194 lab=VSSA}
T {replica of MFN} 2440 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2600 0 0 {name=MRN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2570 0 1 {name=l195 lab=RN}
C {lab_pin.sym} 3180 2600 0 0 {name=l196 lab=RN}
C {lab_pin.sym} 3220 2630 0 1 {name=l197 lab=VSSA}
C {lab_pin.sym} 3220 2600 0 1 {name=l198 lab=VSSA}
T {replica of MVN at half size} 3240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CNB model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l199 lab=NB}
C {lab_pin.sym} 0 2890 0 1 {name=l200 lab=VSSA}
T {NB route to the array} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2860 0 0 {name=CNC model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 2830 0 1 {name=l201 lab=NC}
C {lab_pin.sym} 800 2890 0 1 {name=l202 lab=VSSA}
T {NC route to the array} 840 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2860 0 0 {name=CVCM model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 1 {name=l203 lab=VCM}
C {lab_pin.sym} 1600 2890 0 1 {name=l204 lab=VSSA}
T {VCM route to the comparator} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2860 0 0 {name=CPB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 2830 0 1 {name=l205 lab=PB}
C {lab_pin.sym} 2400 2890 0 1 {name=l206 lab=VSSA}
T {PB route to 48 mirror units} 2440 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2860 0 0 {name=MGA l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2890 0 1 {name=l207 lab=IB_GA}
C {lab_pin.sym} 3180 2860 0 0 {name=l208 lab=PB}
C {lab_pin.sym} 3220 2830 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 3220 2860 0 1 {name=l210 lab=VDDA}
T {2 uA to the gate amplifier} 3240 2900 0 0 0.2 0.2 {}
