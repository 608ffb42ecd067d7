v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 20 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 40 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 60 0 0 {name=p4 lab=INN}
C {opin.sym} -600 80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -600 100 0 0 {name=p6 lab=PG}
C {iopin.sym} -600 120 0 0 {name=p7 lab=IB}
T {BIAS} -300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 w=1u l=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {floor diode on IB, 32 units of 62.5 nA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MR w=0.7u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=NRC}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VDDA}
T {replica of M20 (24u/0.6u) at 1/34} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MRD w=0.3u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=NR}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=NR}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSSA}
T {replica diode, 4 narrow long units: the replica's 5 nA at code 1 must outrun their leakage, which the 1u/2u units pass at 10 nA each at ff and 105 C} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MTF w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=VSSA}
T {floor tail, one unit, keeps the code 1 crossing below the pole at X} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MTR w=0.3u l=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 3180 0 0 0 {name=l18 lab=NR}
C {lab_pin.sym} 3220 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 3220 0 0 1 {name=l20 lab=VSSA}
T {code tail, 9/4 of the replica current, units as MRD} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MPF w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 3980 0 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 4020 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 4020 0 0 1 {name=l24 lab=VSSA}
T {PB floor, one unit, since a larger fold floor lets mirror mismatch saturate the pair at code 1} 4040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MPR w=0.3u l=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=NR}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSSA}
T {PB code part, 3/4 of the replica current, units as MRD} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MPB w=2u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 780 260 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 290 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 820 260 0 1 {name=l32 lab=VDDA}
T {PB diode, half of a fold source} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MCF w=1u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=PC}
C {lab_pin.sym} 1580 260 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1620 290 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1620 260 0 1 {name=l36 lab=VSSA}
T {PC floor, 2 units} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MCR w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l37 lab=PC}
C {lab_pin.sym} 2380 260 0 0 {name=l38 lab=NR}
C {lab_pin.sym} 2420 290 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 2420 260 0 1 {name=l40 lab=VSSA}
T {PC code part, 1/4 of the replica current, units as MRD} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=MPC w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 3180 260 0 0 {name=l42 lab=PC}
C {lab_pin.sym} 3220 290 0 1 {name=l43 lab=PC}
C {lab_pin.sym} 3220 260 0 1 {name=l44 lab=VDDA}
T {weak diode, leaves the fold sources 0.15 V to 0.25 V} 3240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 260 0 0 {name=MRC w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 1 {name=l45 lab=NRC}
C {lab_pin.sym} 3980 260 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 4020 290 0 1 {name=l47 lab=NR}
C {lab_pin.sym} 4020 260 0 1 {name=l48 lab=VDDA}
T {cascode, holds the replica's VSD near 0.15 V whatever VDDA is} 4040 300 0 0 0.2 0.2 {}
T {FIRST STAGE} -300 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=F1}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=S1}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSSA}
T {X side, 8 um2 keeps C(X) near 20 fF} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l53 lab=F2}
C {lab_pin.sym} 780 520 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 820 550 0 1 {name=l55 lab=S2}
C {lab_pin.sym} 820 520 0 1 {name=l56 lab=VSSA}
T {VIN side, matched to M1} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 520 0 0 {name=RD1 w=0.5u l=5u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l57 lab=S1}
C {lab_pin.sym} 1600 550 0 1 {name=l58 lab=VS}
T {16 kOhm, narrows the spread of gm over the corners} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 520 0 0 {name=RD2 w=0.5u l=5u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 490 0 1 {name=l59 lab=S2}
C {lab_pin.sym} 2400 550 0 1 {name=l60 lab=VS}
T {matched to RD1} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=MF1 w=2u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 3180 520 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 3220 550 0 1 {name=l63 lab=F1}
C {lab_pin.sym} 3220 520 0 1 {name=l64 lab=VDDA}
T {fold source, twice the PB diode} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=MF2 w=2u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 490 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 3980 520 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 4020 550 0 1 {name=l67 lab=F2}
C {lab_pin.sym} 4020 520 0 1 {name=l68 lab=VDDA}
T {fold source, matched to MF1} 4040 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MC1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=F1}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=PC}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=D1}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VDDA}
T {cascode, short to keep the fold pole far out} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MC2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l73 lab=F2}
C {lab_pin.sym} 780 780 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 820 810 0 1 {name=l75 lab=O1}
C {lab_pin.sym} 820 780 0 1 {name=l76 lab=VDDA}
T {cascode, matched to MC1} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MN1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 1620 810 0 1 {name=l79 lab=E1}
C {lab_pin.sym} 1620 780 0 1 {name=l80 lab=VSSA}
T {stacked diodes, so the mirror needs no cascode bias} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=MN2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l81 lab=O1}
C {lab_pin.sym} 2380 780 0 0 {name=l82 lab=D1}
C {lab_pin.sym} 2420 810 0 1 {name=l83 lab=E2}
C {lab_pin.sym} 2420 780 0 1 {name=l84 lab=VSSA}
T {mirror cascode, matched to MN1} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 780 0 0 {name=MM1 w=1.5u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l85 lab=E1}
C {lab_pin.sym} 3180 780 0 0 {name=l86 lab=E1}
C {lab_pin.sym} 3220 810 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 3220 780 0 1 {name=l88 lab=VSSA}
T {mirror, 2.25 um2, since a larger one for offset costs margin at ff_cold} 3240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 780 0 0 {name=MM2 w=1.5u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 750 0 1 {name=l89 lab=E2}
C {lab_pin.sym} 3980 780 0 0 {name=l90 lab=E1}
C {lab_pin.sym} 4020 810 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 4020 780 0 1 {name=l92 lab=VSSA}
T {mirror, matched to MM1} 4040 820 0 0 0.2 0.2 {}
T {SECOND STAGE} -300 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MO w=6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=O1}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=OUT}
C {lab_pin.sym} 20 1040 0 1 {name=l96 lab=VDDA}
T {output, short for a small gate on O1} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MSF w=1u l=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 780 1040 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 820 1070 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 820 1040 0 1 {name=l100 lab=VSSA}
T {output sink floor, 20 units} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MSR w=0.3u l=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 1580 1040 0 0 {name=l102 lab=NR}
C {lab_pin.sym} 1620 1070 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1620 1040 0 1 {name=l104 lab=VSSA}
T {output sink code part, 11 times the replica current, units as MRD: puts the output pole clear of the code 255 crossing with the cascode gates on CG} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1040 0 0 {name=RZ w=0.5u l=20u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1010 0 1 {name=l105 lab=O1}
C {lab_pin.sym} 2400 1070 0 1 {name=l106 lab=OZ}
T {65 kOhm, moves the Miller zero into the left half plane} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1040 0 0 {name=CC model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1010 0 1 {name=l107 lab=OZ}
C {lab_pin.sym} 3200 1070 0 1 {name=l108 lab=OUT}
T {about 65 fF, sets the code 255 crossing near 23 MHz at ss_hot} 3240 1080 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 0 1330 0 1 {name=l110 lab=VSSA}
T {line to the cascode gates} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 800 1330 0 1 {name=l112 lab=VSSA}
T {line from the mirror} 840 1340 0 0 0.2 0.2 {}
