v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=X}
C {iopin.sym} -300 60 0 0 {name=p4 lab=CG}
C {iopin.sym} -300 80 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 100 0 0 {name=p6 lab=SUM}
C {ipin.sym} -300 120 0 0 {name=p7 lab=SP}
C {ipin.sym} -300 140 0 0 {name=p8 lab=SN}
T {REGULATED CASCODE PAIR} 0 0 0 0 0.3 0.3 {}
T {CASCODES} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M23O l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l2 lab=GO}
C {lab_pin.sym} 1620 -30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 1620 0 0 1 {name=l4 lab=VDDA}
T {to OUT: saturated at 127.5 uA with 120 mV across it at ss, VDDA 1.08 V, OUT 0.70 V} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M23S l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l5 lab=SUM}
C {lab_pin.sym} 2380 0 0 0 {name=l6 lab=GS}
C {lab_pin.sym} 2420 -30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 2420 0 0 1 {name=l8 lab=VDDA}
T {to SUM, equal to M23O so the trim sees the output device} 2440 40 0 0 0.2 0.2 {}
T {GATE STEERING} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MGON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l9 lab=GO}
C {lab_pin.sym} 780 260 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 820 290 0 1 {name=l11 lab=CG}
C {lab_pin.sym} 820 260 0 1 {name=l12 lab=VSSA}
T {OTA to M23O while SEL is low} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MGOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l13 lab=GO}
C {lab_pin.sym} 1580 260 0 0 {name=l14 lab=SP}
C {lab_pin.sym} 1620 230 0 1 {name=l15 lab=CG}
C {lab_pin.sym} 1620 260 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MGSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l17 lab=GS}
C {lab_pin.sym} 2380 260 0 0 {name=l18 lab=SP}
C {lab_pin.sym} 2420 290 0 1 {name=l19 lab=CG}
C {lab_pin.sym} 2420 260 0 1 {name=l20 lab=VSSA}
T {OTA to M23S while SEL is high} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MGSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=GS}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=CG}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MUO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l25 lab=GO}
C {lab_pin.sym} 780 520 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 820 490 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 820 520 0 1 {name=l28 lab=VDDA}
T {idle gate held at VDDA} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MUS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l29 lab=GS}
C {lab_pin.sym} 1580 520 0 0 {name=l30 lab=SP}
C {lab_pin.sym} 1620 490 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1620 520 0 1 {name=l32 lab=VDDA}
