v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 60 0 0 {name=p4 lab=PG}
C {iopin.sym} -300 80 0 0 {name=p5 lab=IB}
C {ipin.sym} -300 100 0 0 {name=p6 lab=BP0}
C {ipin.sym} -300 120 0 0 {name=p7 lab=BP1}
T {NON-LINEAR CCII, X = VIN, Z = PG} 0 0 0 0 0.3 0.3 {}
T {BIAS} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB0 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 1580 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 1620 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l4 lab=VSSA}
T {2 uA from the bias block} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MB1 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l5 lab=TL}
C {lab_pin.sym} 2380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l8 lab=VSSA}
T {lower comparator tail, 3 uA} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB2 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=TU}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSSA}
T {upper comparator tail, 3 uA} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l13 lab=VL}
C {lab_pin.sym} 780 260 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 820 290 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 820 260 0 1 {name=l16 lab=VSSA}
T {window string, 1 uA} 840 300 0 0 0.2 0.2 {}
T {WINDOW EDGES} 1600 260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 260 0 0 {name=RH w=0.5u l=243u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 2400 290 0 1 {name=l18 lab=VH}
T {upper edge VDDA - 160 mV at 1 uA; rppd, whose spread over the corners is a fifth of rhigh} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RL w=0.5u l=152u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l19 lab=VH}
C {lab_pin.sym} 0 550 0 1 {name=l20 lab=VL}
T {lower edge VDDA - 260 mV} 40 560 0 0 0.2 0.2 {}
T {LOWER COMPARATOR} 800 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l21 lab=DL}
C {lab_pin.sym} 1580 520 0 0 {name=l22 lab=VIN}
C {lab_pin.sym} 1620 550 0 1 {name=l23 lab=TL}
C {lab_pin.sym} 1620 520 0 1 {name=l24 lab=VSSA}
T {input pair deep in weak inversion for the steepest edge} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l25 lab=GL}
C {lab_pin.sym} 2380 520 0 0 {name=l26 lab=VL}
C {lab_pin.sym} 2420 550 0 1 {name=l27 lab=TL}
C {lab_pin.sym} 2420 520 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MLP1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=DL}
C {lab_pin.sym} -20 780 0 0 {name=l30 lab=DL}
C {lab_pin.sym} 20 750 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l32 lab=VDDA}
T {wide load: low Vsg keeps the input pair saturated 0.2 V below VDDA} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MLP2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l33 lab=GL}
C {lab_pin.sym} 780 780 0 0 {name=l34 lab=DL}
C {lab_pin.sym} 820 750 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 820 780 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l37 lab=GL}
C {lab_pin.sym} 1580 780 0 0 {name=l38 lab=GL}
C {lab_pin.sym} 1620 750 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1620 780 0 1 {name=l40 lab=VDDA}
T {rectifier: carries I(ML2) - I(ML1) only once VIN is below VL, so the half is idle inside the window} 1640 820 0 0 0.2 0.2 {}
T {VIN-LOW HALF} 2400 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPL l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} -20 1040 0 0 {name=l42 lab=GL}
C {lab_pin.sym} 20 1010 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l44 lab=VDDA}
T {X: 32 x the rectified current into VIN} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MPLB l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l45 lab=NDL}
C {lab_pin.sym} 780 1040 0 0 {name=l46 lab=GL}
C {lab_pin.sym} 820 1010 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 820 1040 0 1 {name=l48 lab=VDDA}
T {Z copy on the same gate, an eighth of X} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l49 lab=NDL}
C {lab_pin.sym} 1580 1040 0 0 {name=l50 lab=NDL}
C {lab_pin.sym} 1620 1070 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 1620 1040 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=MZL0 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l53 lab=PG}
C {lab_pin.sym} 2380 1040 0 0 {name=l54 lab=NDL}
C {lab_pin.sym} 2420 1070 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 2420 1040 0 1 {name=l56 lab=VSSA}
T {pulls PG down, beta 1/4: at codes 64 to 255 a larger Z current overshoots into a limit cycle} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MZL1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=NL1}
C {lab_pin.sym} -20 1300 0 0 {name=l58 lab=NDL}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=SLL}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=VSSA}
T {beta 1 with BP0: codes 16 to 63 and 0 to 3} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MZLS1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 780 1300 0 0 {name=l62 lab=BP0}
C {lab_pin.sym} 820 1330 0 1 {name=l63 lab=NL1}
C {lab_pin.sym} 820 1300 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MZL2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l65 lab=NL2}
C {lab_pin.sym} 1580 1300 0 0 {name=l66 lab=NDL}
C {lab_pin.sym} 1620 1330 0 1 {name=l67 lab=SLL}
C {lab_pin.sym} 1620 1300 0 1 {name=l68 lab=VSSA}
T {beta 8 with BP1: codes 0 to 15} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MZLS2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l69 lab=PG}
C {lab_pin.sym} 2380 1300 0 0 {name=l70 lab=BP1}
C {lab_pin.sym} 2420 1330 0 1 {name=l71 lab=NL2}
C {lab_pin.sym} 2420 1300 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MLL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l73 lab=SLL}
C {lab_pin.sym} -20 1560 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 20 1590 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 20 1560 0 1 {name=l76 lab=VSSA}
T {limits the boost to 0.5 uA: full gain for the final approach, little overshoot after a large step} 40 1600 0 0 0.2 0.2 {}
T {UPPER COMPARATOR} 800 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MU1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l77 lab=GU}
C {lab_pin.sym} 1580 1560 0 0 {name=l78 lab=VIN}
C {lab_pin.sym} 1620 1590 0 1 {name=l79 lab=TU}
C {lab_pin.sym} 1620 1560 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=MU2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l81 lab=DU}
C {lab_pin.sym} 2380 1560 0 0 {name=l82 lab=VH}
C {lab_pin.sym} 2420 1590 0 1 {name=l83 lab=TU}
C {lab_pin.sym} 2420 1560 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MUP1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l85 lab=DU}
C {lab_pin.sym} -20 1820 0 0 {name=l86 lab=DU}
C {lab_pin.sym} 20 1790 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 20 1820 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MUP2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 1 {name=l89 lab=GU}
C {lab_pin.sym} 780 1820 0 0 {name=l90 lab=DU}
C {lab_pin.sym} 820 1790 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 820 1820 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MUD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 1 {name=l93 lab=GU}
C {lab_pin.sym} 1580 1820 0 0 {name=l94 lab=GU}
C {lab_pin.sym} 1620 1790 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1620 1820 0 1 {name=l96 lab=VDDA}
T {rectifier: carries I(MU1) - I(MU2) only once VIN is above VH} 1640 1860 0 0 0.2 0.2 {}
T {VIN-HIGH HALF} 2400 1820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MHC l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l97 lab=NDU}
C {lab_pin.sym} -20 2080 0 0 {name=l98 lab=GU}
C {lab_pin.sym} 20 2050 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 2080 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MDU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l101 lab=NDU}
C {lab_pin.sym} 780 2080 0 0 {name=l102 lab=NDU}
C {lab_pin.sym} 820 2110 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 820 2080 0 1 {name=l104 lab=VSSA}
T {X sinks through this NMOS diode} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MXH l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1580 2080 0 0 {name=l106 lab=NDU}
C {lab_pin.sym} 1620 2110 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 1620 2080 0 1 {name=l108 lab=VSSA}
T {X: 32 x the rectified current out of VIN} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2080 0 0 {name=MZC l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2110 0 1 {name=l109 lab=NDZ}
C {lab_pin.sym} 2380 2080 0 0 {name=l110 lab=GU}
C {lab_pin.sym} 2420 2050 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 2420 2080 0 1 {name=l112 lab=VDDA}
T {Z copy} 2440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MDZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l113 lab=NDZ}
C {lab_pin.sym} -20 2340 0 0 {name=l114 lab=NDZ}
C {lab_pin.sym} 20 2370 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 20 2340 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MCU0 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l117 lab=PDU}
C {lab_pin.sym} 780 2340 0 0 {name=l118 lab=NDZ}
C {lab_pin.sym} 820 2370 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 820 2340 0 1 {name=l120 lab=VSSA}
T {beta 1/4} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=MCU1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l121 lab=NU1}
C {lab_pin.sym} 1580 2340 0 0 {name=l122 lab=NDZ}
C {lab_pin.sym} 1620 2370 0 1 {name=l123 lab=SLU}
C {lab_pin.sym} 1620 2340 0 1 {name=l124 lab=VSSA}
T {beta 1} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=MCUS1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l125 lab=PDU}
C {lab_pin.sym} 2380 2340 0 0 {name=l126 lab=BP0}
C {lab_pin.sym} 2420 2370 0 1 {name=l127 lab=NU1}
C {lab_pin.sym} 2420 2340 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MCU2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l129 lab=NU2}
C {lab_pin.sym} -20 2600 0 0 {name=l130 lab=NDZ}
C {lab_pin.sym} 20 2630 0 1 {name=l131 lab=SLU}
C {lab_pin.sym} 20 2600 0 1 {name=l132 lab=VSSA}
T {beta 8} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MCUS2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l133 lab=PDU}
C {lab_pin.sym} 780 2600 0 0 {name=l134 lab=BP1}
C {lab_pin.sym} 820 2630 0 1 {name=l135 lab=NU2}
C {lab_pin.sym} 820 2600 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MLU l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l137 lab=SLU}
C {lab_pin.sym} 1580 2600 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 1620 2630 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 1620 2600 0 1 {name=l140 lab=VSSA}
T {boost limit, 0.5 uA} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2600 0 0 {name=MPDU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2630 0 1 {name=l141 lab=PDU}
C {lab_pin.sym} 2380 2600 0 0 {name=l142 lab=PDU}
C {lab_pin.sym} 2420 2570 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 2420 2600 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MZU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l145 lab=PG}
C {lab_pin.sym} -20 2860 0 0 {name=l146 lab=PDU}
C {lab_pin.sym} 20 2830 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 20 2860 0 1 {name=l148 lab=VDDA}
T {pushes PG up, M20 backs off} 40 2900 0 0 0.2 0.2 {}
T {WINDOW DECOUPLING} 800 2860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2860 0 0 {name=CH model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 1600 2890 0 1 {name=l150 lab=VH}
T {holds the upper edge against kickback from the input pair} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2860 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2830 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2400 2890 0 1 {name=l152 lab=VL}
T {holds the lower edge} 2440 2900 0 0 0.2 0.2 {}
