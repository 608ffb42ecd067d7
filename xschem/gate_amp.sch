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
C {lab_pin.sym} 1580 260 0 0 {name=l16 lab=REFC}
C {lab_pin.sym} 1620 290 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1620 260 0 1 {name=l18 lab=VSSA}
T {its current reaches VI through M3B, M5 and the M6 and M7 mirror; gate on REFC, which the integrator below moves until VIN sits at VREF} 1640 300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=CI model=cap_cmim w=20u l=27.5u m=2 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l65 lab=VC}
C {lab_pin.sym} 1600 1070 0 1 {name=l66 lab=VSSA}
T {integrator, two plates, so the PI zero stays with the halved RZ; the CCII's Z current enters here, so the integrator follows every slew; 27.5 um long for the phase that the offset integrator takes at the slowest crossovers} 1640 1080 0 0 0.2 0.2 {}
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
T {OFFSET INTEGRATOR} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l127 lab=C1}
C {lab_pin.sym} 780 2080 0 0 {name=l128 lab=VIN}
C {lab_pin.sym} 820 2110 0 1 {name=l129 lab=TC}
C {lab_pin.sym} 820 2080 0 1 {name=l130 lab=VSSA}
T {integrator pair, 2 um square for a low offset; its gate adds under 1 fF to VIN} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l131 lab=C2}
C {lab_pin.sym} 1580 2080 0 0 {name=l132 lab=VREF}
C {lab_pin.sym} 1620 2110 0 1 {name=l133 lab=TC}
C {lab_pin.sym} 1620 2080 0 1 {name=l134 lab=VSSA}
T {the pair's other half, on VREF itself} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=MCT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 1 {name=l135 lab=TC}
C {lab_pin.sym} 2380 2080 0 0 {name=l136 lab=IB}
C {lab_pin.sym} 2420 2110 0 1 {name=l137 lab=VSSA}
C {lab_pin.sym} 2420 2080 0 1 {name=l138 lab=VSSA}
T {one tail unit, 125 nA} 2440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2080 0 0 {name=MCE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2050 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 3180 2080 0 0 {name=l140 lab=VC}
C {lab_pin.sym} 3220 2110 0 1 {name=l141 lab=VDDC}
C {lab_pin.sym} 3220 2080 0 1 {name=l142 lab=VDDA}
T {cuts the integrator's supply once VC, which follows VI at DC, is within 0.1 V of VDDA, where the gate loop is open with PG at the rail; on VC, not VI, to keep VI's trunk short} 3240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l143 lab=VDDC}
C {lab_pin.sym} -20 2340 0 0 {name=l144 lab=C1}
C {lab_pin.sym} 20 2370 0 1 {name=l145 lab=C1}
C {lab_pin.sym} 20 2340 0 1 {name=l146 lab=VDDA}
T {wide diode, so MC1 keeps its drain headroom with VIN 0.21 V below VDDA at ff 105 C} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l147 lab=VDDC}
C {lab_pin.sym} 780 2340 0 0 {name=l148 lab=C2}
C {lab_pin.sym} 820 2370 0 1 {name=l149 lab=C2}
C {lab_pin.sym} 820 2340 0 1 {name=l150 lab=VDDA}
T {the same for MC2} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=MC5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l151 lab=VDDC}
C {lab_pin.sym} 1580 2340 0 0 {name=l152 lab=C1}
C {lab_pin.sym} 1620 2370 0 1 {name=l153 lab=INT}
C {lab_pin.sym} 1620 2340 0 1 {name=l154 lab=VDDA}
T {a sixteenth of MC3 into INT, for a crossover near 10 kHz, far under the gate loop's} 1640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2340 0 0 {name=MC6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l155 lab=VDDC}
C {lab_pin.sym} 2380 2340 0 0 {name=l156 lab=C2}
C {lab_pin.sym} 2420 2370 0 1 {name=l157 lab=C3K}
C {lab_pin.sym} 2420 2340 0 1 {name=l158 lab=VDDA}
T {a sixteenth of MC4 into the NMOS mirror} 2440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2340 0 0 {name=MC7K l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2310 0 1 {name=l159 lab=C3K}
C {lab_pin.sym} 3180 2340 0 0 {name=l160 lab=C3K}
C {lab_pin.sym} 3220 2370 0 1 {name=l161 lab=C3}
C {lab_pin.sym} 3220 2340 0 1 {name=l162 lab=VSSA}
T {stacked diode, the cascode bias of MC8K} 3240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2340 0 0 {name=MC7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2310 0 1 {name=l163 lab=C3}
C {lab_pin.sym} 3980 2340 0 0 {name=l164 lab=C3}
C {lab_pin.sym} 4020 2370 0 1 {name=l165 lab=VSSA}
C {lab_pin.sym} 4020 2340 0 1 {name=l166 lab=VSSA}
T {narrow and long: at 8 nA and 105 C a wider diode would sit under 3 UT} 4040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2340 0 0 {name=MC8K l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2310 0 1 {name=l167 lab=INT}
C {lab_pin.sym} 4780 2340 0 0 {name=l168 lab=C3K}
C {lab_pin.sym} 4820 2370 0 1 {name=l169 lab=C4}
C {lab_pin.sym} 4820 2340 0 1 {name=l170 lab=VSSA}
T {cascode, so MC8 sees MC7's drain voltage while INT sits at MCR's gate level} 4840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2340 0 0 {name=MC8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2310 0 1 {name=l171 lab=C4}
C {lab_pin.sym} 5580 2340 0 0 {name=l172 lab=C3}
C {lab_pin.sym} 5620 2370 0 1 {name=l173 lab=VSSA}
C {lab_pin.sym} 5620 2340 0 1 {name=l174 lab=VSSA}
T {copy of MC7} 5640 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=CA model=cap_cmim w=20u l=25u m=2 spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l175 lab=INT}
C {lab_pin.sym} 800 2630 0 1 {name=l176 lab=VSSA}
T {1.5 pF to VSSA, a pure integrator; a plate on a diode node would add a proportional path within the gate loop's band} 840 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MCR l=10u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l177 lab=REFC}
C {lab_pin.sym} 1580 2600 0 0 {name=l178 lab=INT}
C {lab_pin.sym} 1620 2630 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 1620 2600 0 1 {name=l180 lab=VSSA}
T {sinks up to about 0.3 uA from REFC; long, so INT rises to some 0.3 V to 0.8 V before it acts} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=MCF l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l181 lab=REFC}
C {lab_pin.sym} 2380 2600 0 0 {name=l182 lab=IB}
C {lab_pin.sym} 2420 2630 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 2420 2600 0 1 {name=l184 lab=VSSA}
T {four units, half of MR through twice RR} 2440 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2600 0 0 {name=RC w=0.5u l=606u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2570 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 3200 2630 0 1 {name=l186 lab=REFC}
T {twice RR, so with MCR off REFC sits at VREF; the correction can only pull REFC down, and an integrator not yet charged leaves VIN where the amplifier alone puts it} 3240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2600 0 0 {name=MCD l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2570 0 1 {name=l200 lab=VSSA}
C {lab_pin.sym} 3980 2600 0 0 {name=l201 lab=REFC}
C {lab_pin.sym} 4020 2630 0 1 {name=l202 lab=VSSA}
C {lab_pin.sym} 4020 2600 0 1 {name=l203 lab=VSSA}
T {gate capacitor of about 0.15 pF on REFC, in inversion there; holds M2's gate against TAIL's swing} 4040 2640 0 0 0.2 0.2 {}
