v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REGULATED CASCODE PAIR} -300 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/cascode_sch.py; edit that script, not this file} -300 -440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=X}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=CG}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=SUM}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=SP}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=SN}
T {CASCODES} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M23O l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=X}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} -20 150 0 0 {name=l11 lab=GO}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VDDA}
T {to OUT: saturated at 127.5 uA with 120 mV across it at ss, VDDA 1.08 V, OUT 0.70 V} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M23S l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=X}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=SUM}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=GS}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VDDA}
T {to SUM, equal to M23O so the trim sees the output device} 60 240 0 0 0.2 0.2 {}
T {GATE STEERING} -20 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MGON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=GO}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=CG}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=SN}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VSSA}
T {OTA to M23O while SEL is low} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 590 0 0 {name=MGOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l21 lab=CG}
C {lab_pin.sym} 20 620 0 1 {name=l22 lab=GO}
C {lab_pin.sym} -20 590 0 0 {name=l23 lab=SP}
C {lab_pin.sym} 20 590 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MGSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=GS}
C {lab_pin.sym} 20 730 0 1 {name=l26 lab=CG}
C {lab_pin.sym} -20 700 0 0 {name=l27 lab=SP}
C {lab_pin.sym} 20 700 0 1 {name=l28 lab=VSSA}
T {OTA to M23S while SEL is high} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 810 0 0 {name=MGSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l29 lab=CG}
C {lab_pin.sym} 20 840 0 1 {name=l30 lab=GS}
C {lab_pin.sym} -20 810 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 20 810 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MUO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 20 950 0 1 {name=l34 lab=GO}
C {lab_pin.sym} -20 920 0 0 {name=l35 lab=SN}
C {lab_pin.sym} 20 920 0 1 {name=l36 lab=VDDA}
T {idle gate held at VDDA} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1030 0 0 {name=MUS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 20 1060 0 1 {name=l38 lab=GS}
C {lab_pin.sym} -20 1030 0 0 {name=l39 lab=SP}
C {lab_pin.sym} 20 1030 0 1 {name=l40 lab=VDDA}
T {WIRE LOADS} -20 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l41 lab=GO}
C {lab_pin.sym} 0 1280 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 1 {name=l43 lab=GS}
C {lab_pin.sym} 0 1390 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1470 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1440 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 0 1500 0 1 {name=l46 lab=VSSA}
T {OUT wire to the pad} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 40 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l47 lab=SUM}
C {lab_pin.sym} 500 70 0 1 {name=l48 lab=VSSA}
