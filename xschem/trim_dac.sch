v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM DAC ON PG, STEERED AT THE DRAINS} -300 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/trim_dac_sch.py; edit that script, not this file} -300 -440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=X}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=TP0}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=TP1}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=TP2}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=TP3}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=TP4}
C {ipin.sym} -300 -160 0 0 {name=p11 lab=TN0}
C {ipin.sym} -300 -140 0 0 {name=p12 lab=TN1}
C {ipin.sym} -300 -120 0 0 {name=p13 lab=TN2}
C {ipin.sym} -300 -100 0 0 {name=p14 lab=TN3}
C {ipin.sym} -300 -80 0 0 {name=p15 lab=TN4}
C {ipin.sym} -300 -60 0 0 {name=p16 lab=HP}
C {ipin.sym} -300 -40 0 0 {name=p17 lab=HN}
T {FINGERS} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MT0 l=1u w=0.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=FD0}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=VDDA}
T {LSB, 0.016 x M20: narrower than the ratio of widths, since a narrow finger carries more per micron} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT1 l=1u w=0.54u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=FD1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=PG}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=VDDA}
T {bit 1, two LSB fingers} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 370 0 0 {name=MT2 l=1u w=0.54u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=FD2}
C {lab_pin.sym} -20 370 0 0 {name=l28 lab=PG}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=VDDA}
T {bit 2} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MT3 l=1u w=0.54u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 20 510 0 1 {name=l31 lab=FD3}
C {lab_pin.sym} -20 480 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 20 480 0 1 {name=l33 lab=VDDA}
T {bit 3} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 590 0 0 {name=MT4 l=1u w=0.54u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 20 620 0 1 {name=l35 lab=FD4}
C {lab_pin.sym} -20 590 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 20 590 0 1 {name=l37 lab=VDDA}
T {bit 4} 60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MTH l=1u w=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=FDH}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 20 700 0 1 {name=l41 lab=VDDA}
T {half step: into X outside the comparisons, so the search rounds} 60 680 0 0 0.2 0.2 {}
T {DRAIN STEERING} -20 770 0 0 0.3 0.3 {}
T {Every finger stays on PG and only its drain is steered, because a gate switched from VDDA onto PG kicks PG by some 17 mV for bit 4 and the output needs hundreds of ns to recover.} -20 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l42 lab=FD0}
C {lab_pin.sym} 20 1010 0 1 {name=l43 lab=X}
C {lab_pin.sym} -20 980 0 0 {name=l44 lab=TN0}
C {lab_pin.sym} 20 980 0 1 {name=l45 lab=VDDA}
T {to X while the bit is set; width scales with the finger, about 1 mV drop} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1090 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1060 0 1 {name=l46 lab=FD0}
C {lab_pin.sym} 20 1120 0 1 {name=l47 lab=DUMP}
C {lab_pin.sym} -20 1090 0 0 {name=l48 lab=TP0}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=VDDA}
T {to the array dump while the bit is clear} 60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l50 lab=FD1}
C {lab_pin.sym} 20 1230 0 1 {name=l51 lab=X}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=TN1}
C {lab_pin.sym} 20 1200 0 1 {name=l53 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1310 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l54 lab=FD1}
C {lab_pin.sym} 20 1340 0 1 {name=l55 lab=DUMP}
C {lab_pin.sym} -20 1310 0 0 {name=l56 lab=TP1}
C {lab_pin.sym} 20 1310 0 1 {name=l57 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l58 lab=FD2}
C {lab_pin.sym} 20 1450 0 1 {name=l59 lab=X}
C {lab_pin.sym} -20 1420 0 0 {name=l60 lab=TN2}
C {lab_pin.sym} 20 1420 0 1 {name=l61 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l62 lab=FD2}
C {lab_pin.sym} 20 1560 0 1 {name=l63 lab=DUMP}
C {lab_pin.sym} -20 1530 0 0 {name=l64 lab=TP2}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 40 0 0 {name=MX3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l66 lab=FD3}
C {lab_pin.sym} 520 70 0 1 {name=l67 lab=X}
C {lab_pin.sym} 480 40 0 0 {name=l68 lab=TN3}
C {lab_pin.sym} 520 40 0 1 {name=l69 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l70 lab=FD3}
C {lab_pin.sym} 520 180 0 1 {name=l71 lab=DUMP}
C {lab_pin.sym} 480 150 0 0 {name=l72 lab=TP3}
C {lab_pin.sym} 520 150 0 1 {name=l73 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MX4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l74 lab=FD4}
C {lab_pin.sym} 520 290 0 1 {name=l75 lab=X}
C {lab_pin.sym} 480 260 0 0 {name=l76 lab=TN4}
C {lab_pin.sym} 520 260 0 1 {name=l77 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 370 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 340 0 1 {name=l78 lab=FD4}
C {lab_pin.sym} 520 400 0 1 {name=l79 lab=DUMP}
C {lab_pin.sym} 480 370 0 0 {name=l80 lab=TP4}
C {lab_pin.sym} 520 370 0 1 {name=l81 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MXH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l82 lab=FDH}
C {lab_pin.sym} 520 510 0 1 {name=l83 lab=X}
C {lab_pin.sym} 480 480 0 0 {name=l84 lab=HN}
C {lab_pin.sym} 520 480 0 1 {name=l85 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 590 0 0 {name=MDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 560 0 1 {name=l86 lab=FDH}
C {lab_pin.sym} 520 620 0 1 {name=l87 lab=DUMP}
C {lab_pin.sym} 480 590 0 0 {name=l88 lab=HP}
C {lab_pin.sym} 520 590 0 1 {name=l89 lab=VDDA}
