v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/trim_dac_sch.py; edit that script, not this file} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 60 0 0 {name=p4 lab=X}
C {iopin.sym} -300 80 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -300 100 0 0 {name=p6 lab=TP0}
C {ipin.sym} -300 120 0 0 {name=p7 lab=TP1}
C {ipin.sym} -300 140 0 0 {name=p8 lab=TP2}
C {ipin.sym} -300 160 0 0 {name=p9 lab=TP3}
C {ipin.sym} -300 180 0 0 {name=p10 lab=TP4}
C {ipin.sym} -300 200 0 0 {name=p11 lab=TN0}
C {ipin.sym} -300 220 0 0 {name=p12 lab=TN1}
C {ipin.sym} -300 240 0 0 {name=p13 lab=TN2}
C {ipin.sym} -300 260 0 0 {name=p14 lab=TN3}
C {ipin.sym} -300 280 0 0 {name=p15 lab=TN4}
C {ipin.sym} -300 300 0 0 {name=p16 lab=HP}
C {ipin.sym} -300 320 0 0 {name=p17 lab=HN}
T {TRIM DAC ON PG, STEERED AT THE DRAINS} 0 0 0 0 0.3 0.3 {}
T {FINGERS} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MT0 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l1 lab=FD0}
C {lab_pin.sym} 1580 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 1620 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l4 lab=VDDA}
T {LSB: narrower than the ratio of widths (0.38u), since a narrow finger carries more per micron; 0.33u keeps 5.5 % of range at ss_cold} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MT1 l=0.6u w=0.33u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l5 lab=FD1}
C {lab_pin.sym} 2380 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 2420 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 2420 0 0 1 {name=l8 lab=VDDA}
T {bit 1, two LSB fingers} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT2 l=0.6u w=0.33u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=FD2}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VDDA}
T {bit 2} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MT3 l=0.6u w=0.33u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l13 lab=FD3}
C {lab_pin.sym} 780 260 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 820 260 0 1 {name=l16 lab=VDDA}
T {bit 3} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MT4 l=0.6u w=0.33u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l17 lab=FD4}
C {lab_pin.sym} 1580 260 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1620 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1620 260 0 1 {name=l20 lab=VDDA}
T {bit 4} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MTH l=0.6u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l21 lab=FDH}
C {lab_pin.sym} 2380 260 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 2420 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 2420 260 0 1 {name=l24 lab=VDDA}
T {half step: into X outside the comparisons, so the search rounds} 2440 300 0 0 0.2 0.2 {}
T {DRAIN STEERING} 0 520 0 0 0.3 0.3 {}
T {Every finger stays on PG and only its drain is steered, because a gate switched from VDDA onto PG kicks PG by some 17 mV for bit 4 and the output needs hundreds of ns to recover.} 800 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l25 lab=X}
C {lab_pin.sym} 1580 520 0 0 {name=l26 lab=TN0}
C {lab_pin.sym} 1620 490 0 1 {name=l27 lab=FD0}
C {lab_pin.sym} 1620 520 0 1 {name=l28 lab=VDDA}
T {to X while the bit is set; width scales with the finger, about 1 mV drop} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l29 lab=DUMP}
C {lab_pin.sym} 2380 520 0 0 {name=l30 lab=TP0}
C {lab_pin.sym} 2420 490 0 1 {name=l31 lab=FD0}
C {lab_pin.sym} 2420 520 0 1 {name=l32 lab=VDDA}
T {to the array dump while the bit is clear} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=X}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=TN1}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=FD1}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l37 lab=DUMP}
C {lab_pin.sym} 780 780 0 0 {name=l38 lab=TP1}
C {lab_pin.sym} 820 750 0 1 {name=l39 lab=FD1}
C {lab_pin.sym} 820 780 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l41 lab=X}
C {lab_pin.sym} 1580 780 0 0 {name=l42 lab=TN2}
C {lab_pin.sym} 1620 750 0 1 {name=l43 lab=FD2}
C {lab_pin.sym} 1620 780 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l45 lab=DUMP}
C {lab_pin.sym} 2380 780 0 0 {name=l46 lab=TP2}
C {lab_pin.sym} 2420 750 0 1 {name=l47 lab=FD2}
C {lab_pin.sym} 2420 780 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MX3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=TN3}
C {lab_pin.sym} 20 1010 0 1 {name=l51 lab=FD3}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l53 lab=DUMP}
C {lab_pin.sym} 780 1040 0 0 {name=l54 lab=TP3}
C {lab_pin.sym} 820 1010 0 1 {name=l55 lab=FD3}
C {lab_pin.sym} 820 1040 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MX4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1580 1040 0 0 {name=l58 lab=TN4}
C {lab_pin.sym} 1620 1010 0 1 {name=l59 lab=FD4}
C {lab_pin.sym} 1620 1040 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l61 lab=DUMP}
C {lab_pin.sym} 2380 1040 0 0 {name=l62 lab=TP4}
C {lab_pin.sym} 2420 1010 0 1 {name=l63 lab=FD4}
C {lab_pin.sym} 2420 1040 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MXH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l65 lab=X}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=HN}
C {lab_pin.sym} 20 1270 0 1 {name=l67 lab=FDH}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l69 lab=DUMP}
C {lab_pin.sym} 780 1300 0 0 {name=l70 lab=HP}
C {lab_pin.sym} 820 1270 0 1 {name=l71 lab=FDH}
C {lab_pin.sym} 820 1300 0 1 {name=l72 lab=VDDA}
