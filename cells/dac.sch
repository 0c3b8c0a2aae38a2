v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=gp}
C {iopin.sym} -400 -575 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 -550 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -525 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=vrefn}
C {ipin.sym} -400 -475 0 0 {name=p6 lab=d_pre}
C {ipin.sym} -400 -450 0 0 {name=p7 lab=d_pre_b}
C {ipin.sym} -400 -425 0 0 {name=p8 lab=d_t2v}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=d_t2v_b}
C {ipin.sym} -400 -375 0 0 {name=p10 lab=d_b2v}
C {ipin.sym} -400 -350 0 0 {name=p11 lab=d_b2v_b}
C {ipin.sym} -400 -325 0 0 {name=p12 lab=d_sh}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=d_sh_b}
C {ipin.sym} -400 -275 0 0 {name=p14 lab=d_in}
C {ipin.sym} -400 -250 0 0 {name=p15 lab=d_in_b}
C {ipin.sym} -400 -225 0 0 {name=p16 lab=d_x}
C {ipin.sym} -400 -200 0 0 {name=p17 lab=d_x_b}
C {ipin.sym} -400 -175 0 0 {name=p18 lab=d_b1v}
C {ipin.sym} -400 -150 0 0 {name=p19 lab=d_b1v_b}
C {iopin.sym} -400 -125 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p21 lab=vss}
T {two-capacitor DAC, both sides} -400 -680 0 0 0.35 0.35 {}
T {C1 and C2 are four 750 fF units each, drawn as separate} -200 -560 0 0 0.2 0.2 {}
T {instances so that every unit takes its own mismatch draw.} -200 -540 0 0 0.2 0.2 {}
T {The PLUS plate sits on the floating bottom nodes b1, b2, whose} -200 -520 0 0 0.2 0.2 {}
T {parasitic moves the share ratio. The MINUS plate with the larger} -200 -500 0 0 0.2 0.2 {}
T {parasitic faces VCM or the VG, where its charge never changes.} -200 -480 0 0 0.2 0.2 {}
T {P side} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1p0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l22 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 0 -270 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C2p0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l24 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 400 -270 0 1 {name=l25 sig_type=std_logic lab=t2p}
C {sg13g2_pr/cap_cmim.sym} 80 -300 0 0 {name=C1p1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l26 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 80 -270 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=C2p1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l28 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 480 -270 0 1 {name=l29 sig_type=std_logic lab=t2p}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=C1p2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 1 {name=l30 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 160 -270 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=C2p2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 1 {name=l32 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 560 -270 0 1 {name=l33 sig_type=std_logic lab=t2p}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=C1p3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l34 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 240 -270 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 640 -300 0 0 {name=C2p3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l36 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 640 -270 0 1 {name=l37 sig_type=std_logic lab=t2p}
T {C1 3 pF, top on VCM for good} 0 -240 0 0 0.2 0.2 {}
T {C2 3 pF, 0.5 V precharge gives FS/4 first step} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPprep l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l38 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 20 -130 0 1 {name=l39 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 -100 0 0 {name=l40 sig_type=std_logic lab=d_pre_b}
C {lab_pin.sym} 20 -100 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {precharge to VREFP, full overdrive} -20 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPdump l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l42 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 520 -130 0 1 {name=l43 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {dummy, gives b1 the junctions of b2} 480 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNt2vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l46 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 20 130 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 100 0 0 {name=l48 sig_type=std_logic lab=d_t2v}
C {lab_pin.sym} 20 100 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MPt2vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 130 0 1 {name=l50 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 180 70 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 140 100 0 0 {name=l52 sig_type=std_logic lab=d_t2v_b}
C {lab_pin.sym} 180 100 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {mid-rail, L 0.3u for lower Vt at ss_cold} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNb2vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l54 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 520 130 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 100 0 0 {name=l56 sig_type=std_logic lab=d_b2v}
C {lab_pin.sym} 520 100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=MPb2vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 130 0 1 {name=l58 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 680 70 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 100 0 0 {name=l60 sig_type=std_logic lab=d_b2v_b}
C {lab_pin.sym} 680 100 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {dump return, about 0.5k at ss_cold} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNshp l=0.2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l62 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 20 330 0 1 {name=l63 sig_type=std_logic lab=b2p}
C {lab_pin.sym} -20 300 0 0 {name=l64 sig_type=std_logic lab=d_sh}
C {lab_pin.sym} 20 300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MPshp l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 1 {name=l66 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 180 270 0 1 {name=l67 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 140 300 0 0 {name=l68 sig_type=std_logic lab=d_sh_b}
C {lab_pin.sym} 180 300 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {share, short L, its channel charge sets the share error} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNb1vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l70 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 520 330 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 300 0 0 {name=l72 sig_type=std_logic lab=d_b1v}
C {lab_pin.sym} 520 300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=MPb1vp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l74 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 680 270 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 300 0 0 {name=l76 sig_type=std_logic lab=d_b1v_b}
C {lab_pin.sym} 680 300 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {C1 reset, twin of b2v for equal junctions} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNinp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l78 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 20 530 0 1 {name=l79 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 500 0 0 {name=l80 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 20 500 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=MPinp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 530 0 1 {name=l82 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 180 470 0 1 {name=l83 sig_type=std_logic lab=gp}
C {lab_pin.sym} 140 500 0 0 {name=l84 sig_type=std_logic lab=d_in_b}
C {lab_pin.sym} 180 500 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {in-line VG switch, twin of the cross one} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MNxp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l86 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 520 530 0 1 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 500 0 0 {name=l88 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 520 500 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 500 0 0 {name=MPxp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 530 0 1 {name=l90 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 680 470 0 1 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 500 0 0 {name=l92 sig_type=std_logic lab=d_x_b}
C {lab_pin.sym} 680 500 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {cross VG switch, matched injection} 480 550 0 0 0.2 0.2 {}
T {N side} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C1n0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l94 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1400 -270 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=C2n0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l96 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1800 -270 0 1 {name=l97 sig_type=std_logic lab=t2n}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=C1n1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l98 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1480 -270 0 1 {name=l99 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1880 -300 0 0 {name=C2n1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l100 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1880 -270 0 1 {name=l101 sig_type=std_logic lab=t2n}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 0 {name=C1n2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 1 {name=l102 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1560 -270 0 1 {name=l103 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=C2n2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 1 {name=l104 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1960 -270 0 1 {name=l105 sig_type=std_logic lab=t2n}
C {sg13g2_pr/cap_cmim.sym} 1640 -300 0 0 {name=C1n3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l106 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1640 -270 0 1 {name=l107 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 2040 -300 0 0 {name=C2n3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 -330 0 1 {name=l108 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 2040 -270 0 1 {name=l109 sig_type=std_logic lab=t2n}
T {C1 3 pF, top on VCM for good} 1400 -240 0 0 0.2 0.2 {}
T {C2 3 pF, 0.5 V precharge gives FS/4 first step} 1800 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNpren l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l110 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1420 -70 0 1 {name=l111 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1380 -100 0 0 {name=l112 sig_type=std_logic lab=d_pre}
C {lab_pin.sym} 1420 -100 0 1 {name=l113 sig_type=std_logic lab=vss}
T {precharge to VREFN, full overdrive} 1380 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MNdumn l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l114 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1920 -70 0 1 {name=l115 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1880 -100 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -100 0 1 {name=l117 sig_type=std_logic lab=vss}
T {dummy, gives b1 the junctions of b2} 1880 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNt2vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l118 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1420 130 0 1 {name=l119 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 100 0 0 {name=l120 sig_type=std_logic lab=d_t2v}
C {lab_pin.sym} 1420 100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=MPt2vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l122 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1580 70 0 1 {name=l123 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1540 100 0 0 {name=l124 sig_type=std_logic lab=d_t2v_b}
C {lab_pin.sym} 1580 100 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {mid-rail, L 0.3u for lower Vt at ss_cold} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MNb2vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l126 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1920 130 0 1 {name=l127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1880 100 0 0 {name=l128 sig_type=std_logic lab=d_b2v}
C {lab_pin.sym} 1920 100 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 100 0 0 {name=MPb2vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 130 0 1 {name=l130 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 2080 70 0 1 {name=l131 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 100 0 0 {name=l132 sig_type=std_logic lab=d_b2v_b}
C {lab_pin.sym} 2080 100 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {dump return, about 0.5k at ss_cold} 1880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNshn l=0.2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l134 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1420 330 0 1 {name=l135 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1380 300 0 0 {name=l136 sig_type=std_logic lab=d_sh}
C {lab_pin.sym} 1420 300 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MPshn l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l138 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1580 270 0 1 {name=l139 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1540 300 0 0 {name=l140 sig_type=std_logic lab=d_sh_b}
C {lab_pin.sym} 1580 300 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {share, short L, its channel charge sets the share error} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MNb1vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l142 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1920 330 0 1 {name=l143 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1880 300 0 0 {name=l144 sig_type=std_logic lab=d_b1v}
C {lab_pin.sym} 1920 300 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 300 0 0 {name=MPb1vn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 330 0 1 {name=l146 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2080 270 0 1 {name=l147 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 300 0 0 {name=l148 sig_type=std_logic lab=d_b1v_b}
C {lab_pin.sym} 2080 300 0 1 {name=l149 sig_type=std_logic lab=vdd}
T {C1 reset, twin of b2v for equal junctions} 1880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNinn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l150 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1420 530 0 1 {name=l151 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1380 500 0 0 {name=l152 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 1420 500 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MPinn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l154 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1580 470 0 1 {name=l155 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1540 500 0 0 {name=l156 sig_type=std_logic lab=d_in_b}
C {lab_pin.sym} 1580 500 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {in-line VG switch, twin of the cross one} 1380 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MNxn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l158 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1920 530 0 1 {name=l159 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1880 500 0 0 {name=l160 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 1920 500 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 500 0 0 {name=MPxn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 530 0 1 {name=l162 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 2080 470 0 1 {name=l163 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2040 500 0 0 {name=l164 sig_type=std_logic lab=d_x_b}
C {lab_pin.sym} 2080 500 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {cross VG switch, matched injection} 1880 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -310 0 1 {name=l166 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 3100 -310 0 1 {name=l167 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 3200 -310 0 1 {name=l168 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 3300 -310 0 1 {name=l169 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 3400 -310 0 1 {name=l170 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 3500 -310 0 1 {name=l171 sig_type=std_logic lab=t2n}
