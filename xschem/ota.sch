v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ota_sch.py; edit that script, not this file} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 40 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 60 0 0 {name=p4 lab=INN}
C {opin.sym} -300 80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 100 0 0 {name=p6 lab=PG}
C {iopin.sym} -300 120 0 0 {name=p7 lab=IB}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=18u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=NB}
T {lifts IB about 0.1 V above NB to bias the NMOS cascodes} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=2u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l6 lab=VSSA}
T {floor diode, 16 units of 125 nA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M2 l=1u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 1580 0 0 0 {name=l8 lab=PG}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l10 lab=VDDA}
T {replica of M20 (40u/1u), 1/50 of its current at its larger VSD} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M3 l=2u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l11 lab=NR}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=NR}
C {lab_pin.sym} 2420 30 0 1 {name=l13 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l14 lab=VSSA}
T {replica diode, 4 units} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M4 l=2u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l15 lab=VS}
C {lab_pin.sym} 3180 0 0 0 {name=l16 lab=NB}
C {lab_pin.sym} 3220 30 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} 3220 0 0 1 {name=l18 lab=VSSA}
T {floor tail 0.25 uA, sets the loop crossing at code 1} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l19 lab=VS}
C {lab_pin.sym} 3980 0 0 0 {name=l20 lab=NR}
C {lab_pin.sym} 4020 30 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 4020 0 0 1 {name=l22 lab=VSSA}
T {code tail, 6 times the replica current} 4040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSSA}
T {PB takes half of the floor tail, so the fold keeps current at code 1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7 l=2u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 780 260 0 0 {name=l28 lab=NR}
C {lab_pin.sym} 820 290 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 820 260 0 1 {name=l30 lab=VSSA}
T {PB takes a quarter of the code tail} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 1580 260 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1620 260 0 1 {name=l34 lab=VDDA}
T {PB diode, a third of M14} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=M9 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l35 lab=PC}
C {lab_pin.sym} 2380 260 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 2420 230 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 2420 260 0 1 {name=l38 lab=VDDA}
T {weak diode, leaves 0.13 V to 0.28 V on M14 and M15 at tt} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 260 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l39 lab=PC}
C {lab_pin.sym} 3180 260 0 0 {name=l40 lab=NB}
C {lab_pin.sym} 3220 290 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 3220 260 0 1 {name=l42 lab=VSSA}
T {PC current, half of the floor tail} 3240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 260 0 0 {name=M11 l=2u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 1 {name=l43 lab=PC}
C {lab_pin.sym} 3980 260 0 0 {name=l44 lab=NR}
C {lab_pin.sym} 4020 290 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 4020 260 0 1 {name=l46 lab=VSSA}
T {PC current, a quarter of the code tail} 4040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=4u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=F1}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=INP}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=VS}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VSSA}
T {input pair, 96 um2 for offset, weak inversion} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M13 l=4u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l51 lab=F2}
C {lab_pin.sym} 780 520 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 820 550 0 1 {name=l53 lab=VS}
C {lab_pin.sym} 820 520 0 1 {name=l54 lab=VSSA}
T {input pair, matched to M12} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M14 l=4u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 1580 520 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 1620 490 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1620 520 0 1 {name=l58 lab=VDDA}
T {fold source, 3/4 of the code tail, strong inversion} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=M15 l=4u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 2380 520 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 2420 490 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 2420 520 0 1 {name=l62 lab=VDDA}
T {fold source, matched to M14} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 550 0 1 {name=l63 lab=D1}
C {lab_pin.sym} 3180 520 0 0 {name=l64 lab=PC}
C {lab_pin.sym} 3220 490 0 1 {name=l65 lab=F1}
C {lab_pin.sym} 3220 520 0 1 {name=l66 lab=VDDA}
T {cascode, short for a fast fold node} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 550 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 3980 520 0 0 {name=l68 lab=PC}
C {lab_pin.sym} 4020 490 0 1 {name=l69 lab=F2}
C {lab_pin.sym} 4020 520 0 1 {name=l70 lab=VDDA}
T {cascode, matched to M16} 4040 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M18 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=D1}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=IB}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=E1}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=VSSA}
T {NMOS cascode, long for output resistance} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M19 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 780 780 0 0 {name=l76 lab=IB}
C {lab_pin.sym} 820 810 0 1 {name=l77 lab=E2}
C {lab_pin.sym} 820 780 0 1 {name=l78 lab=VSSA}
T {NMOS cascode, matched to M18} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l79 lab=E1}
C {lab_pin.sym} 1580 780 0 0 {name=l80 lab=D1}
C {lab_pin.sym} 1620 810 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 1620 780 0 1 {name=l82 lab=VSSA}
T {mirror, small for a fast pole, long for matching} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l83 lab=E2}
C {lab_pin.sym} 2380 780 0 0 {name=l84 lab=D1}
C {lab_pin.sym} 2420 810 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 2420 780 0 1 {name=l86 lab=VSSA}
T {mirror, matched to M20} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 780 0 0 {name=R2 w=0.5u l=7.2u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 750 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 3200 810 0 1 {name=l88 lab=OZ}
T {21 kOhm, zero near 33 MHz with C1} 3240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 780 0 0 {name=C1 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 750 0 1 {name=l89 lab=OZ}
C {lab_pin.sym} 4000 810 0 1 {name=l90 lab=VSSA}
T {0.23 pF, dominant pole with the cascode gate} 4040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} -20 1040 0 0 {name=l92 lab=INP}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=VD}
C {lab_pin.sym} 20 1040 0 1 {name=l94 lab=VSSA}
T {detector pair, offset well inside the 37 mV dead band} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l95 lab=PD}
C {lab_pin.sym} 780 1040 0 0 {name=l96 lab=INN}
C {lab_pin.sym} 820 1070 0 1 {name=l97 lab=VD}
C {lab_pin.sym} 820 1040 0 1 {name=l98 lab=VSSA}
T {detector pair, matched to M22} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M24 l=2u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l99 lab=VD}
C {lab_pin.sym} 1580 1040 0 0 {name=l100 lab=NB}
C {lab_pin.sym} 1620 1070 0 1 {name=l101 lab=VSSA}
C {lab_pin.sym} 1620 1040 0 1 {name=l102 lab=VSSA}
T {detector tail 1 uA} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l103 lab=PD}
C {lab_pin.sym} 2380 1040 0 0 {name=l104 lab=PD}
C {lab_pin.sym} 2420 1010 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 2420 1040 0 1 {name=l106 lab=VDDA}
T {copies the INN side current} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1040 0 0 {name=M26 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l107 lab=UPD}
C {lab_pin.sym} 3180 1040 0 0 {name=l108 lab=PD}
C {lab_pin.sym} 3220 1010 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 3220 1040 0 1 {name=l110 lab=VDDA}
T {twice the INN side current} 3240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1040 0 0 {name=M27 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1070 0 1 {name=l111 lab=UPU}
C {lab_pin.sym} 3980 1040 0 0 {name=l112 lab=PD}
C {lab_pin.sym} 4020 1010 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 4020 1040 0 1 {name=l114 lab=VDDA}
T {twice the INN side current} 4040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M28 l=2u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l115 lab=UPD}
C {lab_pin.sym} -20 1300 0 0 {name=l116 lab=NB}
C {lab_pin.sym} 20 1330 0 1 {name=l117 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l118 lab=VSSA}
T {1.5 uA, trips with 3/4 of the tail on INN} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M29 l=2u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l119 lab=UPU}
C {lab_pin.sym} 780 1300 0 0 {name=l120 lab=NB}
C {lab_pin.sym} 820 1330 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 820 1300 0 1 {name=l122 lab=VSSA}
T {0.5 uA, trips with 1/4 of the tail on INN} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l123 lab=OUT}
C {lab_pin.sym} 1580 1300 0 0 {name=l124 lab=UPD}
C {lab_pin.sym} 1620 1330 0 1 {name=l125 lab=BD}
C {lab_pin.sym} 1620 1300 0 1 {name=l126 lab=VSSA}
T {pull-down switch} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M31 l=2u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l127 lab=BD}
C {lab_pin.sym} 2380 1300 0 0 {name=l128 lab=NR}
C {lab_pin.sym} 2420 1330 0 1 {name=l129 lab=VSSA}
C {lab_pin.sym} 2420 1300 0 1 {name=l130 lab=VSSA}
T {pull-down limit, 8 times the replica current} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1330 0 1 {name=l131 lab=OUT}
C {lab_pin.sym} 3180 1300 0 0 {name=l132 lab=UPU}
C {lab_pin.sym} 3220 1270 0 1 {name=l133 lab=BU}
C {lab_pin.sym} 3220 1300 0 1 {name=l134 lab=VDDA}
T {pull-up switch} 3240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1300 0 0 {name=M33 l=4u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1330 0 1 {name=l135 lab=BU}
C {lab_pin.sym} 3980 1300 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 4020 1270 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 4020 1300 0 1 {name=l138 lab=VDDA}
T {pull-up limit, 4 times the PB current} 4040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l139 lab=OUT}
C {lab_pin.sym} 0 1590 0 1 {name=l140 lab=VSSA}
T {line to the cascode gates} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1560 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1530 0 1 {name=l141 lab=PG}
C {lab_pin.sym} 800 1590 0 1 {name=l142 lab=VSSA}
T {line from the mirror} 840 1600 0 0 0.2 0.2 {}
