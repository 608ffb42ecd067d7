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
T {BLEEDS} 1600 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MBU l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l17 lab=NDU}
C {lab_pin.sym} 2380 260 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 2420 290 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 2420 260 0 1 {name=l20 lab=VSSA}
T {bleed, 0.4 uA: NDU stays at VSSA until MHC passes it, so MXH is off at rest} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MBZ l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=NDZ}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=VSSA}
T {bleed, 0.4 uA} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MBL l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l25 lab=NDL}
C {lab_pin.sym} 780 520 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 820 550 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 820 520 0 1 {name=l28 lab=VSSA}
T {bleed, 1 uA: GL softens at the lower edge at 105 C, and MPLB copies it} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MBZB l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l29 lab=NDZB}
C {lab_pin.sym} 1580 520 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1620 550 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1620 520 0 1 {name=l32 lab=VSSA}
T {bleed, 2 uA: the boost copies have the highest gain} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MBLB l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l33 lab=NDLB}
C {lab_pin.sym} 2380 520 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 2420 550 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 2420 520 0 1 {name=l36 lab=VSSA}
T {bleed, 2 uA} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MBN l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=PB}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=VSSA}
T {130 nA for the PMOS bleeds} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MBP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 780 780 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 820 810 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 820 780 0 1 {name=l44 lab=VDDA}
T {PMOS bleed reference} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MBPU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1580 780 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 1620 810 0 1 {name=l47 lab=PDU}
C {lab_pin.sym} 1620 780 0 1 {name=l48 lab=VDDA}
T {bleed, 65 nA: PDU stays at VDDA until MCU0 passes it} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MBPL l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 2380 780 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 2420 810 0 1 {name=l51 lab=PDL}
C {lab_pin.sym} 2420 780 0 1 {name=l52 lab=VDDA}
T {pull-up, 65 nA: holds PDL at VDDA, so MSL is open at rest} 2440 820 0 0 0.2 0.2 {}
T {WINDOW EDGES} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=RH w=0.5u l=243u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1010 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 800 1070 0 1 {name=l54 lab=VH}
T {upper edge VDDA - 160 mV at 1 uA; rppd, whose spread over the corners is a fifth of rhigh} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RL w=0.5u l=152u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 1 {name=l55 lab=VH}
C {lab_pin.sym} 1600 1070 0 1 {name=l56 lab=VL}
T {lower edge VDDA - 260 mV} 1640 1080 0 0 0.2 0.2 {}
T {LOWER COMPARATOR} 2400 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=ML1 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=DL}
C {lab_pin.sym} -20 1300 0 0 {name=l58 lab=VIN}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=TL}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=VSSA}
T {input pair deep in weak inversion for the steepest edge} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=ML2 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l61 lab=GL}
C {lab_pin.sym} 780 1300 0 0 {name=l62 lab=VL}
C {lab_pin.sym} 820 1330 0 1 {name=l63 lab=TL}
C {lab_pin.sym} 820 1300 0 1 {name=l64 lab=VSSA}
T {two 4u fingers, as drawn} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MLP1 l=0.3u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1580 1300 0 0 {name=l66 lab=DL}
C {lab_pin.sym} 1620 1330 0 1 {name=l67 lab=DL}
C {lab_pin.sym} 1620 1300 0 1 {name=l68 lab=VDDA}
T {wide load: low Vsg keeps the input pair saturated 0.2 V below VDDA} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MLP2 l=0.3u w=3.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2380 1300 0 0 {name=l70 lab=DL}
C {lab_pin.sym} 2420 1330 0 1 {name=l71 lab=GL}
C {lab_pin.sym} 2420 1300 0 1 {name=l72 lab=VDDA}
T {1.2 x MLP1: the rectifier starts a few mV below VL, so the soft edge at 105 C stays outside the window} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l73 lab=SD}
C {lab_pin.sym} -20 1560 0 0 {name=l74 lab=GL}
C {lab_pin.sym} 20 1590 0 1 {name=l75 lab=GL}
C {lab_pin.sym} 20 1560 0 1 {name=l76 lab=VDDA}
T {rectifier: carries I(ML2) - 1.2 I(ML1) only below the window} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MSD l=0.63u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 780 1560 0 0 {name=l78 lab=VSSA}
C {lab_pin.sym} 820 1590 0 1 {name=l79 lab=SD}
C {lab_pin.sym} 820 1560 0 1 {name=l80 lab=VDDA}
T {MSL scaled to MLD's current: gives MLD the same source drop as MPL} 840 1600 0 0 0.2 0.2 {}
T {VIN-LOW HALF} 1600 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=MPL l=0.13u w=0.5u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l81 lab=SL}
C {lab_pin.sym} 2380 1560 0 0 {name=l82 lab=GL}
C {lab_pin.sym} 2420 1590 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 2420 1560 0 1 {name=l84 lab=VDDA}
T {X: 56 x the rectified current into VIN, the baseline finger} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MSL l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} -20 1820 0 0 {name=l86 lab=PDL}
C {lab_pin.sym} 20 1850 0 1 {name=l87 lab=SL}
C {lab_pin.sym} 20 1820 0 1 {name=l88 lab=VDDA}
T {switch: MPL conducts only once NDL has passed its bleed; 12 mV at 40 uA} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MPLB l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 780 1820 0 0 {name=l90 lab=GL}
C {lab_pin.sym} 820 1850 0 1 {name=l91 lab=NDL}
C {lab_pin.sym} 820 1820 0 1 {name=l92 lab=VDDA}
T {4 x MLD into NDL} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l93 lab=NDL}
C {lab_pin.sym} 1580 1820 0 0 {name=l94 lab=NDL}
C {lab_pin.sym} 1620 1850 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 1620 1820 0 1 {name=l96 lab=VSSA}
T {Z and enable diode} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=MXL l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l97 lab=PDL}
C {lab_pin.sym} 2380 1820 0 0 {name=l98 lab=NDL}
C {lab_pin.sym} 2420 1850 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 2420 1820 0 1 {name=l100 lab=VSSA}
T {pulls PDL down and closes MSL} 2440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MZL0 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l101 lab=PG}
C {lab_pin.sym} -20 2080 0 0 {name=l102 lab=NDL}
C {lab_pin.sym} 20 2110 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 20 2080 0 1 {name=l104 lab=VSSA}
T {pulls Z down, beta 1/4: at codes 64 to 255 a larger Z current overshoots into a limit cycle} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MPLBB l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 780 2080 0 0 {name=l106 lab=GL}
C {lab_pin.sym} 820 2110 0 1 {name=l107 lab=NDLB}
C {lab_pin.sym} 820 2080 0 1 {name=l108 lab=VDDA}
T {8 x MLD into the boost diode} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MDLB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l109 lab=NDLB}
C {lab_pin.sym} 1580 2080 0 0 {name=l110 lab=NDLB}
C {lab_pin.sym} 1620 2110 0 1 {name=l111 lab=NDLB1}
C {lab_pin.sym} 1620 2080 0 1 {name=l112 lab=VSSA}
T {boost diode, three in series: a third of one unit, so the boost needs few units} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=MDLB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 1 {name=l113 lab=NDLB1}
C {lab_pin.sym} 2380 2080 0 0 {name=l114 lab=NDLB}
C {lab_pin.sym} 2420 2110 0 1 {name=l115 lab=NDLB2}
C {lab_pin.sym} 2420 2080 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MDLB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l117 lab=NDLB2}
C {lab_pin.sym} -20 2340 0 0 {name=l118 lab=NDLB}
C {lab_pin.sym} 20 2370 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 20 2340 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MZL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l121 lab=NL1}
C {lab_pin.sym} 780 2340 0 0 {name=l122 lab=NDLB}
C {lab_pin.sym} 820 2370 0 1 {name=l123 lab=SLL}
C {lab_pin.sym} 820 2340 0 1 {name=l124 lab=VSSA}
T {beta 1 with BP0: codes 16 to 63 and 0 to 3} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=MZLS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l125 lab=PG}
C {lab_pin.sym} 1580 2340 0 0 {name=l126 lab=BP0}
C {lab_pin.sym} 1620 2370 0 1 {name=l127 lab=NL1}
C {lab_pin.sym} 1620 2340 0 1 {name=l128 lab=VSSA}
T {switch, carries at most 0.5 uA} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=MZL2 l=0.13u w=0.3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l129 lab=NL2}
C {lab_pin.sym} 2380 2340 0 0 {name=l130 lab=NDLB}
C {lab_pin.sym} 2420 2370 0 1 {name=l131 lab=SLL}
C {lab_pin.sym} 2420 2340 0 1 {name=l132 lab=VSSA}
T {beta 8 with BP1: codes 0 to 15; every unit leaks about 1 nA into Z at 105 C} 2440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MZLS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l133 lab=PG}
C {lab_pin.sym} -20 2600 0 0 {name=l134 lab=BP1}
C {lab_pin.sym} 20 2630 0 1 {name=l135 lab=NL2}
C {lab_pin.sym} 20 2600 0 1 {name=l136 lab=VSSA}
T {switch} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MLL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l137 lab=SLL}
C {lab_pin.sym} 780 2600 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 820 2630 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 820 2600 0 1 {name=l140 lab=VSSA}
T {limits the boost to 0.5 uA: full gain for the final approach, little overshoot after a large step} 840 2640 0 0 0.2 0.2 {}
T {UPPER COMPARATOR} 1600 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=MU1 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l141 lab=GU}
C {lab_pin.sym} 2380 2600 0 0 {name=l142 lab=VIN}
C {lab_pin.sym} 2420 2630 0 1 {name=l143 lab=TU}
C {lab_pin.sym} 2420 2600 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MU2 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l145 lab=DU}
C {lab_pin.sym} -20 2860 0 0 {name=l146 lab=VH}
C {lab_pin.sym} 20 2890 0 1 {name=l147 lab=TU}
C {lab_pin.sym} 20 2860 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=MUP1 l=0.3u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 780 2860 0 0 {name=l150 lab=DU}
C {lab_pin.sym} 820 2890 0 1 {name=l151 lab=DU}
C {lab_pin.sym} 820 2860 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2860 0 0 {name=MUP2 l=0.3u w=3.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1580 2860 0 0 {name=l154 lab=DU}
C {lab_pin.sym} 1620 2890 0 1 {name=l155 lab=GU}
C {lab_pin.sym} 1620 2860 0 1 {name=l156 lab=VDDA}
T {1.05 x MUP1: the rectifier starts about 3 mV inside VH at tt, where VIN rests at code 0; more leaks at 105 C} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2860 0 0 {name=MUD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2830 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 2380 2860 0 0 {name=l158 lab=GU}
C {lab_pin.sym} 2420 2890 0 1 {name=l159 lab=GU}
C {lab_pin.sym} 2420 2860 0 1 {name=l160 lab=VDDA}
T {rectifier: carries I(MU1) - 1.05 I(MU2) only above the window} 2440 2900 0 0 0.2 0.2 {}
T {VIN-HIGH HALF} 0 3120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3120 0 0 {name=MHC l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 780 3120 0 0 {name=l162 lab=GU}
C {lab_pin.sym} 820 3150 0 1 {name=l163 lab=NDU}
C {lab_pin.sym} 820 3120 0 1 {name=l164 lab=VDDA}
T {4 x MUD into NDU} 840 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=MDU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l165 lab=NDU}
C {lab_pin.sym} 1580 3120 0 0 {name=l166 lab=NDU}
C {lab_pin.sym} 1620 3150 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 1620 3120 0 1 {name=l168 lab=VSSA}
T {X sinks through this NMOS diode} 1640 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3120 0 0 {name=MXH l=0.13u w=0.3u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3090 0 1 {name=l169 lab=VIN}
C {lab_pin.sym} 2380 3120 0 0 {name=l170 lab=NDU}
C {lab_pin.sym} 2420 3150 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 2420 3120 0 1 {name=l172 lab=VSSA}
T {X: 40 x the rectified current out of VIN; few squares, because each leaks 0.4 nA at 105 C} 2440 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MZC l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} -20 3380 0 0 {name=l174 lab=GU}
C {lab_pin.sym} 20 3410 0 1 {name=l175 lab=NDZ}
C {lab_pin.sym} 20 3380 0 1 {name=l176 lab=VDDA}
T {Z copy, 4 x MUD} 40 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3380 0 0 {name=MDZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3350 0 1 {name=l177 lab=NDZ}
C {lab_pin.sym} 780 3380 0 0 {name=l178 lab=NDZ}
C {lab_pin.sym} 820 3410 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 820 3380 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MCU0 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 1 {name=l181 lab=PDU}
C {lab_pin.sym} 1580 3380 0 0 {name=l182 lab=NDZ}
C {lab_pin.sym} 1620 3410 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 1620 3380 0 1 {name=l184 lab=VSSA}
T {beta 1/4} 1640 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3380 0 0 {name=MPDU l=0.3u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3350 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 2380 3380 0 0 {name=l186 lab=PDU}
C {lab_pin.sym} 2420 3410 0 1 {name=l187 lab=PDU}
C {lab_pin.sym} 2420 3380 0 1 {name=l188 lab=VDDA}
T {L = 0.3 um leaks half as much as 0.13 um at 105 C} 2440 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MZU l=0.3u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} -20 3640 0 0 {name=l190 lab=PDU}
C {lab_pin.sym} 20 3670 0 1 {name=l191 lab=PG}
C {lab_pin.sym} 20 3640 0 1 {name=l192 lab=VDDA}
T {pushes Z up, M20 backs off} 40 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3640 0 0 {name=MZCB l=0.13u w=0.8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3610 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 780 3640 0 0 {name=l194 lab=GU}
C {lab_pin.sym} 820 3670 0 1 {name=l195 lab=NDZB}
C {lab_pin.sym} 820 3640 0 1 {name=l196 lab=VDDA}
T {boost copy, 8 x MUD} 840 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3640 0 0 {name=MDZB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3610 0 1 {name=l197 lab=NDZB}
C {lab_pin.sym} 1580 3640 0 0 {name=l198 lab=NDZB}
C {lab_pin.sym} 1620 3670 0 1 {name=l199 lab=NDZB1}
C {lab_pin.sym} 1620 3640 0 1 {name=l200 lab=VSSA}
T {boost diode, three in series} 1640 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3640 0 0 {name=MDZB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3610 0 1 {name=l201 lab=NDZB1}
C {lab_pin.sym} 2380 3640 0 0 {name=l202 lab=NDZB}
C {lab_pin.sym} 2420 3670 0 1 {name=l203 lab=NDZB2}
C {lab_pin.sym} 2420 3640 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MDZB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l205 lab=NDZB2}
C {lab_pin.sym} -20 3900 0 0 {name=l206 lab=NDZB}
C {lab_pin.sym} 20 3930 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 20 3900 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=MCU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 1 {name=l209 lab=NU1}
C {lab_pin.sym} 780 3900 0 0 {name=l210 lab=NDZB}
C {lab_pin.sym} 820 3930 0 1 {name=l211 lab=SLU}
C {lab_pin.sym} 820 3900 0 1 {name=l212 lab=VSSA}
T {beta 1} 840 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=MCUS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 1 {name=l213 lab=PDU}
C {lab_pin.sym} 1580 3900 0 0 {name=l214 lab=BP0}
C {lab_pin.sym} 1620 3930 0 1 {name=l215 lab=NU1}
C {lab_pin.sym} 1620 3900 0 1 {name=l216 lab=VSSA}
T {switch} 1640 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=MCU2 l=0.13u w=0.3u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3870 0 1 {name=l217 lab=NU2}
C {lab_pin.sym} 2380 3900 0 0 {name=l218 lab=NDZB}
C {lab_pin.sym} 2420 3930 0 1 {name=l219 lab=SLU}
C {lab_pin.sym} 2420 3900 0 1 {name=l220 lab=VSSA}
T {beta 8} 2440 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MCUS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l221 lab=PDU}
C {lab_pin.sym} -20 4160 0 0 {name=l222 lab=BP1}
C {lab_pin.sym} 20 4190 0 1 {name=l223 lab=NU2}
C {lab_pin.sym} 20 4160 0 1 {name=l224 lab=VSSA}
T {switch} 40 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4160 0 0 {name=MLU l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4130 0 1 {name=l225 lab=SLU}
C {lab_pin.sym} 780 4160 0 0 {name=l226 lab=IB}
C {lab_pin.sym} 820 4190 0 1 {name=l227 lab=VSSA}
C {lab_pin.sym} 820 4160 0 1 {name=l228 lab=VSSA}
T {boost limit, 0.5 uA} 840 4200 0 0 0.2 0.2 {}
T {WINDOW DECOUPLING} 1600 4160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 4160 0 0 {name=CH model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 4130 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 2400 4190 0 1 {name=l230 lab=VH}
T {holds the upper edge against kickback from the input pair} 2440 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4420 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4390 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 0 4450 0 1 {name=l232 lab=VL}
T {holds the lower edge} 40 4460 0 0 0.2 0.2 {}
