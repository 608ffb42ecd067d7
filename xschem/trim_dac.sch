v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/trim_dac_sch.py; edit that script, not this file} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=X}
C {iopin.sym} -300 60 0 0 {name=p4 lab=DUMP}
C {iopin.sym} -300 80 0 0 {name=p5 lab=FD0}
C {iopin.sym} -300 100 0 0 {name=p6 lab=FD1}
C {iopin.sym} -300 120 0 0 {name=p7 lab=FD2}
C {iopin.sym} -300 140 0 0 {name=p8 lab=FD3}
C {iopin.sym} -300 160 0 0 {name=p9 lab=FD4}
C {iopin.sym} -300 180 0 0 {name=p10 lab=FD5}
C {iopin.sym} -300 200 0 0 {name=p11 lab=FD6}
C {iopin.sym} -300 220 0 0 {name=p12 lab=FD7}
C {iopin.sym} -300 240 0 0 {name=p13 lab=FD8}
C {iopin.sym} -300 260 0 0 {name=p14 lab=FD9}
C {iopin.sym} -300 280 0 0 {name=p15 lab=FD10}
C {iopin.sym} -300 300 0 0 {name=p16 lab=FD11}
C {iopin.sym} -300 320 0 0 {name=p17 lab=FD12}
C {iopin.sym} -300 340 0 0 {name=p18 lab=FD13}
C {iopin.sym} -300 360 0 0 {name=p19 lab=FD14}
C {iopin.sym} -300 380 0 0 {name=p20 lab=FD15}
C {iopin.sym} -300 400 0 0 {name=p21 lab=FD16}
C {iopin.sym} -300 420 0 0 {name=p22 lab=FD17}
C {iopin.sym} -300 440 0 0 {name=p23 lab=FD18}
C {iopin.sym} -300 460 0 0 {name=p24 lab=FD19}
C {iopin.sym} -300 480 0 0 {name=p25 lab=FD20}
C {iopin.sym} -300 500 0 0 {name=p26 lab=FD21}
C {iopin.sym} -300 520 0 0 {name=p27 lab=FD22}
C {iopin.sym} -300 540 0 0 {name=p28 lab=FD23}
C {iopin.sym} -300 560 0 0 {name=p29 lab=FD24}
C {iopin.sym} -300 580 0 0 {name=p30 lab=FD25}
C {iopin.sym} -300 600 0 0 {name=p31 lab=FD26}
C {iopin.sym} -300 620 0 0 {name=p32 lab=FD27}
C {iopin.sym} -300 640 0 0 {name=p33 lab=FD28}
C {iopin.sym} -300 660 0 0 {name=p34 lab=FD29}
C {iopin.sym} -300 680 0 0 {name=p35 lab=FD30}
C {iopin.sym} -300 700 0 0 {name=p36 lab=FDH}
C {ipin.sym} -300 720 0 0 {name=p37 lab=TP0}
C {ipin.sym} -300 740 0 0 {name=p38 lab=TP1}
C {ipin.sym} -300 760 0 0 {name=p39 lab=TP2}
C {ipin.sym} -300 780 0 0 {name=p40 lab=TP3}
C {ipin.sym} -300 800 0 0 {name=p41 lab=TP4}
C {ipin.sym} -300 820 0 0 {name=p42 lab=TP5}
C {ipin.sym} -300 840 0 0 {name=p43 lab=TP6}
C {ipin.sym} -300 860 0 0 {name=p44 lab=TP7}
C {ipin.sym} -300 880 0 0 {name=p45 lab=TP8}
C {ipin.sym} -300 900 0 0 {name=p46 lab=TP9}
C {ipin.sym} -300 920 0 0 {name=p47 lab=TP10}
C {ipin.sym} -300 940 0 0 {name=p48 lab=TP11}
C {ipin.sym} -300 960 0 0 {name=p49 lab=TP12}
C {ipin.sym} -300 980 0 0 {name=p50 lab=TP13}
C {ipin.sym} -300 1000 0 0 {name=p51 lab=TP14}
C {ipin.sym} -300 1020 0 0 {name=p52 lab=TP15}
C {ipin.sym} -300 1040 0 0 {name=p53 lab=TP16}
C {ipin.sym} -300 1060 0 0 {name=p54 lab=TP17}
C {ipin.sym} -300 1080 0 0 {name=p55 lab=TP18}
C {ipin.sym} -300 1100 0 0 {name=p56 lab=TP19}
C {ipin.sym} -300 1120 0 0 {name=p57 lab=TP20}
C {ipin.sym} -300 1140 0 0 {name=p58 lab=TP21}
C {ipin.sym} -300 1160 0 0 {name=p59 lab=TP22}
C {ipin.sym} -300 1180 0 0 {name=p60 lab=TP23}
C {ipin.sym} -300 1200 0 0 {name=p61 lab=TP24}
C {ipin.sym} -300 1220 0 0 {name=p62 lab=TP25}
C {ipin.sym} -300 1240 0 0 {name=p63 lab=TP26}
C {ipin.sym} -300 1260 0 0 {name=p64 lab=TP27}
C {ipin.sym} -300 1280 0 0 {name=p65 lab=TP28}
C {ipin.sym} -300 1300 0 0 {name=p66 lab=TP29}
C {ipin.sym} -300 1320 0 0 {name=p67 lab=TP30}
C {ipin.sym} -300 1340 0 0 {name=p68 lab=TN0}
C {ipin.sym} -300 1360 0 0 {name=p69 lab=TN1}
C {ipin.sym} -300 1380 0 0 {name=p70 lab=TN2}
C {ipin.sym} -300 1400 0 0 {name=p71 lab=TN3}
C {ipin.sym} -300 1420 0 0 {name=p72 lab=TN4}
C {ipin.sym} -300 1440 0 0 {name=p73 lab=TN5}
C {ipin.sym} -300 1460 0 0 {name=p74 lab=TN6}
C {ipin.sym} -300 1480 0 0 {name=p75 lab=TN7}
C {ipin.sym} -300 1500 0 0 {name=p76 lab=TN8}
C {ipin.sym} -300 1520 0 0 {name=p77 lab=TN9}
C {ipin.sym} -300 1540 0 0 {name=p78 lab=TN10}
C {ipin.sym} -300 1560 0 0 {name=p79 lab=TN11}
C {ipin.sym} -300 1580 0 0 {name=p80 lab=TN12}
C {ipin.sym} -300 1600 0 0 {name=p81 lab=TN13}
C {ipin.sym} -300 1620 0 0 {name=p82 lab=TN14}
C {ipin.sym} -300 1640 0 0 {name=p83 lab=TN15}
C {ipin.sym} -300 1660 0 0 {name=p84 lab=TN16}
C {ipin.sym} -300 1680 0 0 {name=p85 lab=TN17}
C {ipin.sym} -300 1700 0 0 {name=p86 lab=TN18}
C {ipin.sym} -300 1720 0 0 {name=p87 lab=TN19}
C {ipin.sym} -300 1740 0 0 {name=p88 lab=TN20}
C {ipin.sym} -300 1760 0 0 {name=p89 lab=TN21}
C {ipin.sym} -300 1780 0 0 {name=p90 lab=TN22}
C {ipin.sym} -300 1800 0 0 {name=p91 lab=TN23}
C {ipin.sym} -300 1820 0 0 {name=p92 lab=TN24}
C {ipin.sym} -300 1840 0 0 {name=p93 lab=TN25}
C {ipin.sym} -300 1860 0 0 {name=p94 lab=TN26}
C {ipin.sym} -300 1880 0 0 {name=p95 lab=TN27}
C {ipin.sym} -300 1900 0 0 {name=p96 lab=TN28}
C {ipin.sym} -300 1920 0 0 {name=p97 lab=TN29}
C {ipin.sym} -300 1940 0 0 {name=p98 lab=TN30}
C {ipin.sym} -300 1960 0 0 {name=p99 lab=HP}
C {ipin.sym} -300 1980 0 0 {name=p100 lab=HN}
T {TRIM DAC: DRAIN STEERING OF THE UNIT FINGERS} 0 0 0 0 0.3 0.3 {}
T {The fingers sit in the mirror's array on PG and only their drains are steered, because a gate switched from VDDA onto PG kicks PG and the output needs hundreds of ns to recover.} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l2 lab=TN0}
C {lab_pin.sym} 1620 -30 0 1 {name=l3 lab=FD0}
C {lab_pin.sym} 1620 0 0 1 {name=l4 lab=VDDA}
T {to X while the trim code exceeds the finger's number, about 1 mV drop} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l5 lab=DUMP}
C {lab_pin.sym} 2380 0 0 0 {name=l6 lab=TP0}
C {lab_pin.sym} 2420 -30 0 1 {name=l7 lab=FD0}
C {lab_pin.sym} 2420 0 0 1 {name=l8 lab=VDDA}
T {to the array dump otherwise} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 3180 0 0 0 {name=l10 lab=TN1}
C {lab_pin.sym} 3220 -30 0 1 {name=l11 lab=FD1}
C {lab_pin.sym} 3220 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l13 lab=DUMP}
C {lab_pin.sym} 3980 0 0 0 {name=l14 lab=TP1}
C {lab_pin.sym} 4020 -30 0 1 {name=l15 lab=FD1}
C {lab_pin.sym} 4020 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 4780 0 0 0 {name=l18 lab=TN2}
C {lab_pin.sym} 4820 -30 0 1 {name=l19 lab=FD2}
C {lab_pin.sym} 4820 0 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l21 lab=DUMP}
C {lab_pin.sym} 5580 0 0 0 {name=l22 lab=TP2}
C {lab_pin.sym} 5620 -30 0 1 {name=l23 lab=FD2}
C {lab_pin.sym} 5620 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=TN3}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=FD3}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l29 lab=DUMP}
C {lab_pin.sym} 780 260 0 0 {name=l30 lab=TP3}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=FD3}
C {lab_pin.sym} 820 260 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l33 lab=X}
C {lab_pin.sym} 1580 260 0 0 {name=l34 lab=TN4}
C {lab_pin.sym} 1620 230 0 1 {name=l35 lab=FD4}
C {lab_pin.sym} 1620 260 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l37 lab=DUMP}
C {lab_pin.sym} 2380 260 0 0 {name=l38 lab=TP4}
C {lab_pin.sym} 2420 230 0 1 {name=l39 lab=FD4}
C {lab_pin.sym} 2420 260 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=MX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l41 lab=X}
C {lab_pin.sym} 3180 260 0 0 {name=l42 lab=TN5}
C {lab_pin.sym} 3220 230 0 1 {name=l43 lab=FD5}
C {lab_pin.sym} 3220 260 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 260 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=l45 lab=DUMP}
C {lab_pin.sym} 3980 260 0 0 {name=l46 lab=TP5}
C {lab_pin.sym} 4020 230 0 1 {name=l47 lab=FD5}
C {lab_pin.sym} 4020 260 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=MX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 1 {name=l49 lab=X}
C {lab_pin.sym} 4780 260 0 0 {name=l50 lab=TN6}
C {lab_pin.sym} 4820 230 0 1 {name=l51 lab=FD6}
C {lab_pin.sym} 4820 260 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 260 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 290 0 1 {name=l53 lab=DUMP}
C {lab_pin.sym} 5580 260 0 0 {name=l54 lab=TP6}
C {lab_pin.sym} 5620 230 0 1 {name=l55 lab=FD6}
C {lab_pin.sym} 5620 260 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MX7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l57 lab=X}
C {lab_pin.sym} -20 520 0 0 {name=l58 lab=TN7}
C {lab_pin.sym} 20 490 0 1 {name=l59 lab=FD7}
C {lab_pin.sym} 20 520 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l61 lab=DUMP}
C {lab_pin.sym} 780 520 0 0 {name=l62 lab=TP7}
C {lab_pin.sym} 820 490 0 1 {name=l63 lab=FD7}
C {lab_pin.sym} 820 520 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MX8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l65 lab=X}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=TN8}
C {lab_pin.sym} 1620 490 0 1 {name=l67 lab=FD8}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l69 lab=DUMP}
C {lab_pin.sym} 2380 520 0 0 {name=l70 lab=TP8}
C {lab_pin.sym} 2420 490 0 1 {name=l71 lab=FD8}
C {lab_pin.sym} 2420 520 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=MX9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 550 0 1 {name=l73 lab=X}
C {lab_pin.sym} 3180 520 0 0 {name=l74 lab=TN9}
C {lab_pin.sym} 3220 490 0 1 {name=l75 lab=FD9}
C {lab_pin.sym} 3220 520 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 520 0 0 {name=MD9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 550 0 1 {name=l77 lab=DUMP}
C {lab_pin.sym} 3980 520 0 0 {name=l78 lab=TP9}
C {lab_pin.sym} 4020 490 0 1 {name=l79 lab=FD9}
C {lab_pin.sym} 4020 520 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 520 0 0 {name=MX10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 550 0 1 {name=l81 lab=X}
C {lab_pin.sym} 4780 520 0 0 {name=l82 lab=TN10}
C {lab_pin.sym} 4820 490 0 1 {name=l83 lab=FD10}
C {lab_pin.sym} 4820 520 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 520 0 0 {name=MD10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 550 0 1 {name=l85 lab=DUMP}
C {lab_pin.sym} 5580 520 0 0 {name=l86 lab=TP10}
C {lab_pin.sym} 5620 490 0 1 {name=l87 lab=FD10}
C {lab_pin.sym} 5620 520 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MX11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l89 lab=X}
C {lab_pin.sym} -20 780 0 0 {name=l90 lab=TN11}
C {lab_pin.sym} 20 750 0 1 {name=l91 lab=FD11}
C {lab_pin.sym} 20 780 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MD11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l93 lab=DUMP}
C {lab_pin.sym} 780 780 0 0 {name=l94 lab=TP11}
C {lab_pin.sym} 820 750 0 1 {name=l95 lab=FD11}
C {lab_pin.sym} 820 780 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MX12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l97 lab=X}
C {lab_pin.sym} 1580 780 0 0 {name=l98 lab=TN12}
C {lab_pin.sym} 1620 750 0 1 {name=l99 lab=FD12}
C {lab_pin.sym} 1620 780 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MD12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l101 lab=DUMP}
C {lab_pin.sym} 2380 780 0 0 {name=l102 lab=TP12}
C {lab_pin.sym} 2420 750 0 1 {name=l103 lab=FD12}
C {lab_pin.sym} 2420 780 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 780 0 0 {name=MX13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 810 0 1 {name=l105 lab=X}
C {lab_pin.sym} 3180 780 0 0 {name=l106 lab=TN13}
C {lab_pin.sym} 3220 750 0 1 {name=l107 lab=FD13}
C {lab_pin.sym} 3220 780 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 780 0 0 {name=MD13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l109 lab=DUMP}
C {lab_pin.sym} 3980 780 0 0 {name=l110 lab=TP13}
C {lab_pin.sym} 4020 750 0 1 {name=l111 lab=FD13}
C {lab_pin.sym} 4020 780 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 780 0 0 {name=MX14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 810 0 1 {name=l113 lab=X}
C {lab_pin.sym} 4780 780 0 0 {name=l114 lab=TN14}
C {lab_pin.sym} 4820 750 0 1 {name=l115 lab=FD14}
C {lab_pin.sym} 4820 780 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 780 0 0 {name=MD14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 810 0 1 {name=l117 lab=DUMP}
C {lab_pin.sym} 5580 780 0 0 {name=l118 lab=TP14}
C {lab_pin.sym} 5620 750 0 1 {name=l119 lab=FD14}
C {lab_pin.sym} 5620 780 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MX15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=X}
C {lab_pin.sym} -20 1040 0 0 {name=l122 lab=TN15}
C {lab_pin.sym} 20 1010 0 1 {name=l123 lab=FD15}
C {lab_pin.sym} 20 1040 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MD15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l125 lab=DUMP}
C {lab_pin.sym} 780 1040 0 0 {name=l126 lab=TP15}
C {lab_pin.sym} 820 1010 0 1 {name=l127 lab=FD15}
C {lab_pin.sym} 820 1040 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MX16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l129 lab=X}
C {lab_pin.sym} 1580 1040 0 0 {name=l130 lab=TN16}
C {lab_pin.sym} 1620 1010 0 1 {name=l131 lab=FD16}
C {lab_pin.sym} 1620 1040 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MD16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l133 lab=DUMP}
C {lab_pin.sym} 2380 1040 0 0 {name=l134 lab=TP16}
C {lab_pin.sym} 2420 1010 0 1 {name=l135 lab=FD16}
C {lab_pin.sym} 2420 1040 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1040 0 0 {name=MX17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l137 lab=X}
C {lab_pin.sym} 3180 1040 0 0 {name=l138 lab=TN17}
C {lab_pin.sym} 3220 1010 0 1 {name=l139 lab=FD17}
C {lab_pin.sym} 3220 1040 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1040 0 0 {name=MD17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1070 0 1 {name=l141 lab=DUMP}
C {lab_pin.sym} 3980 1040 0 0 {name=l142 lab=TP17}
C {lab_pin.sym} 4020 1010 0 1 {name=l143 lab=FD17}
C {lab_pin.sym} 4020 1040 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1040 0 0 {name=MX18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 1 {name=l145 lab=X}
C {lab_pin.sym} 4780 1040 0 0 {name=l146 lab=TN18}
C {lab_pin.sym} 4820 1010 0 1 {name=l147 lab=FD18}
C {lab_pin.sym} 4820 1040 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1040 0 0 {name=MD18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1070 0 1 {name=l149 lab=DUMP}
C {lab_pin.sym} 5580 1040 0 0 {name=l150 lab=TP18}
C {lab_pin.sym} 5620 1010 0 1 {name=l151 lab=FD18}
C {lab_pin.sym} 5620 1040 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MX19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l153 lab=X}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=TN19}
C {lab_pin.sym} 20 1270 0 1 {name=l155 lab=FD19}
C {lab_pin.sym} 20 1300 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MD19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l157 lab=DUMP}
C {lab_pin.sym} 780 1300 0 0 {name=l158 lab=TP19}
C {lab_pin.sym} 820 1270 0 1 {name=l159 lab=FD19}
C {lab_pin.sym} 820 1300 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MX20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=l161 lab=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l162 lab=TN20}
C {lab_pin.sym} 1620 1270 0 1 {name=l163 lab=FD20}
C {lab_pin.sym} 1620 1300 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MD20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=l165 lab=DUMP}
C {lab_pin.sym} 2380 1300 0 0 {name=l166 lab=TP20}
C {lab_pin.sym} 2420 1270 0 1 {name=l167 lab=FD20}
C {lab_pin.sym} 2420 1300 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=MX21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1330 0 1 {name=l169 lab=X}
C {lab_pin.sym} 3180 1300 0 0 {name=l170 lab=TN21}
C {lab_pin.sym} 3220 1270 0 1 {name=l171 lab=FD21}
C {lab_pin.sym} 3220 1300 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1300 0 0 {name=MD21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1330 0 1 {name=l173 lab=DUMP}
C {lab_pin.sym} 3980 1300 0 0 {name=l174 lab=TP21}
C {lab_pin.sym} 4020 1270 0 1 {name=l175 lab=FD21}
C {lab_pin.sym} 4020 1300 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1300 0 0 {name=MX22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1330 0 1 {name=l177 lab=X}
C {lab_pin.sym} 4780 1300 0 0 {name=l178 lab=TN22}
C {lab_pin.sym} 4820 1270 0 1 {name=l179 lab=FD22}
C {lab_pin.sym} 4820 1300 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1300 0 0 {name=MD22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1330 0 1 {name=l181 lab=DUMP}
C {lab_pin.sym} 5580 1300 0 0 {name=l182 lab=TP22}
C {lab_pin.sym} 5620 1270 0 1 {name=l183 lab=FD22}
C {lab_pin.sym} 5620 1300 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MX23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l185 lab=X}
C {lab_pin.sym} -20 1560 0 0 {name=l186 lab=TN23}
C {lab_pin.sym} 20 1530 0 1 {name=l187 lab=FD23}
C {lab_pin.sym} 20 1560 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MD23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1590 0 1 {name=l189 lab=DUMP}
C {lab_pin.sym} 780 1560 0 0 {name=l190 lab=TP23}
C {lab_pin.sym} 820 1530 0 1 {name=l191 lab=FD23}
C {lab_pin.sym} 820 1560 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=MX24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l193 lab=X}
C {lab_pin.sym} 1580 1560 0 0 {name=l194 lab=TN24}
C {lab_pin.sym} 1620 1530 0 1 {name=l195 lab=FD24}
C {lab_pin.sym} 1620 1560 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=MD24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1590 0 1 {name=l197 lab=DUMP}
C {lab_pin.sym} 2380 1560 0 0 {name=l198 lab=TP24}
C {lab_pin.sym} 2420 1530 0 1 {name=l199 lab=FD24}
C {lab_pin.sym} 2420 1560 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1560 0 0 {name=MX25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1590 0 1 {name=l201 lab=X}
C {lab_pin.sym} 3180 1560 0 0 {name=l202 lab=TN25}
C {lab_pin.sym} 3220 1530 0 1 {name=l203 lab=FD25}
C {lab_pin.sym} 3220 1560 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1560 0 0 {name=MD25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1590 0 1 {name=l205 lab=DUMP}
C {lab_pin.sym} 3980 1560 0 0 {name=l206 lab=TP25}
C {lab_pin.sym} 4020 1530 0 1 {name=l207 lab=FD25}
C {lab_pin.sym} 4020 1560 0 1 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1560 0 0 {name=MX26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1590 0 1 {name=l209 lab=X}
C {lab_pin.sym} 4780 1560 0 0 {name=l210 lab=TN26}
C {lab_pin.sym} 4820 1530 0 1 {name=l211 lab=FD26}
C {lab_pin.sym} 4820 1560 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1560 0 0 {name=MD26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1590 0 1 {name=l213 lab=DUMP}
C {lab_pin.sym} 5580 1560 0 0 {name=l214 lab=TP26}
C {lab_pin.sym} 5620 1530 0 1 {name=l215 lab=FD26}
C {lab_pin.sym} 5620 1560 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MX27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l217 lab=X}
C {lab_pin.sym} -20 1820 0 0 {name=l218 lab=TN27}
C {lab_pin.sym} 20 1790 0 1 {name=l219 lab=FD27}
C {lab_pin.sym} 20 1820 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MD27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 1 {name=l221 lab=DUMP}
C {lab_pin.sym} 780 1820 0 0 {name=l222 lab=TP27}
C {lab_pin.sym} 820 1790 0 1 {name=l223 lab=FD27}
C {lab_pin.sym} 820 1820 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MX28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 1 {name=l225 lab=X}
C {lab_pin.sym} 1580 1820 0 0 {name=l226 lab=TN28}
C {lab_pin.sym} 1620 1790 0 1 {name=l227 lab=FD28}
C {lab_pin.sym} 1620 1820 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=MD28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1850 0 1 {name=l229 lab=DUMP}
C {lab_pin.sym} 2380 1820 0 0 {name=l230 lab=TP28}
C {lab_pin.sym} 2420 1790 0 1 {name=l231 lab=FD28}
C {lab_pin.sym} 2420 1820 0 1 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1820 0 0 {name=MX29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1850 0 1 {name=l233 lab=X}
C {lab_pin.sym} 3180 1820 0 0 {name=l234 lab=TN29}
C {lab_pin.sym} 3220 1790 0 1 {name=l235 lab=FD29}
C {lab_pin.sym} 3220 1820 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1820 0 0 {name=MD29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1850 0 1 {name=l237 lab=DUMP}
C {lab_pin.sym} 3980 1820 0 0 {name=l238 lab=TP29}
C {lab_pin.sym} 4020 1790 0 1 {name=l239 lab=FD29}
C {lab_pin.sym} 4020 1820 0 1 {name=l240 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1820 0 0 {name=MX30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1850 0 1 {name=l241 lab=X}
C {lab_pin.sym} 4780 1820 0 0 {name=l242 lab=TN30}
C {lab_pin.sym} 4820 1790 0 1 {name=l243 lab=FD30}
C {lab_pin.sym} 4820 1820 0 1 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1820 0 0 {name=MD30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1850 0 1 {name=l245 lab=DUMP}
C {lab_pin.sym} 5580 1820 0 0 {name=l246 lab=TP30}
C {lab_pin.sym} 5620 1790 0 1 {name=l247 lab=FD30}
C {lab_pin.sym} 5620 1820 0 1 {name=l248 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MXH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l249 lab=X}
C {lab_pin.sym} -20 2080 0 0 {name=l250 lab=HN}
C {lab_pin.sym} 20 2050 0 1 {name=l251 lab=FDH}
C {lab_pin.sym} 20 2080 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 1 {name=l253 lab=DUMP}
C {lab_pin.sym} 780 2080 0 0 {name=l254 lab=HP}
C {lab_pin.sym} 820 2050 0 1 {name=l255 lab=FDH}
C {lab_pin.sym} 820 2080 0 1 {name=l256 lab=VDDA}
