v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/array_sch.py; edit that script, not this file} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 60 0 0 {name=p4 lab=DUMP}
C {ipin.sym} -300 80 0 0 {name=p5 lab=NB}
C {ipin.sym} -300 100 0 0 {name=p6 lab=NC}
C {ipin.sym} -300 120 0 0 {name=p7 lab=D0}
C {ipin.sym} -300 140 0 0 {name=p8 lab=D1}
C {ipin.sym} -300 160 0 0 {name=p9 lab=D2}
C {ipin.sym} -300 180 0 0 {name=p10 lab=D3}
C {ipin.sym} -300 200 0 0 {name=p11 lab=D4}
C {ipin.sym} -300 220 0 0 {name=p12 lab=D5}
C {ipin.sym} -300 240 0 0 {name=p13 lab=D6}
C {ipin.sym} -300 260 0 0 {name=p14 lab=D7}
C {ipin.sym} -300 280 0 0 {name=p15 lab=DB0}
C {ipin.sym} -300 300 0 0 {name=p16 lab=DB1}
C {ipin.sym} -300 320 0 0 {name=p17 lab=DB2}
C {ipin.sym} -300 340 0 0 {name=p18 lab=DB3}
C {ipin.sym} -300 360 0 0 {name=p19 lab=DB4}
C {ipin.sym} -300 380 0 0 {name=p20 lab=DB5}
C {ipin.sym} -300 400 0 0 {name=p21 lab=DB6}
C {ipin.sym} -300 420 0 0 {name=p22 lab=DB7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 l=56u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {unit, 1.3u by 56u gives 0.6 % sigma at 125 nA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MC0 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=common0}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=NC}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=drain0}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSSA}
T {cascode in weak inversion, saturated from 0.1 V} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=D0}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=common0}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSSA}
T {to VIN, minimum length for the least gate area on VIN} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=DUMP}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=DB0}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=common0}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=VSSA}
T {to DUMP, same as MA0} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS1 l=56u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=drain1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSSA}
T {bit 1, 2 fingers of the unit} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MC1 l=1u w=0.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=common1}
C {lab_pin.sym} 780 260 0 0 {name=l22 lab=NC}
C {lab_pin.sym} 820 290 0 1 {name=l23 lab=drain1}
C {lab_pin.sym} 820 260 0 1 {name=l24 lab=VSSA}
T {bit 1 cascode} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1580 260 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1620 290 0 1 {name=l27 lab=common1}
C {lab_pin.sym} 1620 260 0 1 {name=l28 lab=VSSA}
T {bit 1 to VIN} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l29 lab=DUMP}
C {lab_pin.sym} 2380 260 0 0 {name=l30 lab=DB1}
C {lab_pin.sym} 2420 290 0 1 {name=l31 lab=common1}
C {lab_pin.sym} 2420 260 0 1 {name=l32 lab=VSSA}
T {bit 1 to DUMP} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MS2 l=56u w=5.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=drain2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSSA}
T {bit 2, 4 fingers of the unit} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MC2 l=1u w=0.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l37 lab=common2}
C {lab_pin.sym} 780 520 0 0 {name=l38 lab=NC}
C {lab_pin.sym} 820 550 0 1 {name=l39 lab=drain2}
C {lab_pin.sym} 820 520 0 1 {name=l40 lab=VSSA}
T {bit 2 cascode} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1580 520 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1620 550 0 1 {name=l43 lab=common2}
C {lab_pin.sym} 1620 520 0 1 {name=l44 lab=VSSA}
T {bit 2 to VIN} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l45 lab=DUMP}
C {lab_pin.sym} 2380 520 0 0 {name=l46 lab=DB2}
C {lab_pin.sym} 2420 550 0 1 {name=l47 lab=common2}
C {lab_pin.sym} 2420 520 0 1 {name=l48 lab=VSSA}
T {bit 2 to DUMP} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS3 l=56u w=10.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=drain3}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSSA}
T {bit 3, 8 fingers of the unit} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MC3 l=1u w=0.8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l53 lab=common3}
C {lab_pin.sym} 780 780 0 0 {name=l54 lab=NC}
C {lab_pin.sym} 820 810 0 1 {name=l55 lab=drain3}
C {lab_pin.sym} 820 780 0 1 {name=l56 lab=VSSA}
T {bit 3 cascode} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1580 780 0 0 {name=l58 lab=D3}
C {lab_pin.sym} 1620 810 0 1 {name=l59 lab=common3}
C {lab_pin.sym} 1620 780 0 1 {name=l60 lab=VSSA}
T {bit 3 to VIN} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l61 lab=DUMP}
C {lab_pin.sym} 2380 780 0 0 {name=l62 lab=DB3}
C {lab_pin.sym} 2420 810 0 1 {name=l63 lab=common3}
C {lab_pin.sym} 2420 780 0 1 {name=l64 lab=VSSA}
T {bit 3 to DUMP} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS4 l=56u w=20.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=drain4}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSSA}
T {bit 4, 16 fingers of the unit} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MC4 l=1u w=0.8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l69 lab=common4}
C {lab_pin.sym} 780 1040 0 0 {name=l70 lab=NC}
C {lab_pin.sym} 820 1070 0 1 {name=l71 lab=drain4}
C {lab_pin.sym} 820 1040 0 1 {name=l72 lab=VSSA}
T {bit 4 cascode} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 1580 1040 0 0 {name=l74 lab=D4}
C {lab_pin.sym} 1620 1070 0 1 {name=l75 lab=common4}
C {lab_pin.sym} 1620 1040 0 1 {name=l76 lab=VSSA}
T {bit 4 to VIN} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l77 lab=DUMP}
C {lab_pin.sym} 2380 1040 0 0 {name=l78 lab=DB4}
C {lab_pin.sym} 2420 1070 0 1 {name=l79 lab=common4}
C {lab_pin.sym} 2420 1040 0 1 {name=l80 lab=VSSA}
T {bit 4 to DUMP} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MS5 l=56u w=41.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=drain5}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSSA}
T {bit 5, 32 fingers of the unit} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MC5 l=1u w=0.8u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l85 lab=common5}
C {lab_pin.sym} 780 1300 0 0 {name=l86 lab=NC}
C {lab_pin.sym} 820 1330 0 1 {name=l87 lab=drain5}
C {lab_pin.sym} 820 1300 0 1 {name=l88 lab=VSSA}
T {bit 5 cascode} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MA5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 1580 1300 0 0 {name=l90 lab=D5}
C {lab_pin.sym} 1620 1330 0 1 {name=l91 lab=common5}
C {lab_pin.sym} 1620 1300 0 1 {name=l92 lab=VSSA}
T {bit 5 to VIN} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l93 lab=DUMP}
C {lab_pin.sym} 2380 1300 0 0 {name=l94 lab=DB5}
C {lab_pin.sym} 2420 1330 0 1 {name=l95 lab=common5}
C {lab_pin.sym} 2420 1300 0 1 {name=l96 lab=VSSA}
T {bit 5 to DUMP} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MS6 l=56u w=83.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=drain6}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=NB}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSSA}
T {bit 6, 64 fingers of the unit} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MC6 l=1u w=0.8u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l101 lab=common6}
C {lab_pin.sym} 780 1560 0 0 {name=l102 lab=NC}
C {lab_pin.sym} 820 1590 0 1 {name=l103 lab=drain6}
C {lab_pin.sym} 820 1560 0 1 {name=l104 lab=VSSA}
T {bit 6 cascode} 840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MA6 l=0.13u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1580 1560 0 0 {name=l106 lab=D6}
C {lab_pin.sym} 1620 1590 0 1 {name=l107 lab=common6}
C {lab_pin.sym} 1620 1560 0 1 {name=l108 lab=VSSA}
T {bit 6 to VIN} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l109 lab=DUMP}
C {lab_pin.sym} 2380 1560 0 0 {name=l110 lab=DB6}
C {lab_pin.sym} 2420 1590 0 1 {name=l111 lab=common6}
C {lab_pin.sym} 2420 1560 0 1 {name=l112 lab=VSSA}
T {bit 6 to DUMP} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MS7 l=56u w=166.4u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=drain7}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=NB}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 20 1820 0 1 {name=l116 lab=VSSA}
T {ng, not m, because the kit gives m copies one width draw} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=MC7 l=1u w=0.8u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l117 lab=common7}
C {lab_pin.sym} 780 1820 0 0 {name=l118 lab=NC}
C {lab_pin.sym} 820 1850 0 1 {name=l119 lab=drain7}
C {lab_pin.sym} 820 1820 0 1 {name=l120 lab=VSSA}
T {bit 7 cascode} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MA7 l=0.13u w=0.5u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l121 lab=VIN}
C {lab_pin.sym} 1580 1820 0 0 {name=l122 lab=D7}
C {lab_pin.sym} 1620 1850 0 1 {name=l123 lab=common7}
C {lab_pin.sym} 1620 1820 0 1 {name=l124 lab=VSSA}
T {bit 7 to VIN} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l125 lab=DUMP}
C {lab_pin.sym} 2380 1820 0 0 {name=l126 lab=DB7}
C {lab_pin.sym} 2420 1850 0 1 {name=l127 lab=common7}
C {lab_pin.sym} 2420 1820 0 1 {name=l128 lab=VSSA}
T {bit 7 to DUMP} 2440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MSK l=56u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l129 lab=drainkeep}
C {lab_pin.sym} -20 2080 0 0 {name=l130 lab=NB}
C {lab_pin.sym} 20 2110 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 20 2080 0 1 {name=l132 lab=VSSA}
T {one unit always into DUMP keeps the holder biased at code 255} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MCK l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l133 lab=DUMP}
C {lab_pin.sym} 780 2080 0 0 {name=l134 lab=NC}
C {lab_pin.sym} 820 2110 0 1 {name=l135 lab=drainkeep}
C {lab_pin.sym} 820 2080 0 1 {name=l136 lab=VSSA}
T {its cascode} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MH l=0.3u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 1 {name=l137 lab=DUMP}
C {lab_pin.sym} 1580 2080 0 0 {name=l138 lab=DUMP}
C {lab_pin.sym} 1620 2050 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 1620 2080 0 1 {name=l140 lab=VDDA}
T {DUMP holder, wide so 32 uA drops under 0.4 V at typical} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2080 0 0 {name=CNB model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 2400 2050 0 1 {name=l141 lab=NB}
C {lab_pin.sym} 2400 2110 0 1 {name=l142 lab=VSSA}
T {NB route across the array} 2440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CNC model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l143 lab=NC}
C {lab_pin.sym} 0 2370 0 1 {name=l144 lab=VSSA}
T {NC route} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2340 0 0 {name=CVIN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 2310 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} 800 2370 0 1 {name=l146 lab=VSSA}
T {VIN route} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2340 0 0 {name=CDUMP model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 1 {name=l147 lab=DUMP}
C {lab_pin.sym} 1600 2370 0 1 {name=l148 lab=VSSA}
T {DUMP route} 1640 2380 0 0 0.2 0.2 {}
