v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=SUM}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VCM}
C {iopin.sym} -300 80 0 0 {name=p5 lab=IREF}
C {ipin.sym} -300 100 0 0 {name=p6 lab=IREF_EN}
C {ipin.sym} -300 120 0 0 {name=p7 lab=RST}
C {ipin.sym} -300 140 0 0 {name=p8 lab=STB}
C {opin.sym} -300 160 0 0 {name=p9 lab=CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RSTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {RST inverter, minimum} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=RSTB}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSSA}
T {RST inverter, minimum} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l9 lab=ENB}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=IREF_EN}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VDDA}
T {IREF_EN inverter, minimum} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=IREF_EN}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=VSSA}
T {IREF_EN inverter, minimum} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l17 lab=SUM}
C {lab_pin.sym} 3200 30 0 1 {name=l18 lab=VSSA}
T {0.25 pF, about 20 mV for 0.125 uA over 100 ns with the node parasitics} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l19 lab=SUM}
C {lab_pin.sym} 3980 0 0 0 {name=l20 lab=RST}
C {lab_pin.sym} 4020 30 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 4020 0 0 1 {name=l22 lab=VSSA}
T {reset switch, settles SUM in the reset cycle} 4040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=SUM}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=RSTB}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VDDA}
T {reset switch, PMOS half} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=SUM}
C {lab_pin.sym} 780 260 0 0 {name=l28 lab=IREF_EN}
C {lab_pin.sym} 820 290 0 1 {name=l29 lab=IREF}
C {lab_pin.sym} 820 260 0 1 {name=l30 lab=VSSA}
T {IREF switch, carries 127.5 uA} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l31 lab=SUM}
C {lab_pin.sym} 1580 260 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=IREF}
C {lab_pin.sym} 1620 260 0 1 {name=l34 lab=VDDA}
T {IREF switch, PMOS half} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 260 0 0 {name=R1 w=0.5u l=600u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 230 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 2400 290 0 1 {name=l36 lab=RB}
T {about 0.5 uA clamp and preamp bias} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l37 lab=RB}
C {lab_pin.sym} 3180 260 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 3220 230 0 1 {name=l39 lab=NBC}
C {lab_pin.sym} 3220 260 0 1 {name=l40 lab=VDDA}
T {bias enable} 3240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 260 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 1 {name=l41 lab=NBC}
C {lab_pin.sym} 3980 260 0 0 {name=l42 lab=NBC}
C {lab_pin.sym} 4020 290 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 4020 260 0 1 {name=l44 lab=VSSA}
T {bias diode} 4040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=NBC}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VSSA}
T {holds the bias off when idle} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l49 lab=PBC}
C {lab_pin.sym} 780 520 0 0 {name=l50 lab=NBC}
C {lab_pin.sym} 820 550 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 820 520 0 1 {name=l52 lab=VSSA}
T {feeds the PMOS bias diode, 1:1} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l53 lab=PBC}
C {lab_pin.sym} 1580 520 0 0 {name=l54 lab=PBC}
C {lab_pin.sym} 1620 490 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1620 520 0 1 {name=l56 lab=VDDA}
T {PMOS bias diode} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l57 lab=PBC}
C {lab_pin.sym} 2380 520 0 0 {name=l58 lab=IREF_EN}
C {lab_pin.sym} 2420 490 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 2420 520 0 1 {name=l60 lab=VDDA}
T {holds the PMOS bias off when idle} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=M15 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 3180 520 0 0 {name=l62 lab=NBC}
C {lab_pin.sym} 3220 550 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 3220 520 0 1 {name=l64 lab=VSSA}
T {reference current Ir, half the bias} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=M16 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 550 0 1 {name=l65 lab=VBP}
C {lab_pin.sym} 3980 520 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 4020 490 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 4020 520 0 1 {name=l68 lab=VDDA}
T {reference diode on VCM, 16 times M17} 4040 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=GU}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=SUM}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VDDA}
T {sense, trips at 4 Ir, about VCM+150 mV} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M18 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l73 lab=GU}
C {lab_pin.sym} 780 780 0 0 {name=l74 lab=NBC}
C {lab_pin.sym} 820 810 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 820 780 0 1 {name=l76 lab=VSSA}
T {sense load 4 Ir} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l77 lab=GU}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1620 810 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1620 780 0 1 {name=l80 lab=VSSA}
T {clamp off when idle} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M20 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l81 lab=SUM}
C {lab_pin.sym} 2380 780 0 0 {name=l82 lab=GU}
C {lab_pin.sym} 2420 810 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 2420 780 0 1 {name=l84 lab=VSSA}
T {clamp, sinks 12 uA with a small gate} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 780 0 0 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 810 0 1 {name=l85 lab=VBN}
C {lab_pin.sym} 3180 780 0 0 {name=l86 lab=PBC}
C {lab_pin.sym} 3220 750 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 3220 780 0 1 {name=l88 lab=VDDA}
T {reference current Ir, equal to M15} 3240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 780 0 0 {name=M22 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 750 0 1 {name=l89 lab=VBN}
C {lab_pin.sym} 3980 780 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 4020 810 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 4020 780 0 1 {name=l92 lab=VSSA}
T {reference diode on VCM, 16 times M23} 4040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=GL}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=SUM}
C {lab_pin.sym} 20 1040 0 1 {name=l96 lab=VSSA}
T {sense, trips at 4 Ir, about VCM-150 mV} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M24 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l97 lab=GL}
C {lab_pin.sym} 780 1040 0 0 {name=l98 lab=PBC}
C {lab_pin.sym} 820 1010 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 820 1040 0 1 {name=l100 lab=VDDA}
T {sense load 4 Ir} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l101 lab=GL}
C {lab_pin.sym} 1580 1040 0 0 {name=l102 lab=IREF_EN}
C {lab_pin.sym} 1620 1010 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1620 1040 0 1 {name=l104 lab=VDDA}
T {clamp off when idle} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=M26 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l105 lab=SUM}
C {lab_pin.sym} 2380 1040 0 0 {name=l106 lab=GL}
C {lab_pin.sym} 2420 1010 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 2420 1040 0 1 {name=l108 lab=VDDA}
T {clamp, sources 12 uA} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1040 0 0 {name=M27 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1010 0 1 {name=l109 lab=PT}
C {lab_pin.sym} 3180 1040 0 0 {name=l110 lab=NBC}
C {lab_pin.sym} 3220 1070 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 3220 1040 0 1 {name=l112 lab=VSSA}
T {preamp tail 2 uA} 3240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1040 0 0 {name=M28 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1010 0 1 {name=l113 lab=PN}
C {lab_pin.sym} 3980 1040 0 0 {name=l114 lab=SUM}
C {lab_pin.sym} 4020 1070 0 1 {name=l115 lab=PT}
C {lab_pin.sym} 4020 1040 0 1 {name=l116 lab=VSSA}
T {preamp pair, static, keeps the latch kickback off SUM} 4040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M29 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l117 lab=PP}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=VCM}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=PT}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=VSSA}
T {preamp pair, matched to M28} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1300 0 0 {name=R2 w=0.5u l=74u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 800 1330 0 1 {name=l122 lab=PN}
T {200 kOhm, gain about 4} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1300 0 0 {name=R3 w=0.5u l=74u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1600 1330 0 1 {name=l124 lab=PP}
T {200 kOhm, matched to R2} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l125 lab=TL}
C {lab_pin.sym} 2380 1300 0 0 {name=l126 lab=STB}
C {lab_pin.sym} 2420 1330 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 2420 1300 0 1 {name=l128 lab=VSSA}
T {latch tail, clocked} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=M31 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l129 lab=DP}
C {lab_pin.sym} 3180 1300 0 0 {name=l130 lab=PP}
C {lab_pin.sym} 3220 1330 0 1 {name=l131 lab=TL}
C {lab_pin.sym} 3220 1300 0 1 {name=l132 lab=VSSA}
T {latch input, 4 um2 for offset} 3240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1300 0 0 {name=M32 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1270 0 1 {name=l133 lab=DN}
C {lab_pin.sym} 3980 1300 0 0 {name=l134 lab=PN}
C {lab_pin.sym} 4020 1330 0 1 {name=l135 lab=TL}
C {lab_pin.sym} 4020 1300 0 1 {name=l136 lab=VSSA}
T {latch input, matched to M31} 4040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=ON}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=OP}
C {lab_pin.sym} 20 1590 0 1 {name=l139 lab=DP}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=VSSA}
T {cross pair, 1 um2 for offset} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l141 lab=OP}
C {lab_pin.sym} 780 1560 0 0 {name=l142 lab=ON}
C {lab_pin.sym} 820 1590 0 1 {name=l143 lab=DN}
C {lab_pin.sym} 820 1560 0 1 {name=l144 lab=VSSA}
T {cross pair, matched to M33} 840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l145 lab=ON}
C {lab_pin.sym} 1580 1560 0 0 {name=l146 lab=OP}
C {lab_pin.sym} 1620 1530 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1620 1560 0 1 {name=l148 lab=VDDA}
T {cross pair, 1 um2 for offset} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1590 0 1 {name=l149 lab=OP}
C {lab_pin.sym} 2380 1560 0 0 {name=l150 lab=ON}
C {lab_pin.sym} 2420 1530 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2420 1560 0 1 {name=l152 lab=VDDA}
T {cross pair, matched to M35} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1560 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1590 0 1 {name=l153 lab=ON}
C {lab_pin.sym} 3180 1560 0 0 {name=l154 lab=STB}
C {lab_pin.sym} 3220 1530 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 3220 1560 0 1 {name=l156 lab=VDDA}
T {precharge} 3240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1560 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1590 0 1 {name=l157 lab=OP}
C {lab_pin.sym} 3980 1560 0 0 {name=l158 lab=STB}
C {lab_pin.sym} 4020 1530 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 4020 1560 0 1 {name=l160 lab=VDDA}
T {precharge} 4040 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l161 lab=DP}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=STB}
C {lab_pin.sym} 20 1790 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 20 1820 0 1 {name=l164 lab=VDDA}
T {precharge} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 1 {name=l165 lab=DN}
C {lab_pin.sym} 780 1820 0 0 {name=l166 lab=STB}
C {lab_pin.sym} 820 1790 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 820 1820 0 1 {name=l168 lab=VDDA}
T {precharge} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 1 {name=l169 lab=SET}
C {lab_pin.sym} 1580 1820 0 0 {name=l170 lab=ON}
C {lab_pin.sym} 1620 1790 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 1620 1820 0 1 {name=l172 lab=VDDA}
T {equal load on ON whatever the SR state} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l173 lab=SET}
C {lab_pin.sym} 2380 1820 0 0 {name=l174 lab=ON}
C {lab_pin.sym} 2420 1850 0 1 {name=l175 lab=VSSA}
C {lab_pin.sym} 2420 1820 0 1 {name=l176 lab=VSSA}
T {minimum} 2440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1820 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1850 0 1 {name=l177 lab=CLR}
C {lab_pin.sym} 3180 1820 0 0 {name=l178 lab=OP}
C {lab_pin.sym} 3220 1790 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 3220 1820 0 1 {name=l180 lab=VDDA}
T {equal load on OP whatever the SR state} 3240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1820 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1790 0 1 {name=l181 lab=CLR}
C {lab_pin.sym} 3980 1820 0 0 {name=l182 lab=OP}
C {lab_pin.sym} 4020 1850 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 4020 1820 0 1 {name=l184 lab=VSSA}
T {minimum} 4040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l185 lab=NA}
C {lab_pin.sym} -20 2080 0 0 {name=l186 lab=CLR}
C {lab_pin.sym} 20 2050 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 20 2080 0 1 {name=l188 lab=VDDA}
T {NOR latch, minimum} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 1 {name=l189 lab=Q}
C {lab_pin.sym} 780 2080 0 0 {name=l190 lab=QB}
C {lab_pin.sym} 820 2050 0 1 {name=l191 lab=NA}
C {lab_pin.sym} 820 2080 0 1 {name=l192 lab=VDDA}
T {NOR latch, minimum} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l193 lab=Q}
C {lab_pin.sym} 1580 2080 0 0 {name=l194 lab=CLR}
C {lab_pin.sym} 1620 2110 0 1 {name=l195 lab=VSSA}
C {lab_pin.sym} 1620 2080 0 1 {name=l196 lab=VSSA}
T {NOR latch, minimum} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 1 {name=l197 lab=Q}
C {lab_pin.sym} 2380 2080 0 0 {name=l198 lab=QB}
C {lab_pin.sym} 2420 2110 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 2420 2080 0 1 {name=l200 lab=VSSA}
T {NOR latch, minimum} 2440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2080 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2110 0 1 {name=l201 lab=NB}
C {lab_pin.sym} 3180 2080 0 0 {name=l202 lab=SET}
C {lab_pin.sym} 3220 2050 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 3220 2080 0 1 {name=l204 lab=VDDA}
T {NOR latch, minimum} 3240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2080 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2110 0 1 {name=l205 lab=QB}
C {lab_pin.sym} 3980 2080 0 0 {name=l206 lab=Q}
C {lab_pin.sym} 4020 2050 0 1 {name=l207 lab=NB}
C {lab_pin.sym} 4020 2080 0 1 {name=l208 lab=VDDA}
T {NOR latch, minimum} 4040 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l209 lab=QB}
C {lab_pin.sym} -20 2340 0 0 {name=l210 lab=SET}
C {lab_pin.sym} 20 2370 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 20 2340 0 1 {name=l212 lab=VSSA}
T {NOR latch, minimum} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l213 lab=QB}
C {lab_pin.sym} 780 2340 0 0 {name=l214 lab=Q}
C {lab_pin.sym} 820 2370 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 820 2340 0 1 {name=l216 lab=VSSA}
T {NOR latch, minimum} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l217 lab=CMP}
C {lab_pin.sym} 1580 2340 0 0 {name=l218 lab=QB}
C {lab_pin.sym} 1620 2310 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 1620 2340 0 1 {name=l220 lab=VDDA}
T {output driver} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l221 lab=CMP}
C {lab_pin.sym} 2380 2340 0 0 {name=l222 lab=QB}
C {lab_pin.sym} 2420 2370 0 1 {name=l223 lab=VSSA}
C {lab_pin.sym} 2420 2340 0 1 {name=l224 lab=VSSA}
T {output driver} 2440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2340 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l225 lab=QD}
C {lab_pin.sym} 3180 2340 0 0 {name=l226 lab=Q}
C {lab_pin.sym} 3220 2310 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} 3220 2340 0 1 {name=l228 lab=VDDA}
T {dummy, balances Q and QB} 3240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2340 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2310 0 1 {name=l229 lab=QD}
C {lab_pin.sym} 3980 2340 0 0 {name=l230 lab=Q}
C {lab_pin.sym} 4020 2370 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 4020 2340 0 1 {name=l232 lab=VSSA}
T {dummy, balances Q and QB} 4040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l233 lab=SUM}
C {lab_pin.sym} 0 2630 0 1 {name=l234 lab=VSSA}
T {line to the cascode} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l235 lab=CMP}
C {lab_pin.sym} 800 2630 0 1 {name=l236 lab=VSSA}
T {line to the logic} 840 2640 0 0 0.2 0.2 {}
