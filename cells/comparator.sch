v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} 0 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {opin.sym} -400 160 0 0 {name=p5 lab=q_b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {input pair 32/0.5, gm/Id about 13 at 0.55 V, L=0.5 for the lower Vt} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=xn}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
T {as M1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=vss}
T {tail switch 16/0.13, keeps the pair sources near vss} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l22 lab=xp}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=vss}
T {latch NMOS 4/0.13} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1620 30 0 1 {name=l26 lab=xn}
C {lab_pin.sym} 1620 0 0 1 {name=l27 lab=vss}
T {as M3} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 2020 30 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 2020 0 0 1 {name=l31 lab=vdd}
T {latch PMOS 4/0.13} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vdd}
T {as M5} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=vdd}
T {output reset 1/0.13} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vdd}
T {as M7} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=xp}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vdd}
T {reset of xp 2/0.13, recharges C1 in a few ns} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=xn}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=vdd}
T {as M9} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=an}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l55 lab=vss}
T {minimum inverters. Both outputs see the same load whatever the latch holds, so the held state does not add offset} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 20 630 0 1 {name=l58 lab=an}
C {lab_pin.sym} 20 600 0 1 {name=l59 lab=vdd}
T {as M19} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l60 lab=ap}
C {lab_pin.sym} 380 600 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 420 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l63 lab=vss}
T {as M19} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 820 630 0 1 {name=l66 lab=ap}
C {lab_pin.sym} 820 600 0 1 {name=l67 lab=vdd}
T {as M19} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l68 lab=sn}
C {lab_pin.sym} 1180 600 0 0 {name=l69 lab=an}
C {lab_pin.sym} 1220 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l71 lab=vss}
T {latch input drivers 1/0.13 and 2/0.13} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l73 lab=an}
C {lab_pin.sym} 1620 630 0 1 {name=l74 lab=sn}
C {lab_pin.sym} 1620 600 0 1 {name=l75 lab=vdd}
T {as M23} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l76 lab=sp}
C {lab_pin.sym} 1980 600 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 2020 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l79 lab=vss}
T {as M23} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l81 lab=ap}
C {lab_pin.sym} 20 930 0 1 {name=l82 lab=sp}
C {lab_pin.sym} 20 900 0 1 {name=l83 lab=vdd}
T {as M23} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 420 930 0 1 {name=l86 lab=q}
C {lab_pin.sym} 420 900 0 1 {name=l87 lab=vdd}
T {NAND SR latch 1.5/0.13, drives about 10 fF} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l89 lab=q_b}
C {lab_pin.sym} 820 930 0 1 {name=l90 lab=q}
C {lab_pin.sym} 820 900 0 1 {name=l91 lab=vdd}
T {as M11} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l92 lab=q}
C {lab_pin.sym} 1180 900 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 1220 930 0 1 {name=l94 lab=sq}
C {lab_pin.sym} 1220 900 0 1 {name=l95 lab=vss}
T {as M11} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l96 lab=sq}
C {lab_pin.sym} 1580 900 0 0 {name=l97 lab=q_b}
C {lab_pin.sym} 1620 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l99 lab=vss}
T {as M11} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 2020 930 0 1 {name=l102 lab=q_b}
C {lab_pin.sym} 2020 900 0 1 {name=l103 lab=vdd}
T {as M11} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l105 lab=q}
C {lab_pin.sym} 20 1230 0 1 {name=l106 lab=q_b}
C {lab_pin.sym} 20 1200 0 1 {name=l107 lab=vdd}
T {as M11} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l108 lab=q_b}
C {lab_pin.sym} 380 1200 0 0 {name=l109 lab=sp}
C {lab_pin.sym} 420 1230 0 1 {name=l110 lab=sr}
C {lab_pin.sym} 420 1200 0 1 {name=l111 lab=vss}
T {as M11} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l112 lab=sr}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=q}
C {lab_pin.sym} 820 1230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l115 lab=vss}
T {as M11} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l116 lab=xp}
C {lab_pin.sym} 1200 1230 0 1 {name=l117 lab=vss}
T {0.73 pF integration cap on xp, sets the noise} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l118 lab=xn}
C {lab_pin.sym} 1600 1230 0 1 {name=l119 lab=vss}
T {as C1} 1660 1140 0 0 0.2 0.2 {}
