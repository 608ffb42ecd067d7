v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NON-LINEAR CCII, X = VIN, Z = PG} -300 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/ccii_sch.py; edit that script, not this file} -300 -440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=PG}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=IB}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=BP0}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=BP1}
T {BIAS} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB0 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=IB}
C {lab_pin.sym} 20 180 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 150 0 1 {name=l11 lab=VSSA}
T {2 uA from the bias block} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB1 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=TL}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 260 0 1 {name=l15 lab=VSSA}
T {lower comparator tail, 3 uA} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MB2 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l16 lab=TU}
C {lab_pin.sym} 20 400 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} -20 370 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=VSSA}
T {upper comparator tail, 3 uA} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VL}
C {lab_pin.sym} 20 510 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} -20 480 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 480 0 1 {name=l23 lab=VSSA}
T {window string, 1 uA} 60 460 0 0 0.2 0.2 {}
T {WINDOW EDGES} -20 550 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RH w=0.5u l=243u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l24 lab=VDDA}
C {lab_pin.sym} 0 730 0 1 {name=l25 lab=VH}
T {upper edge VDDA - 160 mV at 1 uA; rppd, whose spread over the corners is a fifth of rhigh} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 810 0 0 {name=RL w=0.5u l=152u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 780 0 1 {name=l26 lab=VH}
C {lab_pin.sym} 0 840 0 1 {name=l27 lab=VL}
T {lower edge VDDA - 260 mV} 40 790 0 0 0.2 0.2 {}
T {LOWER COMPARATOR} -20 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l28 lab=DL}
C {lab_pin.sym} 20 1060 0 1 {name=l29 lab=TL}
C {lab_pin.sym} -20 1030 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 20 1030 0 1 {name=l31 lab=VSSA}
T {input pair deep in weak inversion for the steepest edge} 60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l32 lab=GL}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=TL}
C {lab_pin.sym} -20 1140 0 0 {name=l34 lab=VL}
C {lab_pin.sym} 20 1140 0 1 {name=l35 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MLP1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 20 1280 0 1 {name=l37 lab=DL}
C {lab_pin.sym} -20 1250 0 0 {name=l38 lab=DL}
C {lab_pin.sym} 20 1250 0 1 {name=l39 lab=VDDA}
T {wide load: low Vsg keeps the input pair saturated 0.2 V below VDDA} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MLP2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 20 1390 0 1 {name=l41 lab=GL}
C {lab_pin.sym} -20 1360 0 0 {name=l42 lab=DL}
C {lab_pin.sym} 20 1360 0 1 {name=l43 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1470 0 0 {name=MLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1440 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 20 1500 0 1 {name=l45 lab=GL}
C {lab_pin.sym} -20 1470 0 0 {name=l46 lab=GL}
C {lab_pin.sym} 20 1470 0 1 {name=l47 lab=VDDA}
T {rectifier: carries I(ML2) - I(ML1) only once VIN is below VL, so the half is idle inside the window} 60 1450 0 0 0.2 0.2 {}
T {VIN-LOW HALF} 480 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MPL l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 520 180 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 480 150 0 0 {name=l50 lab=GL}
C {lab_pin.sym} 520 150 0 1 {name=l51 lab=VDDA}
T {X: 32 x the rectified current into VIN} 560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MPLB l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 520 290 0 1 {name=l53 lab=NDL}
C {lab_pin.sym} 480 260 0 0 {name=l54 lab=GL}
C {lab_pin.sym} 520 260 0 1 {name=l55 lab=VDDA}
T {Z copy on the same gate, an eighth of X} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 370 0 0 {name=MDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 340 0 1 {name=l56 lab=NDL}
C {lab_pin.sym} 520 400 0 1 {name=l57 lab=VSSA}
C {lab_pin.sym} 480 370 0 0 {name=l58 lab=NDL}
C {lab_pin.sym} 520 370 0 1 {name=l59 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MZL0 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l60 lab=PG}
C {lab_pin.sym} 520 510 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 480 480 0 0 {name=l62 lab=NDL}
C {lab_pin.sym} 520 480 0 1 {name=l63 lab=VSSA}
T {pulls PG down, beta 1/4: at codes 64 to 255 a larger Z current overshoots into a limit cycle} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 590 0 0 {name=MZL1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 560 0 1 {name=l64 lab=NL1}
C {lab_pin.sym} 520 620 0 1 {name=l65 lab=SLL}
C {lab_pin.sym} 480 590 0 0 {name=l66 lab=NDL}
C {lab_pin.sym} 520 590 0 1 {name=l67 lab=VSSA}
T {beta 1 at codes 8 to 63} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MZLS1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l68 lab=PG}
C {lab_pin.sym} 520 730 0 1 {name=l69 lab=NL1}
C {lab_pin.sym} 480 700 0 0 {name=l70 lab=BP0}
C {lab_pin.sym} 520 700 0 1 {name=l71 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 810 0 0 {name=MZL2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 780 0 1 {name=l72 lab=NL2}
C {lab_pin.sym} 520 840 0 1 {name=l73 lab=SLL}
C {lab_pin.sym} 480 810 0 0 {name=l74 lab=NDL}
C {lab_pin.sym} 520 810 0 1 {name=l75 lab=VSSA}
T {beta 8 at codes 1 to 7} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=MZLS2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 1 {name=l76 lab=PG}
C {lab_pin.sym} 520 950 0 1 {name=l77 lab=NL2}
C {lab_pin.sym} 480 920 0 0 {name=l78 lab=BP1}
C {lab_pin.sym} 520 920 0 1 {name=l79 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1030 0 0 {name=MLL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1000 0 1 {name=l80 lab=SLL}
C {lab_pin.sym} 520 1060 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 480 1030 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 520 1030 0 1 {name=l83 lab=VSSA}
T {limits the boost to 0.5 uA: full gain for the final approach, little overshoot after a large step} 560 1010 0 0 0.2 0.2 {}
T {UPPER COMPARATOR} 480 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=MU1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 1 {name=l84 lab=GU}
C {lab_pin.sym} 520 1280 0 1 {name=l85 lab=TU}
C {lab_pin.sym} 480 1250 0 0 {name=l86 lab=VIN}
C {lab_pin.sym} 520 1250 0 1 {name=l87 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1360 0 0 {name=MU2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 1 {name=l88 lab=DU}
C {lab_pin.sym} 520 1390 0 1 {name=l89 lab=TU}
C {lab_pin.sym} 480 1360 0 0 {name=l90 lab=VH}
C {lab_pin.sym} 520 1360 0 1 {name=l91 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1470 0 0 {name=MUP1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1440 0 1 {name=l92 lab=VDDA}
C {lab_pin.sym} 520 1500 0 1 {name=l93 lab=DU}
C {lab_pin.sym} 480 1470 0 0 {name=l94 lab=DU}
C {lab_pin.sym} 520 1470 0 1 {name=l95 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MUP2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 1020 70 0 1 {name=l97 lab=GU}
C {lab_pin.sym} 980 40 0 0 {name=l98 lab=DU}
C {lab_pin.sym} 1020 40 0 1 {name=l99 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MUD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 1020 180 0 1 {name=l101 lab=GU}
C {lab_pin.sym} 980 150 0 0 {name=l102 lab=GU}
C {lab_pin.sym} 1020 150 0 1 {name=l103 lab=VDDA}
T {rectifier: carries I(MU1) - I(MU2) only once VIN is above VH} 1060 130 0 0 0.2 0.2 {}
T {VIN-HIGH HALF} 980 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 370 0 0 {name=MHC l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 340 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 1020 400 0 1 {name=l105 lab=NDU}
C {lab_pin.sym} 980 370 0 0 {name=l106 lab=GU}
C {lab_pin.sym} 1020 370 0 1 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MDU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l108 lab=NDU}
C {lab_pin.sym} 1020 510 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 980 480 0 0 {name=l110 lab=NDU}
C {lab_pin.sym} 1020 480 0 1 {name=l111 lab=VSSA}
T {X sinks through this NMOS diode} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 590 0 0 {name=MXH l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 1 {name=l112 lab=VIN}
C {lab_pin.sym} 1020 620 0 1 {name=l113 lab=VSSA}
C {lab_pin.sym} 980 590 0 0 {name=l114 lab=NDU}
C {lab_pin.sym} 1020 590 0 1 {name=l115 lab=VSSA}
T {X: 32 x the rectified current out of VIN} 1060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MZC l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l116 lab=VDDA}
C {lab_pin.sym} 1020 730 0 1 {name=l117 lab=NDZ}
C {lab_pin.sym} 980 700 0 0 {name=l118 lab=GU}
C {lab_pin.sym} 1020 700 0 1 {name=l119 lab=VDDA}
T {Z copy} 1060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 810 0 0 {name=MDZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 1 {name=l120 lab=NDZ}
C {lab_pin.sym} 1020 840 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 980 810 0 0 {name=l122 lab=NDZ}
C {lab_pin.sym} 1020 810 0 1 {name=l123 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 920 0 0 {name=MCU0 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l124 lab=PDU}
C {lab_pin.sym} 1020 950 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 980 920 0 0 {name=l126 lab=NDZ}
C {lab_pin.sym} 1020 920 0 1 {name=l127 lab=VSSA}
T {beta 1/4} 1060 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1030 0 0 {name=MCU1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 1 {name=l128 lab=NU1}
C {lab_pin.sym} 1020 1060 0 1 {name=l129 lab=SLU}
C {lab_pin.sym} 980 1030 0 0 {name=l130 lab=NDZ}
C {lab_pin.sym} 1020 1030 0 1 {name=l131 lab=VSSA}
T {beta 1} 1060 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=MCUS1 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l132 lab=PDU}
C {lab_pin.sym} 1020 1170 0 1 {name=l133 lab=NU1}
C {lab_pin.sym} 980 1140 0 0 {name=l134 lab=BP0}
C {lab_pin.sym} 1020 1140 0 1 {name=l135 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MCU2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l136 lab=NU2}
C {lab_pin.sym} 1020 1280 0 1 {name=l137 lab=SLU}
C {lab_pin.sym} 980 1250 0 0 {name=l138 lab=NDZ}
C {lab_pin.sym} 1020 1250 0 1 {name=l139 lab=VSSA}
T {beta 8} 1060 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1360 0 0 {name=MCUS2 l=0.13u w=1u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1330 0 1 {name=l140 lab=PDU}
C {lab_pin.sym} 1020 1390 0 1 {name=l141 lab=NU2}
C {lab_pin.sym} 980 1360 0 0 {name=l142 lab=BP1}
C {lab_pin.sym} 1020 1360 0 1 {name=l143 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1470 0 0 {name=MLU l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1440 0 1 {name=l144 lab=SLU}
C {lab_pin.sym} 1020 1500 0 1 {name=l145 lab=VSSA}
C {lab_pin.sym} 980 1470 0 0 {name=l146 lab=IB}
C {lab_pin.sym} 1020 1470 0 1 {name=l147 lab=VSSA}
T {boost limit, 0.5 uA} 1060 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 40 0 0 {name=MPDU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=l148 lab=VDDA}
C {lab_pin.sym} 1520 70 0 1 {name=l149 lab=PDU}
C {lab_pin.sym} 1480 40 0 0 {name=l150 lab=PDU}
C {lab_pin.sym} 1520 40 0 1 {name=l151 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MZU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 1520 180 0 1 {name=l153 lab=PG}
C {lab_pin.sym} 1480 150 0 0 {name=l154 lab=PDU}
C {lab_pin.sym} 1520 150 0 1 {name=l155 lab=VDDA}
T {pushes PG up, M20 backs off} 1560 130 0 0 0.2 0.2 {}
T {WINDOW DECOUPLING} 1480 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 370 0 0 {name=CH model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 340 0 1 {name=l156 lab=VDDA}
C {lab_pin.sym} 1500 400 0 1 {name=l157 lab=VH}
T {holds the upper edge against kickback from the input pair} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 480 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 1500 510 0 1 {name=l159 lab=VL}
T {holds the lower edge} 1540 460 0 0 0.2 0.2 {}
T {WIRE LOADS} 1480 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l160 lab=GL}
C {lab_pin.sym} 1500 730 0 1 {name=l161 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1500 810 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 780 0 1 {name=l162 lab=GU}
C {lab_pin.sym} 1500 840 0 1 {name=l163 lab=VSSA}
