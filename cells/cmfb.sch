v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=outp}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -80 0 0 {name=p3 lab=vcmfb}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=cm1}
C {ipin.sym} -400 0 0 0 {name=p5 lab=cm1_b}
C {ipin.sym} -400 40 0 0 {name=p6 lab=cm2}
C {ipin.sym} -400 80 0 0 {name=p7 lab=cm2_b}
C {iopin.sym} -400 120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
T {sense capacitors} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 lab=vcmfb}
C {lab_pin.sym} 0 30 0 1 {name=p11 lab=outp}
T {0.2 pF, five times the CMFB pair gates} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSN model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=vcmfb}
C {lab_pin.sym} 420 30 0 1 {name=p13 lab=outn}
T {refresh set 1, refreshed in cm1, on the sense node in cm2} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CR1P model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=p14 lab=u1p}
C {lab_pin.sym} 0 450 0 1 {name=p15 lab=l1p}
T {0.1 pF, refreshed to zero across VCM each phase} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MNU1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=p16 lab=u1p}
C {lab_pin.sym} 400 420 0 0 {name=p17 lab=cm1}
C {lab_pin.sym} 440 450 0 1 {name=p18 lab=vcm}
C {lab_pin.sym} 440 420 0 1 {name=p19 lab=vss}
T {mid-rail TG, L = 0.5 um for the lower threshold at ss_cold} 480 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 420 0 0 {name=MPU1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=p20 lab=u1p}
C {lab_pin.sym} 820 420 0 0 {name=p21 lab=cm1_b}
C {lab_pin.sym} 860 390 0 1 {name=p22 lab=vcm}
C {lab_pin.sym} 860 420 0 1 {name=p23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=MNL1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=p24 lab=l1p}
C {lab_pin.sym} 1240 420 0 0 {name=p25 lab=cm1}
C {lab_pin.sym} 1280 450 0 1 {name=p26 lab=vcm}
C {lab_pin.sym} 1280 420 0 1 {name=p27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 420 0 0 {name=MPL1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=p28 lab=l1p}
C {lab_pin.sym} 1660 420 0 0 {name=p29 lab=cm1_b}
C {lab_pin.sym} 1700 390 0 1 {name=p30 lab=vcm}
C {lab_pin.sym} 1700 420 0 1 {name=p31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MNA1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=p32 lab=u1p}
C {lab_pin.sym} 2080 420 0 0 {name=p33 lab=cm2}
C {lab_pin.sym} 2120 450 0 1 {name=p34 lab=vcmfb}
C {lab_pin.sym} 2120 420 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 420 0 0 {name=MPA1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 450 0 1 {name=p36 lab=u1p}
C {lab_pin.sym} 2500 420 0 0 {name=p37 lab=cm2_b}
C {lab_pin.sym} 2540 390 0 1 {name=p38 lab=vcmfb}
C {lab_pin.sym} 2540 420 0 1 {name=p39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 420 0 0 {name=MNB1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 390 0 1 {name=p40 lab=l1p}
C {lab_pin.sym} 2920 420 0 0 {name=p41 lab=cm2}
C {lab_pin.sym} 2960 450 0 1 {name=p42 lab=outp}
C {lab_pin.sym} 2960 420 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 420 0 0 {name=MPB1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 450 0 1 {name=p44 lab=l1p}
C {lab_pin.sym} 3340 420 0 0 {name=p45 lab=cm2_b}
C {lab_pin.sym} 3380 390 0 1 {name=p46 lab=outp}
C {lab_pin.sym} 3380 420 0 1 {name=p47 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CR1N model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=p48 lab=u1n}
C {lab_pin.sym} 0 670 0 1 {name=p49 lab=l1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MNU1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=p50 lab=u1n}
C {lab_pin.sym} 400 640 0 0 {name=p51 lab=cm1}
C {lab_pin.sym} 440 670 0 1 {name=p52 lab=vcm}
C {lab_pin.sym} 440 640 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPU1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=p54 lab=u1n}
C {lab_pin.sym} 820 640 0 0 {name=p55 lab=cm1_b}
C {lab_pin.sym} 860 610 0 1 {name=p56 lab=vcm}
C {lab_pin.sym} 860 640 0 1 {name=p57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNL1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=p58 lab=l1n}
C {lab_pin.sym} 1240 640 0 0 {name=p59 lab=cm1}
C {lab_pin.sym} 1280 670 0 1 {name=p60 lab=vcm}
C {lab_pin.sym} 1280 640 0 1 {name=p61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MPL1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=p62 lab=l1n}
C {lab_pin.sym} 1660 640 0 0 {name=p63 lab=cm1_b}
C {lab_pin.sym} 1700 610 0 1 {name=p64 lab=vcm}
C {lab_pin.sym} 1700 640 0 1 {name=p65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNA1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=p66 lab=u1n}
C {lab_pin.sym} 2080 640 0 0 {name=p67 lab=cm2}
C {lab_pin.sym} 2120 670 0 1 {name=p68 lab=vcmfb}
C {lab_pin.sym} 2120 640 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 640 0 0 {name=MPA1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 670 0 1 {name=p70 lab=u1n}
C {lab_pin.sym} 2500 640 0 0 {name=p71 lab=cm2_b}
C {lab_pin.sym} 2540 610 0 1 {name=p72 lab=vcmfb}
C {lab_pin.sym} 2540 640 0 1 {name=p73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 640 0 0 {name=MNB1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 610 0 1 {name=p74 lab=l1n}
C {lab_pin.sym} 2920 640 0 0 {name=p75 lab=cm2}
C {lab_pin.sym} 2960 670 0 1 {name=p76 lab=outn}
C {lab_pin.sym} 2960 640 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 640 0 0 {name=MPB1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 670 0 1 {name=p78 lab=l1n}
C {lab_pin.sym} 3340 640 0 0 {name=p79 lab=cm2_b}
C {lab_pin.sym} 3380 610 0 1 {name=p80 lab=outn}
C {lab_pin.sym} 3380 640 0 1 {name=p81 lab=vdd}
T {refresh set 2, refreshed in cm2, on the sense node in cm1} 0 970 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1060 0 0 {name=CR2P model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1030 0 1 {name=p82 lab=u2p}
C {lab_pin.sym} 0 1090 0 1 {name=p83 lab=l2p}
T {0.1 pF, refreshed to zero across VCM each phase} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1060 0 0 {name=MNU2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=p84 lab=u2p}
C {lab_pin.sym} 400 1060 0 0 {name=p85 lab=cm2}
C {lab_pin.sym} 440 1090 0 1 {name=p86 lab=vcm}
C {lab_pin.sym} 440 1060 0 1 {name=p87 lab=vss}
T {mid-rail TG, L = 0.5 um for the lower threshold at ss_cold} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1060 0 0 {name=MPU2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 1 {name=p88 lab=u2p}
C {lab_pin.sym} 820 1060 0 0 {name=p89 lab=cm2_b}
C {lab_pin.sym} 860 1030 0 1 {name=p90 lab=vcm}
C {lab_pin.sym} 860 1060 0 1 {name=p91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1060 0 0 {name=MNL2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=p92 lab=l2p}
C {lab_pin.sym} 1240 1060 0 0 {name=p93 lab=cm2}
C {lab_pin.sym} 1280 1090 0 1 {name=p94 lab=vcm}
C {lab_pin.sym} 1280 1060 0 1 {name=p95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1060 0 0 {name=MPL2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=p96 lab=l2p}
C {lab_pin.sym} 1660 1060 0 0 {name=p97 lab=cm2_b}
C {lab_pin.sym} 1700 1030 0 1 {name=p98 lab=vcm}
C {lab_pin.sym} 1700 1060 0 1 {name=p99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1060 0 0 {name=MNA2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=p100 lab=u2p}
C {lab_pin.sym} 2080 1060 0 0 {name=p101 lab=cm1}
C {lab_pin.sym} 2120 1090 0 1 {name=p102 lab=vcmfb}
C {lab_pin.sym} 2120 1060 0 1 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1060 0 0 {name=MPA2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1090 0 1 {name=p104 lab=u2p}
C {lab_pin.sym} 2500 1060 0 0 {name=p105 lab=cm1_b}
C {lab_pin.sym} 2540 1030 0 1 {name=p106 lab=vcmfb}
C {lab_pin.sym} 2540 1060 0 1 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1060 0 0 {name=MNB2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1030 0 1 {name=p108 lab=l2p}
C {lab_pin.sym} 2920 1060 0 0 {name=p109 lab=cm1}
C {lab_pin.sym} 2960 1090 0 1 {name=p110 lab=outp}
C {lab_pin.sym} 2960 1060 0 1 {name=p111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1060 0 0 {name=MPB2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1090 0 1 {name=p112 lab=l2p}
C {lab_pin.sym} 3340 1060 0 0 {name=p113 lab=cm1_b}
C {lab_pin.sym} 3380 1030 0 1 {name=p114 lab=outp}
C {lab_pin.sym} 3380 1060 0 1 {name=p115 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CR2N model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=p116 lab=u2n}
C {lab_pin.sym} 0 1310 0 1 {name=p117 lab=l2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MNU2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=p118 lab=u2n}
C {lab_pin.sym} 400 1280 0 0 {name=p119 lab=cm2}
C {lab_pin.sym} 440 1310 0 1 {name=p120 lab=vcm}
C {lab_pin.sym} 440 1280 0 1 {name=p121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MPU2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 1 {name=p122 lab=u2n}
C {lab_pin.sym} 820 1280 0 0 {name=p123 lab=cm2_b}
C {lab_pin.sym} 860 1250 0 1 {name=p124 lab=vcm}
C {lab_pin.sym} 860 1280 0 1 {name=p125 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MNL2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=p126 lab=l2n}
C {lab_pin.sym} 1240 1280 0 0 {name=p127 lab=cm2}
C {lab_pin.sym} 1280 1310 0 1 {name=p128 lab=vcm}
C {lab_pin.sym} 1280 1280 0 1 {name=p129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MPL2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 1 {name=p130 lab=l2n}
C {lab_pin.sym} 1660 1280 0 0 {name=p131 lab=cm2_b}
C {lab_pin.sym} 1700 1250 0 1 {name=p132 lab=vcm}
C {lab_pin.sym} 1700 1280 0 1 {name=p133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MNA2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=p134 lab=u2n}
C {lab_pin.sym} 2080 1280 0 0 {name=p135 lab=cm1}
C {lab_pin.sym} 2120 1310 0 1 {name=p136 lab=vcmfb}
C {lab_pin.sym} 2120 1280 0 1 {name=p137 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1280 0 0 {name=MPA2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1310 0 1 {name=p138 lab=u2n}
C {lab_pin.sym} 2500 1280 0 0 {name=p139 lab=cm1_b}
C {lab_pin.sym} 2540 1250 0 1 {name=p140 lab=vcmfb}
C {lab_pin.sym} 2540 1280 0 1 {name=p141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1280 0 0 {name=MNB2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1250 0 1 {name=p142 lab=l2n}
C {lab_pin.sym} 2920 1280 0 0 {name=p143 lab=cm1}
C {lab_pin.sym} 2960 1310 0 1 {name=p144 lab=outn}
C {lab_pin.sym} 2960 1280 0 1 {name=p145 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1280 0 0 {name=MPB2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1310 0 1 {name=p146 lab=l2n}
C {lab_pin.sym} 3340 1280 0 0 {name=p147 lab=cm1_b}
C {lab_pin.sym} 3380 1250 0 1 {name=p148 lab=outn}
C {lab_pin.sym} 3380 1280 0 1 {name=p149 lab=vdd}
