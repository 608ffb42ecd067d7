v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 40 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 60 0 0 {name=p4 lab=PG}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VC}
C {iopin.sym} -300 100 0 0 {name=p6 lab=IB}
C {ipin.sym} -300 120 0 0 {name=p7 lab=BP0}
C {ipin.sym} -300 140 0 0 {name=p8 lab=BP1}
T {GATE AMPLIFIER, VIN TO PG} 0 0 0 0 0.3 0.3 {}
T {BIAS AND REFERENCE} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB l=4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 1580 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 1620 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l4 lab=VSSA}
T {2 uA from the bias block, 125 nA a unit} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MR l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l5 lab=VREF}
C {lab_pin.sym} 2380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l8 lab=VSSA}
T {1 uA through RR} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RR w=0.5u l=303u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 3200 30 0 1 {name=l10 lab=VREF}
T {sets VREF so that VIN's rest points over the codes straddle the window's centre; rppd as in the CCII's window string} 3240 40 0 0 0.2 0.2 {}
T {INPUT STAGE} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 780 260 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} 820 290 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 820 260 0 1 {name=l14 lab=VSSA}
T {long pair: its Vgs keeps the pair saturated with VIN 0.21 V below VDDA} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 1580 260 0 0 {name=l16 lab=VREF}
C {lab_pin.sym} 1620 290 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1620 260 0 1 {name=l18 lab=VSSA}
T {its current reaches VI through M3B, M5 and the M6 and M7 mirror} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2380 260 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 2420 290 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 2420 260 0 1 {name=l22 lab=VDDA}
T {mirror diode, short and narrow for a high pole at the lowest tail} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 3180 260 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 3220 290 0 1 {name=l25 lab=VI}
C {lab_pin.sym} 3220 260 0 1 {name=l26 lab=VDDA}
T {mirror output into the PI node: VI swings from M7 up to M4, about 0.1 V from either rail} 3240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 260 0 0 {name=M3B l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 3980 260 0 0 {name=l112 lab=D2}
C {lab_pin.sym} 4020 290 0 1 {name=l113 lab=D2}
C {lab_pin.sym} 4020 260 0 1 {name=l114 lab=VDDA}
T {M2's mirror diode, the same as M3 so that both sides match} 4040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 4780 260 0 0 {name=l116 lab=D2}
C {lab_pin.sym} 4820 290 0 1 {name=l117 lab=D3}
C {lab_pin.sym} 4820 260 0 1 {name=l118 lab=VDDA}
T {copies M2's current down to the NMOS mirror} 4840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 260 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 230 0 1 {name=l119 lab=D3}
C {lab_pin.sym} 5580 260 0 0 {name=l120 lab=D3}
C {lab_pin.sym} 5620 290 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 5620 260 0 1 {name=l122 lab=VSSA}
T {NMOS mirror diode, short for a high pole at the 125 nA side current of code 255} 5640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 260 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 230 0 1 {name=l123 lab=VI}
C {lab_pin.sym} 6380 260 0 0 {name=l124 lab=D3}
C {lab_pin.sym} 6420 290 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 6420 260 0 1 {name=l126 lab=VSSA}
T {pulls VI down to about 0.1 V, so PG reaches code 255 at ss_hot} 6440 300 0 0 0.2 0.2 {}
T {TAIL, SCALED BY BETA} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MT0 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 780 520 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 820 550 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=VSSA}
T {codes 64 to 255, 250 nA: the symmetric stage needs twice the old tail for its mirror poles at code 255} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MT1 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l31 lab=T1}
C {lab_pin.sym} 1580 520 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 1620 550 0 1 {name=l33 lab=VSSA}
C {lab_pin.sym} 1620 520 0 1 {name=l34 lab=VSSA}
T {added from code 16 down} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MS1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 2380 520 0 0 {name=l36 lab=BP0}
C {lab_pin.sym} 2420 550 0 1 {name=l37 lab=T1}
C {lab_pin.sym} 2420 520 0 1 {name=l38 lab=VSSA}
T {BETA 1 or 3} 2440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=MS1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 3180 520 0 0 {name=l40 lab=BP1}
C {lab_pin.sym} 3220 550 0 1 {name=l41 lab=T1}
C {lab_pin.sym} 3220 520 0 1 {name=l42 lab=VSSA}
T {BETA 2 or 3} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MT2 l=4u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=T2}
C {lab_pin.sym} -20 780 0 0 {name=l44 lab=NB3}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l46 lab=VSSA}
T {added from code 4 down, fades with I(M20) as MT3 does} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 780 780 0 0 {name=l48 lab=BP1}
C {lab_pin.sym} 820 810 0 1 {name=l49 lab=T2}
C {lab_pin.sym} 820 780 0 1 {name=l50 lab=VSSA}
T {BETA 2 or 3} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MT3 l=4u w=1u ng=1 m=51 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l51 lab=T3}
C {lab_pin.sym} 1580 780 0 0 {name=l52 lab=NB3}
C {lab_pin.sym} 1620 810 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 1620 780 0 1 {name=l54 lab=VSSA}
T {codes 0 to 3, 6.4 uA at rest, gone once I(M20) passes 4 uA} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=MS3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 2380 780 0 0 {name=l56 lab=BP1}
C {lab_pin.sym} 2420 810 0 1 {name=l57 lab=S3}
C {lab_pin.sym} 2420 780 0 1 {name=l58 lab=VSSA}
T {BETA 3 only, in series with MS3B} 2440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 780 0 0 {name=MS3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l59 lab=S3}
C {lab_pin.sym} 3180 780 0 0 {name=l60 lab=BP0}
C {lab_pin.sym} 3220 810 0 1 {name=l61 lab=T3}
C {lab_pin.sym} 3220 780 0 1 {name=l62 lab=VSSA}
T {PI NETWORK} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=RZ w=0.5u l=76u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1010 0 1 {name=l63 lab=VI}
C {lab_pin.sym} 800 1070 0 1 {name=l64 lab=VC}
T {38 kOhm, proportional gain with the tail's gm; half the old value, so the VI pole on MPF's gate stays above the crossover} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=CI model=cap_cmim w=20u l=25u m=2 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l65 lab=VC}
C {lab_pin.sym} 1600 1070 0 1 {name=l66 lab=VSSA}
T {integrator, two plates, so the PI zero stays with the halved RZ; the CCII's Z current enters here, so the integrator follows every slew} 1640 1080 0 0 0.2 0.2 {}
T {BUFFER TO PG} 2400 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPF l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l75 lab=PG}
C {lab_pin.sym} 780 1300 0 0 {name=l76 lab=VI}
C {lab_pin.sym} 820 1330 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 820 1300 0 1 {name=l78 lab=PG}
T {PG follower on VI itself, own well; PG = VI + Vsg reaches 0.1 V below VDDA at code 0, sinks the slew of a rising step, low output resistance for the PG pole} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPB l=1u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1580 1300 0 0 {name=l80 lab=PBG}
C {lab_pin.sym} 1620 1330 0 1 {name=l81 lab=PG}
C {lab_pin.sym} 1620 1300 0 1 {name=l82 lab=VDDA}
T {12 uA pull-up, sets the PG slew on a falling step (0.25 V in 10 ns on 0.46 pF)} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 2380 1300 0 0 {name=l84 lab=PBG}
C {lab_pin.sym} 2420 1330 0 1 {name=l85 lab=PBG}
C {lab_pin.sym} 2420 1300 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MPS l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l87 lab=PBG}
C {lab_pin.sym} 3180 1300 0 0 {name=l88 lab=IB}
C {lab_pin.sym} 3220 1330 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 3220 1300 0 1 {name=l90 lab=VSSA}
T {1 uA into the pull-up mirror} 3240 1340 0 0 0.2 0.2 {}
T {CODES 0 TO 15 BOOST, LIMITED BY I(M20)} 0 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MBP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 780 1560 0 0 {name=l92 lab=PBG}
C {lab_pin.sym} 820 1590 0 1 {name=l93 lab=NB3}
C {lab_pin.sym} 820 1560 0 1 {name=l94 lab=VDDA}
T {0.25 uA, a quarter of MPD} 840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MD3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l95 lab=NB3}
C {lab_pin.sym} 1580 1560 0 0 {name=l96 lab=NB3}
C {lab_pin.sym} 1620 1590 0 1 {name=l97 lab=VSSA}
C {lab_pin.sym} 1620 1560 0 1 {name=l98 lab=VSSA}
T {boost diode, one tail unit, so MT2 and MT3 carry twice what MRS leaves of 0.25 uA} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=MRP l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 2380 1560 0 0 {name=l100 lab=PG}
C {lab_pin.sym} 2420 1590 0 1 {name=l101 lab=RD}
C {lab_pin.sym} 2420 1560 0 1 {name=l102 lab=VDDA}
T {replica of M20 at a 48th, I(M20)/48} 2440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1560 0 0 {name=MRD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1530 0 1 {name=l103 lab=RD}
C {lab_pin.sym} 3180 1560 0 0 {name=l104 lab=RD}
C {lab_pin.sym} 3220 1590 0 1 {name=l105 lab=VSSA}
C {lab_pin.sym} 3220 1560 0 1 {name=l106 lab=VSSA}
T {replica diode} 3240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MRS l=1u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l107 lab=NB3}
C {lab_pin.sym} -20 1820 0 0 {name=l108 lab=RD}
C {lab_pin.sym} 20 1850 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 20 1820 0 1 {name=l110 lab=VSSA}
T {takes three replicas, I(M20)/16, out of the boost; the low-code gain must not act while M20 still carries a large current} 40 1860 0 0 0.2 0.2 {}
