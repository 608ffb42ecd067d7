v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mirror_sch.py; edit that script, not this file} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VIN}
C {iopin.sym} -300 80 0 0 {name=p5 lab=X}
C {iopin.sym} -300 100 0 0 {name=p6 lab=FD0}
C {iopin.sym} -300 120 0 0 {name=p7 lab=FD1}
C {iopin.sym} -300 140 0 0 {name=p8 lab=FD2}
C {iopin.sym} -300 160 0 0 {name=p9 lab=FD3}
C {iopin.sym} -300 180 0 0 {name=p10 lab=FD4}
C {iopin.sym} -300 200 0 0 {name=p11 lab=FD5}
C {iopin.sym} -300 220 0 0 {name=p12 lab=FD6}
C {iopin.sym} -300 240 0 0 {name=p13 lab=FD7}
C {iopin.sym} -300 260 0 0 {name=p14 lab=FD8}
C {iopin.sym} -300 280 0 0 {name=p15 lab=FD9}
C {iopin.sym} -300 300 0 0 {name=p16 lab=FD10}
C {iopin.sym} -300 320 0 0 {name=p17 lab=FD11}
C {iopin.sym} -300 340 0 0 {name=p18 lab=FD12}
C {iopin.sym} -300 360 0 0 {name=p19 lab=FD13}
C {iopin.sym} -300 380 0 0 {name=p20 lab=FD14}
C {iopin.sym} -300 400 0 0 {name=p21 lab=FD15}
C {iopin.sym} -300 420 0 0 {name=p22 lab=FD16}
C {iopin.sym} -300 440 0 0 {name=p23 lab=FD17}
C {iopin.sym} -300 460 0 0 {name=p24 lab=FD18}
C {iopin.sym} -300 480 0 0 {name=p25 lab=FD19}
C {iopin.sym} -300 500 0 0 {name=p26 lab=FD20}
C {iopin.sym} -300 520 0 0 {name=p27 lab=FD21}
C {iopin.sym} -300 540 0 0 {name=p28 lab=FD22}
C {iopin.sym} -300 560 0 0 {name=p29 lab=FD23}
C {iopin.sym} -300 580 0 0 {name=p30 lab=FD24}
C {iopin.sym} -300 600 0 0 {name=p31 lab=FD25}
C {iopin.sym} -300 620 0 0 {name=p32 lab=FD26}
C {iopin.sym} -300 640 0 0 {name=p33 lab=FD27}
C {iopin.sym} -300 660 0 0 {name=p34 lab=FD28}
C {iopin.sym} -300 680 0 0 {name=p35 lab=FD29}
C {iopin.sym} -300 700 0 0 {name=p36 lab=FD30}
C {iopin.sym} -300 720 0 0 {name=p37 lab=FDH}
T {PMOS MIRROR 1 : 3.75 WITH ITS UNIT TRIM FINGERS} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M20 l=0.6u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 820 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 820 0 0 1 {name=l4 lab=VDDA}
T {input, 4 fingers of 6u x 0.6u: gm/ID near 12 at 31.9 uA keeps C(PG) under 1 pF, and the trim removes the mismatch} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M21 l=0.6u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 1620 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l8 lab=VDDA}
T {output, 15 fingers of M20's size; the trim fingers and the half step make up 4.0 at trim code 15} 1640 40 0 0 0.2 0.2 {}
T {UNIT TRIM FINGERS} 2400 0 0 0 0.3 0.3 {}
T {One finger a trim step, each drain steered by the trim DAC, so the step DNL is one finger's mismatch and not that of a binary carry.} 3200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MT0 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l9 lab=FD0}
C {lab_pin.sym} 3980 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 4020 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 4020 0 0 1 {name=l12 lab=VDDA}
T {0.016 of M20: narrower than the ratio of widths (0.38u), since a narrow finger carries more per micron; 0.33u keeps 5.5 % of range at ss_cold} 4040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MT1 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l13 lab=FD1}
C {lab_pin.sym} 4780 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 4820 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 4820 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MT2 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l17 lab=FD2}
C {lab_pin.sym} 5580 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 5620 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 5620 0 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT3 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=FD3}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MT4 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=FD4}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MT5 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l29 lab=FD5}
C {lab_pin.sym} 1580 260 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1620 230 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1620 260 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MT6 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l33 lab=FD6}
C {lab_pin.sym} 2380 260 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 2420 230 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 2420 260 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=MT7 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l37 lab=FD7}
C {lab_pin.sym} 3180 260 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 3220 230 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 3220 260 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 260 0 0 {name=MT8 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=l41 lab=FD8}
C {lab_pin.sym} 3980 260 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 4020 230 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 4020 260 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=MT9 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 1 {name=l45 lab=FD9}
C {lab_pin.sym} 4780 260 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 4820 230 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 4820 260 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 260 0 0 {name=MT10 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 290 0 1 {name=l49 lab=FD10}
C {lab_pin.sym} 5580 260 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 5620 230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 5620 260 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MT11 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l53 lab=FD11}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 20 490 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MT12 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l57 lab=FD12}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 820 490 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 820 520 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MT13 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l61 lab=FD13}
C {lab_pin.sym} 1580 520 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1620 490 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1620 520 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MT14 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l65 lab=FD14}
C {lab_pin.sym} 2380 520 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 2420 490 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 2420 520 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=MT15 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 550 0 1 {name=l69 lab=FD15}
C {lab_pin.sym} 3180 520 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 3220 490 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 3220 520 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=MT16 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 550 0 1 {name=l73 lab=FD16}
C {lab_pin.sym} 3980 520 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 4020 490 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 4020 520 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 520 0 0 {name=MT17 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 550 0 1 {name=l77 lab=FD17}
C {lab_pin.sym} 4780 520 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 4820 490 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 4820 520 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 520 0 0 {name=MT18 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 550 0 1 {name=l81 lab=FD18}
C {lab_pin.sym} 5580 520 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 5620 490 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 5620 520 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MT19 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l85 lab=FD19}
C {lab_pin.sym} -20 780 0 0 {name=l86 lab=PG}
C {lab_pin.sym} 20 750 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MT20 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l89 lab=FD20}
C {lab_pin.sym} 780 780 0 0 {name=l90 lab=PG}
C {lab_pin.sym} 820 750 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 820 780 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MT21 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l93 lab=FD21}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=PG}
C {lab_pin.sym} 1620 750 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MT22 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l97 lab=FD22}
C {lab_pin.sym} 2380 780 0 0 {name=l98 lab=PG}
C {lab_pin.sym} 2420 750 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 2420 780 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 780 0 0 {name=MT23 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 810 0 1 {name=l101 lab=FD23}
C {lab_pin.sym} 3180 780 0 0 {name=l102 lab=PG}
C {lab_pin.sym} 3220 750 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 3220 780 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 780 0 0 {name=MT24 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l105 lab=FD24}
C {lab_pin.sym} 3980 780 0 0 {name=l106 lab=PG}
C {lab_pin.sym} 4020 750 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 4020 780 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 780 0 0 {name=MT25 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 810 0 1 {name=l109 lab=FD25}
C {lab_pin.sym} 4780 780 0 0 {name=l110 lab=PG}
C {lab_pin.sym} 4820 750 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 4820 780 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 780 0 0 {name=MT26 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 810 0 1 {name=l113 lab=FD26}
C {lab_pin.sym} 5580 780 0 0 {name=l114 lab=PG}
C {lab_pin.sym} 5620 750 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 5620 780 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MT27 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l117 lab=FD27}
C {lab_pin.sym} -20 1040 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 20 1010 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MT28 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l121 lab=FD28}
C {lab_pin.sym} 780 1040 0 0 {name=l122 lab=PG}
C {lab_pin.sym} 820 1010 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 820 1040 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MT29 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l125 lab=FD29}
C {lab_pin.sym} 1580 1040 0 0 {name=l126 lab=PG}
C {lab_pin.sym} 1620 1010 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1620 1040 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MT30 l=0.6u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l129 lab=FD30}
C {lab_pin.sym} 2380 1040 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 2420 1010 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 2420 1040 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1040 0 0 {name=MTH l=0.6u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l133 lab=FDH}
C {lab_pin.sym} 3180 1040 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 3220 1010 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 3220 1040 0 1 {name=l136 lab=VDDA}
T {half step: into X outside the comparisons, so the search rounds} 3240 1080 0 0 0.2 0.2 {}
