v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vcmfb}
C {ipin.sym} -400 0 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 40 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 80 0 0 {name=p7 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p8 lab=pd_b}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vss}
T {bias mirrors} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vdd}
T {PMOS diode for the 10 uA from the bias block, unit of every PMOS source} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=p15 lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=p16 lab=ib}
C {lab_pin.sym} 440 -30 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=p18 lab=vdd}
T {one unit into the NMOS diode} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=p19 lab=vbn}
C {lab_pin.sym} 820 0 0 0 {name=p20 lab=vbn}
C {lab_pin.sym} 860 30 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=p22 lab=vss}
T {NMOS diode, unit of the tail and fold sinks} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MB4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=p23 lab=vcn}
C {lab_pin.sym} 1240 0 0 0 {name=p24 lab=ib}
C {lab_pin.sym} 1280 -30 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=p26 lab=vdd}
T {one unit into the cascode diode} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=p27 lab=vcn}
C {lab_pin.sym} 1660 0 0 0 {name=p28 lab=vcn}
C {lab_pin.sym} 1700 30 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=p30 lab=vss}
T {narrow diode puts the NMOS cascode gate a Vdsat above the sinks, 2 um wide for the L = 1 um cascode so that M8 stays saturated at ss_cold and M7 at ff_hot_low} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MB6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p31 lab=vcp}
C {lab_pin.sym} 2080 0 0 0 {name=p32 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=p34 lab=vss}
T {one unit out of the PMOS cascode diode} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MB7 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=p35 lab=vcp}
C {lab_pin.sym} -20 220 0 0 {name=p36 lab=vcp}
C {lab_pin.sym} 20 190 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=p38 lab=vdd}
T {narrow diode puts the PMOS cascode gate a Vdsat below the sources. 1.2 um wide so that the gate stays near 0.2 V hot at 1.08 V with the bias cell's largest current (low resistor corner), where at 0.7 um MB6 went into triode and M4 lost its Vdsat} 60 160 0 0 0.2 0.2 {}
T {input pair and tail} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M1A l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=p39 lab=fa}
C {lab_pin.sym} -20 640 0 0 {name=p40 lab=inp}
C {lab_pin.sym} 20 670 0 1 {name=p41 lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=p42 lab=vss}
T {long enough for a low threshold at a 0.55 V input common mode} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M1B l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=p43 lab=fb}
C {lab_pin.sym} 400 640 0 0 {name=p44 lab=inn}
C {lab_pin.sym} 440 670 0 1 {name=p45 lab=tail}
C {lab_pin.sym} 440 640 0 1 {name=p46 lab=vss}
T {matched to M1A} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=M0 l=2u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=p47 lab=tail}
C {lab_pin.sym} 820 640 0 0 {name=p48 lab=vbn}
C {lab_pin.sym} 860 670 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=p50 lab=vss}
T {long and wide, high ro keeps the pair from feeding the input common mode back} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MYA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=p51 lab=fa}
C {lab_pin.sym} 1240 640 0 0 {name=p52 lab=vcm}
C {lab_pin.sym} 1280 670 0 1 {name=p53 lab=tail}
C {lab_pin.sym} 1280 640 0 1 {name=p54 lab=vss}
T {short channel, higher threshold than the pair, takes the tail only when the input common mode falls} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MYB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=p55 lab=fb}
C {lab_pin.sym} 1660 640 0 0 {name=p56 lab=vcm}
C {lab_pin.sym} 1700 670 0 1 {name=p57 lab=tail}
C {lab_pin.sym} 1700 640 0 1 {name=p58 lab=vss}
T {folded cascode} 0 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=M3A l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=p59 lab=fa}
C {lab_pin.sym} -20 1060 0 0 {name=p60 lab=ib}
C {lab_pin.sym} 20 1030 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 20 1060 0 1 {name=p62 lab=vdd}
T {fixed fold source, the CMFB mirror gives the rest} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1060 0 0 {name=M4A l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1090 0 1 {name=p63 lab=o1a}
C {lab_pin.sym} 400 1060 0 0 {name=p64 lab=vcp}
C {lab_pin.sym} 440 1030 0 1 {name=p65 lab=fa}
C {lab_pin.sym} 440 1060 0 1 {name=p66 lab=vdd}
T {PMOS cascode, 60 uA. Wide for a low Vdsat in the 0.57 V left above the first stage's output hot at 1.08 V, and L = 0.3 um for less gate area: at 48/0.5 um the integrator's output noise at ff_hot rose by 3.5 %, at 36/0.3 um it is below that of the old 24/0.5 um} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1060 0 0 {name=M7A l=1u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=p67 lab=o1a}
C {lab_pin.sym} 820 1060 0 0 {name=p68 lab=vcn}
C {lab_pin.sym} 860 1090 0 1 {name=p69 lab=na}
C {lab_pin.sym} 860 1060 0 1 {name=p70 lab=vss}
T {NMOS cascode, 60 uA, L = 1 um for gm*ro at the thin ff_hot_low headroom, off the signal path so the larger gate costs little phase} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1060 0 0 {name=M8A l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=p71 lab=na}
C {lab_pin.sym} 1240 1060 0 0 {name=p72 lab=vbn}
C {lab_pin.sym} 1280 1090 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 1280 1060 0 1 {name=p74 lab=vss}
T {fold sink, long for low noise and high ro} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1060 0 0 {name=M3B l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=p75 lab=fb}
C {lab_pin.sym} 1660 1060 0 0 {name=p76 lab=ib}
C {lab_pin.sym} 1700 1030 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 1700 1060 0 1 {name=p78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1060 0 0 {name=M4B l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=p79 lab=o1b}
C {lab_pin.sym} 2080 1060 0 0 {name=p80 lab=vcp}
C {lab_pin.sym} 2120 1030 0 1 {name=p81 lab=fb}
C {lab_pin.sym} 2120 1060 0 1 {name=p82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M7B l=1u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=p83 lab=o1b}
C {lab_pin.sym} -20 1280 0 0 {name=p84 lab=vcn}
C {lab_pin.sym} 20 1310 0 1 {name=p85 lab=nb}
C {lab_pin.sym} 20 1280 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=M8B l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=p87 lab=nb}
C {lab_pin.sym} 400 1280 0 0 {name=p88 lab=vbn}
C {lab_pin.sym} 440 1310 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 440 1280 0 1 {name=p90 lab=vss}
T {common-mode control} 0 1610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M9A l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=p91 lab=cmd}
C {lab_pin.sym} -20 1700 0 0 {name=p92 lab=vcmfb}
C {lab_pin.sym} 20 1730 0 1 {name=p93 lab=tcm}
C {lab_pin.sym} 20 1700 0 1 {name=p94 lab=vss}
T {sense side, L = 2 um keeps the CM loop gain moderate, mirrored back into the fold nodes} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=M9C l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=p95 lab=cmd}
C {lab_pin.sym} 400 1700 0 0 {name=p96 lab=vcmfb}
C {lab_pin.sym} 440 1730 0 1 {name=p97 lab=tcm}
C {lab_pin.sym} 440 1700 0 1 {name=p98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1700 0 0 {name=M9B l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=p99 lab=fa}
C {lab_pin.sym} 820 1700 0 0 {name=p100 lab=vcm}
C {lab_pin.sym} 860 1730 0 1 {name=p101 lab=tcm}
C {lab_pin.sym} 860 1700 0 1 {name=p102 lab=vss}
T {reference side pulls from the fold nodes} 900 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=M9D l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=p103 lab=fb}
C {lab_pin.sym} 1240 1700 0 0 {name=p104 lab=vcm}
C {lab_pin.sym} 1280 1730 0 1 {name=p105 lab=tcm}
C {lab_pin.sym} 1280 1700 0 1 {name=p106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1700 0 0 {name=M10 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=p107 lab=tcm}
C {lab_pin.sym} 1660 1700 0 0 {name=p108 lab=vbn}
C {lab_pin.sym} 1700 1730 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 1700 1700 0 1 {name=p110 lab=vss}
T {CMFB tail, 80 uA} 1740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=MCD l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=p111 lab=cmd}
C {lab_pin.sym} 2080 1700 0 0 {name=p112 lab=cmd}
C {lab_pin.sym} 2120 1670 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 2120 1700 0 1 {name=p114 lab=vdd}
T {short and narrow, keeps the mirror pole well above the CM crossover} 2160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MCA l=0.3u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=p115 lab=fa}
C {lab_pin.sym} -20 1920 0 0 {name=p116 lab=cmd}
C {lab_pin.sym} 20 1890 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=p118 lab=vdd}
T {gain of 2.5 per side gives the CMFB more range than the pair current, so the unity-gain connection recovers from either rail} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MCB l=0.3u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=p119 lab=fb}
C {lab_pin.sym} 400 1920 0 0 {name=p120 lab=cmd}
C {lab_pin.sym} 440 1890 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 440 1920 0 1 {name=p122 lab=vdd}
T {output stage and compensation} 0 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M5A l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=p123 lab=outp}
C {lab_pin.sym} -20 2340 0 0 {name=p124 lab=o1a}
C {lab_pin.sym} 20 2370 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=p126 lab=vss}
T {short channel for a small Miller node and a gate level that leaves the fold stack room} 60 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=M6A l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=p127 lab=outp}
C {lab_pin.sym} 400 2340 0 0 {name=p128 lab=ib}
C {lab_pin.sym} 440 2310 0 1 {name=p129 lab=vdd}
C {lab_pin.sym} 440 2340 0 1 {name=p130 lab=vdd}
T {output load, low Vdsat for the 0.85 V top of the swing at ss_cold} 480 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2340 0 0 {name=CCA model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=p131 lab=za}
C {lab_pin.sym} 840 2370 0 1 {name=p132 lab=outp}
T {Cc 2 pF, set by the frozen and strobe noise budget} 900 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2340 0 0 {name=RZA w=1e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2310 0 1 {name=p133 lab=za}
C {lab_pin.sym} 1260 2370 0 1 {name=p134 lab=o1a}
T {nulling resistor, about 1.5 kOhm. At 1 kOhm the zero sat too high at ss_cold, where gm5 falls with the bias, and the DAC step overshot by 0.5 %} 1320 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=M5B l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=p135 lab=outn}
C {lab_pin.sym} 1660 2340 0 0 {name=p136 lab=o1b}
C {lab_pin.sym} 1700 2370 0 1 {name=p137 lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=p138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=M6B l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=p139 lab=outn}
C {lab_pin.sym} 2080 2340 0 0 {name=p140 lab=ib}
C {lab_pin.sym} 2120 2310 0 1 {name=p141 lab=vdd}
C {lab_pin.sym} 2120 2340 0 1 {name=p142 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2560 0 0 {name=CCB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2530 0 1 {name=p143 lab=zb}
C {lab_pin.sym} 0 2590 0 1 {name=p144 lab=outn}
C {sg13g2_pr/rppd.sym} 420 2560 0 0 {name=RZB w=1e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2530 0 1 {name=p145 lab=zb}
C {lab_pin.sym} 420 2590 0 1 {name=p146 lab=o1b}
T {power-down} 0 2890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2980 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=p147 lab=ib}
C {lab_pin.sym} -20 2980 0 0 {name=p148 lab=pd_b}
C {lab_pin.sym} 20 2950 0 1 {name=p149 lab=vdd}
C {lab_pin.sym} 20 2980 0 1 {name=p150 lab=vdd}
T {small switch, turns every PMOS source off} 60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2980 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3010 0 1 {name=p151 lab=cmd}
C {lab_pin.sym} 400 2980 0 0 {name=p152 lab=pd_b}
C {lab_pin.sym} 440 2950 0 1 {name=p153 lab=vdd}
C {lab_pin.sym} 440 2980 0 1 {name=p154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2980 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3010 0 1 {name=p155 lab=vcp}
C {lab_pin.sym} 820 2980 0 0 {name=p156 lab=pd_b}
C {lab_pin.sym} 860 2950 0 1 {name=p157 lab=vdd}
C {lab_pin.sym} 860 2980 0 1 {name=p158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2980 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2950 0 1 {name=p159 lab=vbn}
C {lab_pin.sym} 1240 2980 0 0 {name=p160 lab=pd}
C {lab_pin.sym} 1280 3010 0 1 {name=p161 lab=vss}
C {lab_pin.sym} 1280 2980 0 1 {name=p162 lab=vss}
T {small switch, turns every NMOS source off} 1320 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2980 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2950 0 1 {name=p163 lab=vcn}
C {lab_pin.sym} 1660 2980 0 0 {name=p164 lab=pd}
C {lab_pin.sym} 1700 3010 0 1 {name=p165 lab=vss}
C {lab_pin.sym} 1700 2980 0 1 {name=p166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2980 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2950 0 1 {name=p167 lab=o1a}
C {lab_pin.sym} 2080 2980 0 0 {name=p168 lab=pd}
C {lab_pin.sym} 2120 3010 0 1 {name=p169 lab=vss}
C {lab_pin.sym} 2120 2980 0 1 {name=p170 lab=vss}
T {output drivers off} 2160 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=p171 lab=o1b}
C {lab_pin.sym} -20 3200 0 0 {name=p172 lab=pd}
C {lab_pin.sym} 20 3230 0 1 {name=p173 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=p174 lab=vss}
