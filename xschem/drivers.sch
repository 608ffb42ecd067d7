v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/drivers_sch.py; edit that script, not this file} -600 -460 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=C0}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=C1}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=C2}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=C3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=C4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=C5}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=C6}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=C7}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=T0}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=T1}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=T2}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=T3}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=T4}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=HALF}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=B0}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=B1}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=SEL}
C {opin.sym} -600 -20 0 0 {name=p20 lab=D0}
C {opin.sym} -600 0 0 0 {name=p21 lab=D1}
C {opin.sym} -600 20 0 0 {name=p22 lab=D2}
C {opin.sym} -600 40 0 0 {name=p23 lab=D3}
C {opin.sym} -600 60 0 0 {name=p24 lab=D4}
C {opin.sym} -600 80 0 0 {name=p25 lab=D5}
C {opin.sym} -600 100 0 0 {name=p26 lab=D6}
C {opin.sym} -600 120 0 0 {name=p27 lab=D7}
C {opin.sym} -600 140 0 0 {name=p28 lab=DB0}
C {opin.sym} -600 160 0 0 {name=p29 lab=DB1}
C {opin.sym} -600 180 0 0 {name=p30 lab=DB2}
C {opin.sym} -600 200 0 0 {name=p31 lab=DB3}
C {opin.sym} -600 220 0 0 {name=p32 lab=DB4}
C {opin.sym} -600 240 0 0 {name=p33 lab=DB5}
C {opin.sym} -600 260 0 0 {name=p34 lab=DB6}
C {opin.sym} -600 280 0 0 {name=p35 lab=DB7}
C {opin.sym} -600 300 0 0 {name=p36 lab=TP0}
C {opin.sym} -600 320 0 0 {name=p37 lab=TP1}
C {opin.sym} -600 340 0 0 {name=p38 lab=TP2}
C {opin.sym} -600 360 0 0 {name=p39 lab=TP3}
C {opin.sym} -600 380 0 0 {name=p40 lab=TP4}
C {opin.sym} -600 400 0 0 {name=p41 lab=TN0}
C {opin.sym} -600 420 0 0 {name=p42 lab=TN1}
C {opin.sym} -600 440 0 0 {name=p43 lab=TN2}
C {opin.sym} -600 460 0 0 {name=p44 lab=TN3}
C {opin.sym} -600 480 0 0 {name=p45 lab=TN4}
C {opin.sym} -600 500 0 0 {name=p46 lab=HP}
C {opin.sym} -600 520 0 0 {name=p47 lab=HN}
C {opin.sym} -600 540 0 0 {name=p48 lab=BP0}
C {opin.sym} -600 560 0 0 {name=p49 lab=BP1}
C {opin.sym} -600 580 0 0 {name=p50 lab=BN0}
C {opin.sym} -600 600 0 0 {name=p51 lab=BN1}
C {opin.sym} -600 620 0 0 {name=p52 lab=SP}
C {opin.sym} -600 640 0 0 {name=p53 lab=SN}
T {Cross-coupled NANDs: each output falls only after the other has risen, so every D/DB pair crosses high (make-before-break).} 0 -300 0 0 0.2 0.2 {}
T {Widths scale with the switch gate plus wire load, 0.5 um per 12 fF, to hold the skew between bits.} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=CN0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=C0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=CN0}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=C0}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSSA}
T {input inverter, fan-out 4 or less} -60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=D0}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=CN0}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=MPF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 370 30 0 1 {name=l14 lab=D0}
C {lab_pin.sym} 330 0 0 0 {name=l15 lab=DB0}
C {lab_pin.sym} 370 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l17 lab=D0}
C {lab_pin.sym} 220 180 0 1 {name=l18 lab=XD0}
C {lab_pin.sym} 180 150 0 0 {name=l19 lab=DB0}
C {lab_pin.sym} 220 150 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=XD0}
C {lab_pin.sym} 220 330 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 180 300 0 0 {name=l23 lab=CN0}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=VSSA}
T {15 fF load: 0.5 um} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 220 530 0 1 {name=l26 lab=DB0}
C {lab_pin.sym} 180 500 0 0 {name=l27 lab=C0}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 500 0 0 {name=MPG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 370 530 0 1 {name=l30 lab=DB0}
C {lab_pin.sym} 330 500 0 0 {name=l31 lab=D0}
C {lab_pin.sym} 370 500 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l33 lab=DB0}
C {lab_pin.sym} 220 680 0 1 {name=l34 lab=XB0}
C {lab_pin.sym} 180 650 0 0 {name=l35 lab=D0}
C {lab_pin.sym} 220 650 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l37 lab=XB0}
C {lab_pin.sym} 220 830 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 180 800 0 0 {name=l39 lab=C0}
C {lab_pin.sym} 220 800 0 1 {name=l40 lab=VSSA}
T {feedback input on top of the stack} 240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 150 0 0 {name=CWD0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 550 120 0 1 {name=l41 lab=D0}
C {lab_pin.sym} 550 180 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 550 650 0 0 {name=CWB0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 550 620 0 1 {name=l43 lab=DB0}
C {lab_pin.sym} 550 680 0 1 {name=l44 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 570 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 720 30 0 1 {name=l46 lab=CN1}
C {lab_pin.sym} 680 0 0 0 {name=l47 lab=C1}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l49 lab=CN1}
C {lab_pin.sym} 720 180 0 1 {name=l50 lab=VSSA}
C {lab_pin.sym} 680 150 0 0 {name=l51 lab=C1}
C {lab_pin.sym} 720 150 0 1 {name=l52 lab=VSSA}
T {input inverter, fan-out 4 or less} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 920 30 0 1 {name=l54 lab=D1}
C {lab_pin.sym} 880 0 0 0 {name=l55 lab=CN1}
C {lab_pin.sym} 920 0 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MPF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1070 30 0 1 {name=l58 lab=D1}
C {lab_pin.sym} 1030 0 0 0 {name=l59 lab=DB1}
C {lab_pin.sym} 1070 0 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 920 180 0 1 {name=l62 lab=XD1}
C {lab_pin.sym} 880 150 0 0 {name=l63 lab=DB1}
C {lab_pin.sym} 920 150 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l65 lab=XD1}
C {lab_pin.sym} 920 330 0 1 {name=l66 lab=VSSA}
C {lab_pin.sym} 880 300 0 0 {name=l67 lab=CN1}
C {lab_pin.sym} 920 300 0 1 {name=l68 lab=VSSA}
T {18.3 fF load: 0.5 um} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 920 530 0 1 {name=l70 lab=DB1}
C {lab_pin.sym} 880 500 0 0 {name=l71 lab=C1}
C {lab_pin.sym} 920 500 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 500 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1070 530 0 1 {name=l74 lab=DB1}
C {lab_pin.sym} 1030 500 0 0 {name=l75 lab=D1}
C {lab_pin.sym} 1070 500 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l77 lab=DB1}
C {lab_pin.sym} 920 680 0 1 {name=l78 lab=XB1}
C {lab_pin.sym} 880 650 0 0 {name=l79 lab=D1}
C {lab_pin.sym} 920 650 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l81 lab=XB1}
C {lab_pin.sym} 920 830 0 1 {name=l82 lab=VSSA}
C {lab_pin.sym} 880 800 0 0 {name=l83 lab=C1}
C {lab_pin.sym} 920 800 0 1 {name=l84 lab=VSSA}
T {feedback input on top of the stack} 940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 150 0 0 {name=CWD1 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 1250 120 0 1 {name=l85 lab=D1}
C {lab_pin.sym} 1250 180 0 1 {name=l86 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1250 650 0 0 {name=CWB1 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 1250 620 0 1 {name=l87 lab=DB1}
C {lab_pin.sym} 1250 680 0 1 {name=l88 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 1270 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1420 30 0 1 {name=l90 lab=CN2}
C {lab_pin.sym} 1380 0 0 0 {name=l91 lab=C2}
C {lab_pin.sym} 1420 0 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l93 lab=CN2}
C {lab_pin.sym} 1420 180 0 1 {name=l94 lab=VSSA}
C {lab_pin.sym} 1380 150 0 0 {name=l95 lab=C2}
C {lab_pin.sym} 1420 150 0 1 {name=l96 lab=VSSA}
T {input inverter, fan-out 4 or less} 1340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1620 30 0 1 {name=l98 lab=D2}
C {lab_pin.sym} 1580 0 0 0 {name=l99 lab=CN2}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1770 30 0 1 {name=l102 lab=D2}
C {lab_pin.sym} 1730 0 0 0 {name=l103 lab=DB2}
C {lab_pin.sym} 1770 0 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MNF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l105 lab=D2}
C {lab_pin.sym} 1620 180 0 1 {name=l106 lab=XD2}
C {lab_pin.sym} 1580 150 0 0 {name=l107 lab=DB2}
C {lab_pin.sym} 1620 150 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l109 lab=XD2}
C {lab_pin.sym} 1620 330 0 1 {name=l110 lab=VSSA}
C {lab_pin.sym} 1580 300 0 0 {name=l111 lab=CN2}
C {lab_pin.sym} 1620 300 0 1 {name=l112 lab=VSSA}
T {24 fF load: 1 um} 1640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1620 530 0 1 {name=l114 lab=DB2}
C {lab_pin.sym} 1580 500 0 0 {name=l115 lab=C2}
C {lab_pin.sym} 1620 500 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1770 530 0 1 {name=l118 lab=DB2}
C {lab_pin.sym} 1730 500 0 0 {name=l119 lab=D2}
C {lab_pin.sym} 1770 500 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 620 0 1 {name=l121 lab=DB2}
C {lab_pin.sym} 1620 680 0 1 {name=l122 lab=XB2}
C {lab_pin.sym} 1580 650 0 0 {name=l123 lab=D2}
C {lab_pin.sym} 1620 650 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l125 lab=XB2}
C {lab_pin.sym} 1620 830 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} 1580 800 0 0 {name=l127 lab=C2}
C {lab_pin.sym} 1620 800 0 1 {name=l128 lab=VSSA}
T {feedback input on top of the stack} 1640 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 150 0 0 {name=CWD2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1950 120 0 1 {name=l129 lab=D2}
C {lab_pin.sym} 1950 180 0 1 {name=l130 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1950 650 0 0 {name=CWB2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1950 620 0 1 {name=l131 lab=DB2}
C {lab_pin.sym} 1950 680 0 1 {name=l132 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 1970 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 2120 30 0 1 {name=l134 lab=CN3}
C {lab_pin.sym} 2080 0 0 0 {name=l135 lab=C3}
C {lab_pin.sym} 2120 0 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l137 lab=CN3}
C {lab_pin.sym} 2120 180 0 1 {name=l138 lab=VSSA}
C {lab_pin.sym} 2080 150 0 0 {name=l139 lab=C3}
C {lab_pin.sym} 2120 150 0 1 {name=l140 lab=VSSA}
T {input inverter, fan-out 4 or less} 2040 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 2320 30 0 1 {name=l142 lab=D3}
C {lab_pin.sym} 2280 0 0 0 {name=l143 lab=CN3}
C {lab_pin.sym} 2320 0 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 0 0 0 {name=MPF3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 2470 30 0 1 {name=l146 lab=D3}
C {lab_pin.sym} 2430 0 0 0 {name=l147 lab=DB3}
C {lab_pin.sym} 2470 0 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MNF3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l149 lab=D3}
C {lab_pin.sym} 2320 180 0 1 {name=l150 lab=XD3}
C {lab_pin.sym} 2280 150 0 0 {name=l151 lab=DB3}
C {lab_pin.sym} 2320 150 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MND3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l153 lab=XD3}
C {lab_pin.sym} 2320 330 0 1 {name=l154 lab=VSSA}
C {lab_pin.sym} 2280 300 0 0 {name=l155 lab=CN3}
C {lab_pin.sym} 2320 300 0 1 {name=l156 lab=VSSA}
T {35.3 fF load: 1.5 um} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MPB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 2320 530 0 1 {name=l158 lab=DB3}
C {lab_pin.sym} 2280 500 0 0 {name=l159 lab=C3}
C {lab_pin.sym} 2320 500 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 500 0 0 {name=MPG3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 470 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 2470 530 0 1 {name=l162 lab=DB3}
C {lab_pin.sym} 2430 500 0 0 {name=l163 lab=D3}
C {lab_pin.sym} 2470 500 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 650 0 0 {name=MNG3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 620 0 1 {name=l165 lab=DB3}
C {lab_pin.sym} 2320 680 0 1 {name=l166 lab=XB3}
C {lab_pin.sym} 2280 650 0 0 {name=l167 lab=D3}
C {lab_pin.sym} 2320 650 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MNB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l169 lab=XB3}
C {lab_pin.sym} 2320 830 0 1 {name=l170 lab=VSSA}
C {lab_pin.sym} 2280 800 0 0 {name=l171 lab=C3}
C {lab_pin.sym} 2320 800 0 1 {name=l172 lab=VSSA}
T {feedback input on top of the stack} 2340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2650 150 0 0 {name=CWD3 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 2650 120 0 1 {name=l173 lab=D3}
C {lab_pin.sym} 2650 180 0 1 {name=l174 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2650 650 0 0 {name=CWB3 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 2650 620 0 1 {name=l175 lab=DB3}
C {lab_pin.sym} 2650 680 0 1 {name=l176 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 2670 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 2820 30 0 1 {name=l178 lab=CN4}
C {lab_pin.sym} 2780 0 0 0 {name=l179 lab=C4}
C {lab_pin.sym} 2820 0 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 150 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 120 0 1 {name=l181 lab=CN4}
C {lab_pin.sym} 2820 180 0 1 {name=l182 lab=VSSA}
C {lab_pin.sym} 2780 150 0 0 {name=l183 lab=C4}
C {lab_pin.sym} 2820 150 0 1 {name=l184 lab=VSSA}
T {input inverter, fan-out 4 or less} 2740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPD4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 3020 30 0 1 {name=l186 lab=D4}
C {lab_pin.sym} 2980 0 0 0 {name=l187 lab=CN4}
C {lab_pin.sym} 3020 0 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 0 0 0 {name=MPF4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 3170 30 0 1 {name=l190 lab=D4}
C {lab_pin.sym} 3130 0 0 0 {name=l191 lab=DB4}
C {lab_pin.sym} 3170 0 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MNF4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l193 lab=D4}
C {lab_pin.sym} 3020 180 0 1 {name=l194 lab=XD4}
C {lab_pin.sym} 2980 150 0 0 {name=l195 lab=DB4}
C {lab_pin.sym} 3020 150 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MND4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l197 lab=XD4}
C {lab_pin.sym} 3020 330 0 1 {name=l198 lab=VSSA}
C {lab_pin.sym} 2980 300 0 0 {name=l199 lab=CN4}
C {lab_pin.sym} 3020 300 0 1 {name=l200 lab=VSSA}
T {58 fF load: 2.5 um} 3040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MPB4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 3020 530 0 1 {name=l202 lab=DB4}
C {lab_pin.sym} 2980 500 0 0 {name=l203 lab=C4}
C {lab_pin.sym} 3020 500 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 500 0 0 {name=MPG4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 470 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 3170 530 0 1 {name=l206 lab=DB4}
C {lab_pin.sym} 3130 500 0 0 {name=l207 lab=D4}
C {lab_pin.sym} 3170 500 0 1 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 650 0 0 {name=MNG4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 620 0 1 {name=l209 lab=DB4}
C {lab_pin.sym} 3020 680 0 1 {name=l210 lab=XB4}
C {lab_pin.sym} 2980 650 0 0 {name=l211 lab=D4}
C {lab_pin.sym} 3020 650 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNB4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l213 lab=XB4}
C {lab_pin.sym} 3020 830 0 1 {name=l214 lab=VSSA}
C {lab_pin.sym} 2980 800 0 0 {name=l215 lab=C4}
C {lab_pin.sym} 3020 800 0 1 {name=l216 lab=VSSA}
T {feedback input on top of the stack} 3040 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3350 150 0 0 {name=CWD4 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 3350 120 0 1 {name=l217 lab=D4}
C {lab_pin.sym} 3350 180 0 1 {name=l218 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3350 650 0 0 {name=CWB4 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 3350 620 0 1 {name=l219 lab=DB4}
C {lab_pin.sym} 3350 680 0 1 {name=l220 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 3370 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 3520 30 0 1 {name=l222 lab=CN5}
C {lab_pin.sym} 3480 0 0 0 {name=l223 lab=C5}
C {lab_pin.sym} 3520 0 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 150 0 0 {name=MNI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 120 0 1 {name=l225 lab=CN5}
C {lab_pin.sym} 3520 180 0 1 {name=l226 lab=VSSA}
C {lab_pin.sym} 3480 150 0 0 {name=l227 lab=C5}
C {lab_pin.sym} 3520 150 0 1 {name=l228 lab=VSSA}
T {input inverter, fan-out 4 or less} 3440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MPD5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 3720 30 0 1 {name=l230 lab=D5}
C {lab_pin.sym} 3680 0 0 0 {name=l231 lab=CN5}
C {lab_pin.sym} 3720 0 0 1 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 0 0 0 {name=MPF5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3870 -30 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 3870 30 0 1 {name=l234 lab=D5}
C {lab_pin.sym} 3830 0 0 0 {name=l235 lab=DB5}
C {lab_pin.sym} 3870 0 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 150 0 0 {name=MNF5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 120 0 1 {name=l237 lab=D5}
C {lab_pin.sym} 3720 180 0 1 {name=l238 lab=XD5}
C {lab_pin.sym} 3680 150 0 0 {name=l239 lab=DB5}
C {lab_pin.sym} 3720 150 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=MND5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=l241 lab=XD5}
C {lab_pin.sym} 3720 330 0 1 {name=l242 lab=VSSA}
C {lab_pin.sym} 3680 300 0 0 {name=l243 lab=CN5}
C {lab_pin.sym} 3720 300 0 1 {name=l244 lab=VSSA}
T {103 fF load: 4 um} 3740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 500 0 0 {name=MPB5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 3720 530 0 1 {name=l246 lab=DB5}
C {lab_pin.sym} 3680 500 0 0 {name=l247 lab=C5}
C {lab_pin.sym} 3720 500 0 1 {name=l248 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 500 0 0 {name=MPG5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3870 470 0 1 {name=l249 lab=VDDA}
C {lab_pin.sym} 3870 530 0 1 {name=l250 lab=DB5}
C {lab_pin.sym} 3830 500 0 0 {name=l251 lab=D5}
C {lab_pin.sym} 3870 500 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 650 0 0 {name=MNG5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 620 0 1 {name=l253 lab=DB5}
C {lab_pin.sym} 3720 680 0 1 {name=l254 lab=XB5}
C {lab_pin.sym} 3680 650 0 0 {name=l255 lab=D5}
C {lab_pin.sym} 3720 650 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 800 0 0 {name=MNB5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 1 {name=l257 lab=XB5}
C {lab_pin.sym} 3720 830 0 1 {name=l258 lab=VSSA}
C {lab_pin.sym} 3680 800 0 0 {name=l259 lab=C5}
C {lab_pin.sym} 3720 800 0 1 {name=l260 lab=VSSA}
T {feedback input on top of the stack} 3740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4050 150 0 0 {name=CWD5 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 4050 120 0 1 {name=l261 lab=D5}
C {lab_pin.sym} 4050 180 0 1 {name=l262 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4050 650 0 0 {name=CWB5 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 4050 620 0 1 {name=l263 lab=DB5}
C {lab_pin.sym} 4050 680 0 1 {name=l264 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 4070 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPI6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l265 lab=VDDA}
C {lab_pin.sym} 4220 30 0 1 {name=l266 lab=CN6}
C {lab_pin.sym} 4180 0 0 0 {name=l267 lab=C6}
C {lab_pin.sym} 4220 0 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 150 0 0 {name=MNI6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 120 0 1 {name=l269 lab=CN6}
C {lab_pin.sym} 4220 180 0 1 {name=l270 lab=VSSA}
C {lab_pin.sym} 4180 150 0 0 {name=l271 lab=C6}
C {lab_pin.sym} 4220 150 0 1 {name=l272 lab=VSSA}
T {input inverter, fan-out 4 or less} 4140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MPD6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 4420 30 0 1 {name=l274 lab=D6}
C {lab_pin.sym} 4380 0 0 0 {name=l275 lab=CN6}
C {lab_pin.sym} 4420 0 0 1 {name=l276 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 0 0 0 {name=MPF6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4570 -30 0 1 {name=l277 lab=VDDA}
C {lab_pin.sym} 4570 30 0 1 {name=l278 lab=D6}
C {lab_pin.sym} 4530 0 0 0 {name=l279 lab=DB6}
C {lab_pin.sym} 4570 0 0 1 {name=l280 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 150 0 0 {name=MNF6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 120 0 1 {name=l281 lab=D6}
C {lab_pin.sym} 4420 180 0 1 {name=l282 lab=XD6}
C {lab_pin.sym} 4380 150 0 0 {name=l283 lab=DB6}
C {lab_pin.sym} 4420 150 0 1 {name=l284 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=MND6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=l285 lab=XD6}
C {lab_pin.sym} 4420 330 0 1 {name=l286 lab=VSSA}
C {lab_pin.sym} 4380 300 0 0 {name=l287 lab=CN6}
C {lab_pin.sym} 4420 300 0 1 {name=l288 lab=VSSA}
T {193.5 fF load: 8 um} 4440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 500 0 0 {name=MPB6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 4420 530 0 1 {name=l290 lab=DB6}
C {lab_pin.sym} 4380 500 0 0 {name=l291 lab=C6}
C {lab_pin.sym} 4420 500 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 500 0 0 {name=MPG6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4570 470 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 4570 530 0 1 {name=l294 lab=DB6}
C {lab_pin.sym} 4530 500 0 0 {name=l295 lab=D6}
C {lab_pin.sym} 4570 500 0 1 {name=l296 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 650 0 0 {name=MNG6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 620 0 1 {name=l297 lab=DB6}
C {lab_pin.sym} 4420 680 0 1 {name=l298 lab=XB6}
C {lab_pin.sym} 4380 650 0 0 {name=l299 lab=D6}
C {lab_pin.sym} 4420 650 0 1 {name=l300 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 800 0 0 {name=MNB6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 770 0 1 {name=l301 lab=XB6}
C {lab_pin.sym} 4420 830 0 1 {name=l302 lab=VSSA}
C {lab_pin.sym} 4380 800 0 0 {name=l303 lab=C6}
C {lab_pin.sym} 4420 800 0 1 {name=l304 lab=VSSA}
T {feedback input on top of the stack} 4440 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4750 150 0 0 {name=CWD6 model=cparasitic C=42f spiceprefix=X}
C {lab_pin.sym} 4750 120 0 1 {name=l305 lab=D6}
C {lab_pin.sym} 4750 180 0 1 {name=l306 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4750 650 0 0 {name=CWB6 model=cparasitic C=42f spiceprefix=X}
C {lab_pin.sym} 4750 620 0 1 {name=l307 lab=DB6}
C {lab_pin.sym} 4750 680 0 1 {name=l308 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 4770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MPI7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l309 lab=VDDA}
C {lab_pin.sym} 4920 30 0 1 {name=l310 lab=CN7}
C {lab_pin.sym} 4880 0 0 0 {name=l311 lab=C7}
C {lab_pin.sym} 4920 0 0 1 {name=l312 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 150 0 0 {name=MNI7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 120 0 1 {name=l313 lab=CN7}
C {lab_pin.sym} 4920 180 0 1 {name=l314 lab=VSSA}
C {lab_pin.sym} 4880 150 0 0 {name=l315 lab=C7}
C {lab_pin.sym} 4920 150 0 1 {name=l316 lab=VSSA}
T {input inverter, fan-out 4 or less} 4840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=MPD7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l317 lab=VDDA}
C {lab_pin.sym} 5120 30 0 1 {name=l318 lab=D7}
C {lab_pin.sym} 5080 0 0 0 {name=l319 lab=CN7}
C {lab_pin.sym} 5120 0 0 1 {name=l320 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 0 0 0 {name=MPF7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 -30 0 1 {name=l321 lab=VDDA}
C {lab_pin.sym} 5270 30 0 1 {name=l322 lab=D7}
C {lab_pin.sym} 5230 0 0 0 {name=l323 lab=DB7}
C {lab_pin.sym} 5270 0 0 1 {name=l324 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 150 0 0 {name=MNF7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 120 0 1 {name=l325 lab=D7}
C {lab_pin.sym} 5120 180 0 1 {name=l326 lab=XD7}
C {lab_pin.sym} 5080 150 0 0 {name=l327 lab=DB7}
C {lab_pin.sym} 5120 150 0 1 {name=l328 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 300 0 0 {name=MND7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 270 0 1 {name=l329 lab=XD7}
C {lab_pin.sym} 5120 330 0 1 {name=l330 lab=VSSA}
C {lab_pin.sym} 5080 300 0 0 {name=l331 lab=CN7}
C {lab_pin.sym} 5120 300 0 1 {name=l332 lab=VSSA}
T {374 fF load: 15.5 um} 5140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 500 0 0 {name=MPB7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 470 0 1 {name=l333 lab=VDDA}
C {lab_pin.sym} 5120 530 0 1 {name=l334 lab=DB7}
C {lab_pin.sym} 5080 500 0 0 {name=l335 lab=C7}
C {lab_pin.sym} 5120 500 0 1 {name=l336 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 500 0 0 {name=MPG7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 470 0 1 {name=l337 lab=VDDA}
C {lab_pin.sym} 5270 530 0 1 {name=l338 lab=DB7}
C {lab_pin.sym} 5230 500 0 0 {name=l339 lab=D7}
C {lab_pin.sym} 5270 500 0 1 {name=l340 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 650 0 0 {name=MNG7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 620 0 1 {name=l341 lab=DB7}
C {lab_pin.sym} 5120 680 0 1 {name=l342 lab=XB7}
C {lab_pin.sym} 5080 650 0 0 {name=l343 lab=D7}
C {lab_pin.sym} 5120 650 0 1 {name=l344 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 800 0 0 {name=MNB7 l=0.13u w=15.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 770 0 1 {name=l345 lab=XB7}
C {lab_pin.sym} 5120 830 0 1 {name=l346 lab=VSSA}
C {lab_pin.sym} 5080 800 0 0 {name=l347 lab=C7}
C {lab_pin.sym} 5120 800 0 1 {name=l348 lab=VSSA}
T {feedback input on top of the stack} 5140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5450 150 0 0 {name=CWD7 model=cparasitic C=74f spiceprefix=X}
C {lab_pin.sym} 5450 120 0 1 {name=l349 lab=D7}
C {lab_pin.sym} 5450 180 0 1 {name=l350 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 5450 650 0 0 {name=CWB7 model=cparasitic C=74f spiceprefix=X}
C {lab_pin.sym} 5450 620 0 1 {name=l351 lab=DB7}
C {lab_pin.sym} 5450 680 0 1 {name=l352 lab=VSSA}
T {wire to the array, 10 fF plus 0.5 fF per unit} 5470 200 0 0 0.2 0.2 {}
T {Complementary drive for the trim, BETA and steering switches, about 20 fF each.} 0 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MPN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l353 lab=VDDA}
C {lab_pin.sym} 20 1180 0 1 {name=l354 lab=TN0}
C {lab_pin.sym} -20 1150 0 0 {name=l355 lab=T0}
C {lab_pin.sym} 20 1150 0 1 {name=l356 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l357 lab=TN0}
C {lab_pin.sym} 20 1330 0 1 {name=l358 lab=VSSA}
C {lab_pin.sym} -20 1300 0 0 {name=l359 lab=T0}
C {lab_pin.sym} 20 1300 0 1 {name=l360 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MPP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l361 lab=VDDA}
C {lab_pin.sym} 220 1180 0 1 {name=l362 lab=TP0}
C {lab_pin.sym} 180 1150 0 0 {name=l363 lab=TN0}
C {lab_pin.sym} 220 1150 0 1 {name=l364 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l365 lab=TP0}
C {lab_pin.sym} 220 1330 0 1 {name=l366 lab=VSSA}
C {lab_pin.sym} 180 1300 0 0 {name=l367 lab=TN0}
C {lab_pin.sym} 220 1300 0 1 {name=l368 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1150 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l369 lab=VDDA}
C {lab_pin.sym} 420 1180 0 1 {name=l370 lab=TN1}
C {lab_pin.sym} 380 1150 0 0 {name=l371 lab=T1}
C {lab_pin.sym} 420 1150 0 1 {name=l372 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l373 lab=TN1}
C {lab_pin.sym} 420 1330 0 1 {name=l374 lab=VSSA}
C {lab_pin.sym} 380 1300 0 0 {name=l375 lab=T1}
C {lab_pin.sym} 420 1300 0 1 {name=l376 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l377 lab=VDDA}
C {lab_pin.sym} 620 1180 0 1 {name=l378 lab=TP1}
C {lab_pin.sym} 580 1150 0 0 {name=l379 lab=TN1}
C {lab_pin.sym} 620 1150 0 1 {name=l380 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l381 lab=TP1}
C {lab_pin.sym} 620 1330 0 1 {name=l382 lab=VSSA}
C {lab_pin.sym} 580 1300 0 0 {name=l383 lab=TN1}
C {lab_pin.sym} 620 1300 0 1 {name=l384 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l385 lab=VDDA}
C {lab_pin.sym} 820 1180 0 1 {name=l386 lab=TN2}
C {lab_pin.sym} 780 1150 0 0 {name=l387 lab=T2}
C {lab_pin.sym} 820 1150 0 1 {name=l388 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l389 lab=TN2}
C {lab_pin.sym} 820 1330 0 1 {name=l390 lab=VSSA}
C {lab_pin.sym} 780 1300 0 0 {name=l391 lab=T2}
C {lab_pin.sym} 820 1300 0 1 {name=l392 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=MPP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l393 lab=VDDA}
C {lab_pin.sym} 1020 1180 0 1 {name=l394 lab=TP2}
C {lab_pin.sym} 980 1150 0 0 {name=l395 lab=TN2}
C {lab_pin.sym} 1020 1150 0 1 {name=l396 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l397 lab=TP2}
C {lab_pin.sym} 1020 1330 0 1 {name=l398 lab=VSSA}
C {lab_pin.sym} 980 1300 0 0 {name=l399 lab=TN2}
C {lab_pin.sym} 1020 1300 0 1 {name=l400 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MPN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l401 lab=VDDA}
C {lab_pin.sym} 1220 1180 0 1 {name=l402 lab=TN3}
C {lab_pin.sym} 1180 1150 0 0 {name=l403 lab=T3}
C {lab_pin.sym} 1220 1150 0 1 {name=l404 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l405 lab=TN3}
C {lab_pin.sym} 1220 1330 0 1 {name=l406 lab=VSSA}
C {lab_pin.sym} 1180 1300 0 0 {name=l407 lab=T3}
C {lab_pin.sym} 1220 1300 0 1 {name=l408 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1150 0 0 {name=MPP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1120 0 1 {name=l409 lab=VDDA}
C {lab_pin.sym} 1420 1180 0 1 {name=l410 lab=TP3}
C {lab_pin.sym} 1380 1150 0 0 {name=l411 lab=TN3}
C {lab_pin.sym} 1420 1150 0 1 {name=l412 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MNP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l413 lab=TP3}
C {lab_pin.sym} 1420 1330 0 1 {name=l414 lab=VSSA}
C {lab_pin.sym} 1380 1300 0 0 {name=l415 lab=TN3}
C {lab_pin.sym} 1420 1300 0 1 {name=l416 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1150 0 0 {name=MPN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1120 0 1 {name=l417 lab=VDDA}
C {lab_pin.sym} 1620 1180 0 1 {name=l418 lab=TN4}
C {lab_pin.sym} 1580 1150 0 0 {name=l419 lab=T4}
C {lab_pin.sym} 1620 1150 0 1 {name=l420 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MNN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l421 lab=TN4}
C {lab_pin.sym} 1620 1330 0 1 {name=l422 lab=VSSA}
C {lab_pin.sym} 1580 1300 0 0 {name=l423 lab=T4}
C {lab_pin.sym} 1620 1300 0 1 {name=l424 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1150 0 0 {name=MPP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 1 {name=l425 lab=VDDA}
C {lab_pin.sym} 1820 1180 0 1 {name=l426 lab=TP4}
C {lab_pin.sym} 1780 1150 0 0 {name=l427 lab=TN4}
C {lab_pin.sym} 1820 1150 0 1 {name=l428 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MNP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l429 lab=TP4}
C {lab_pin.sym} 1820 1330 0 1 {name=l430 lab=VSSA}
C {lab_pin.sym} 1780 1300 0 0 {name=l431 lab=TN4}
C {lab_pin.sym} 1820 1300 0 1 {name=l432 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1150 0 0 {name=MPN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1120 0 1 {name=l433 lab=VDDA}
C {lab_pin.sym} 2020 1180 0 1 {name=l434 lab=HN}
C {lab_pin.sym} 1980 1150 0 0 {name=l435 lab=HALF}
C {lab_pin.sym} 2020 1150 0 1 {name=l436 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MNN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l437 lab=HN}
C {lab_pin.sym} 2020 1330 0 1 {name=l438 lab=VSSA}
C {lab_pin.sym} 1980 1300 0 0 {name=l439 lab=HALF}
C {lab_pin.sym} 2020 1300 0 1 {name=l440 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1150 0 0 {name=MPP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1120 0 1 {name=l441 lab=VDDA}
C {lab_pin.sym} 2220 1180 0 1 {name=l442 lab=HP}
C {lab_pin.sym} 2180 1150 0 0 {name=l443 lab=HN}
C {lab_pin.sym} 2220 1150 0 1 {name=l444 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MNP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l445 lab=HP}
C {lab_pin.sym} 2220 1330 0 1 {name=l446 lab=VSSA}
C {lab_pin.sym} 2180 1300 0 0 {name=l447 lab=HN}
C {lab_pin.sym} 2220 1300 0 1 {name=l448 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1150 0 0 {name=MPN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1120 0 1 {name=l449 lab=VDDA}
C {lab_pin.sym} 2420 1180 0 1 {name=l450 lab=BN0}
C {lab_pin.sym} 2380 1150 0 0 {name=l451 lab=B0}
C {lab_pin.sym} 2420 1150 0 1 {name=l452 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MNN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l453 lab=BN0}
C {lab_pin.sym} 2420 1330 0 1 {name=l454 lab=VSSA}
C {lab_pin.sym} 2380 1300 0 0 {name=l455 lab=B0}
C {lab_pin.sym} 2420 1300 0 1 {name=l456 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1150 0 0 {name=MPP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1120 0 1 {name=l457 lab=VDDA}
C {lab_pin.sym} 2620 1180 0 1 {name=l458 lab=BP0}
C {lab_pin.sym} 2580 1150 0 0 {name=l459 lab=BN0}
C {lab_pin.sym} 2620 1150 0 1 {name=l460 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MNP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l461 lab=BP0}
C {lab_pin.sym} 2620 1330 0 1 {name=l462 lab=VSSA}
C {lab_pin.sym} 2580 1300 0 0 {name=l463 lab=BN0}
C {lab_pin.sym} 2620 1300 0 1 {name=l464 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1150 0 0 {name=MPN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1120 0 1 {name=l465 lab=VDDA}
C {lab_pin.sym} 2820 1180 0 1 {name=l466 lab=BN1}
C {lab_pin.sym} 2780 1150 0 0 {name=l467 lab=B1}
C {lab_pin.sym} 2820 1150 0 1 {name=l468 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=MNN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l469 lab=BN1}
C {lab_pin.sym} 2820 1330 0 1 {name=l470 lab=VSSA}
C {lab_pin.sym} 2780 1300 0 0 {name=l471 lab=B1}
C {lab_pin.sym} 2820 1300 0 1 {name=l472 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1150 0 0 {name=MPP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1120 0 1 {name=l473 lab=VDDA}
C {lab_pin.sym} 3020 1180 0 1 {name=l474 lab=BP1}
C {lab_pin.sym} 2980 1150 0 0 {name=l475 lab=BN1}
C {lab_pin.sym} 3020 1150 0 1 {name=l476 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MNP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l477 lab=BP1}
C {lab_pin.sym} 3020 1330 0 1 {name=l478 lab=VSSA}
C {lab_pin.sym} 2980 1300 0 0 {name=l479 lab=BN1}
C {lab_pin.sym} 3020 1300 0 1 {name=l480 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1150 0 0 {name=MPN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1120 0 1 {name=l481 lab=VDDA}
C {lab_pin.sym} 3220 1180 0 1 {name=l482 lab=SN}
C {lab_pin.sym} 3180 1150 0 0 {name=l483 lab=SEL}
C {lab_pin.sym} 3220 1150 0 1 {name=l484 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MNN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l485 lab=SN}
C {lab_pin.sym} 3220 1330 0 1 {name=l486 lab=VSSA}
C {lab_pin.sym} 3180 1300 0 0 {name=l487 lab=SEL}
C {lab_pin.sym} 3220 1300 0 1 {name=l488 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1150 0 0 {name=MPP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1120 0 1 {name=l489 lab=VDDA}
C {lab_pin.sym} 3420 1180 0 1 {name=l490 lab=SP}
C {lab_pin.sym} 3380 1150 0 0 {name=l491 lab=SN}
C {lab_pin.sym} 3420 1150 0 1 {name=l492 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=MNP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1270 0 1 {name=l493 lab=SP}
C {lab_pin.sym} 3420 1330 0 1 {name=l494 lab=VSSA}
C {lab_pin.sym} 3380 1300 0 0 {name=l495 lab=SN}
C {lab_pin.sym} 3420 1300 0 1 {name=l496 lab=VSSA}
T {2 um / 1 um: edges near 0.1 ns into 20 fF} 0 1400 0 0 0.2 0.2 {}
