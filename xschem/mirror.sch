v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS MIRROR 1 : 3.75} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSSA}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=PG}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M20 l=0.6u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {input, 4 fingers of 6u x 0.6u: gm/ID near 12 at 31.9 uA keeps C(PG) under 1 pF, and the trim removes the mismatch} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M21 l=0.6u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=X}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDDA}
T {output, 15 fingers of M20's size; the trim fingers and the half step make up 4.0 at trim code 15} 60 130 0 0 0.2 0.2 {}
