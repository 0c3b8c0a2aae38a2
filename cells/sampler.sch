v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vinp}
C {iopin.sym} -400 -575 0 0 {name=p2 lab=vinn}
C {iopin.sym} -400 -550 0 0 {name=p3 lab=gp}
C {iopin.sym} -400 -525 0 0 {name=p4 lab=gn}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -475 0 0 {name=p6 lab=s_trk}
C {ipin.sym} -400 -450 0 0 {name=p7 lab=s_trk_b}
C {ipin.sym} -400 -425 0 0 {name=p8 lab=s_trke}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=s_trke_b}
C {ipin.sym} -400 -375 0 0 {name=p10 lab=s_xf}
C {ipin.sym} -400 -350 0 0 {name=p11 lab=s_xf_b}
C {ipin.sym} -400 -325 0 0 {name=p12 lab=s_xfe}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=s_xfe_b}
C {iopin.sym} -400 -275 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p15 lab=vss}
T {input sampler, both sides} -400 -680 0 0 0.35 0.35 {}
T {Cs tracks for 19 cycles, so the input switch Ron sets distortion,} -200 -560 0 0 0.2 0.2 {}
T {not settling. The top-plate switch opens on the early phase and} -200 -540 0 0 0.2 0.2 {}
T {defines the sample. Cs uses eight 22.33 um units, 0.27 % over the} -200 -520 0 0 0.2 0.2 {}
T {units of C1 and C2, for the charge its wiring takes from a transfer.} -200 -500 0 0 0.2 0.2 {}
T {P side} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Csp0 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l16 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 0 -270 0 1 {name=l17 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 80 -300 0 0 {name=Csp1 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l18 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 80 -270 0 1 {name=l19 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=Csp2 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 1 {name=l20 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 160 -270 0 1 {name=l21 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=Csp3 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l22 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 240 -270 0 1 {name=l23 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=Csp4 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l24 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 320 -270 0 1 {name=l25 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Csp5 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l26 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 400 -270 0 1 {name=l27 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=Csp6 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l28 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 480 -270 0 1 {name=l29 sig_type=std_logic lab=tsp}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=Csp7 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 1 {name=l30 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 560 -270 0 1 {name=l31 sig_type=std_logic lab=tsp}
T {Cs 6 pF, kT/C and gain Cs/Cf = 1} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNtrkp l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l32 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=s_trk}
C {lab_pin.sym} 20 100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MPtrkp l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 130 0 1 {name=l36 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 180 70 0 1 {name=l37 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 140 100 0 0 {name=l38 sig_type=std_logic lab=s_trk_b}
C {lab_pin.sym} 180 100 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {input TG, wide for a flat Ron at ss_cold} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNtrkep l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l40 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 520 130 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 100 0 0 {name=l42 sig_type=std_logic lab=s_trke}
C {lab_pin.sym} 520 100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=MPtrkep l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 130 0 1 {name=l44 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 680 70 0 1 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 100 0 0 {name=l46 sig_type=std_logic lab=s_trke_b}
C {lab_pin.sym} 680 100 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {top to VCM, L 0.3u for Vt} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNxfp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l48 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 20 330 0 1 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=s_xf}
C {lab_pin.sym} 20 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MPxfp l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 1 {name=l52 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 180 270 0 1 {name=l53 sig_type=std_logic lab=gp}
C {lab_pin.sym} 140 300 0 0 {name=l54 sig_type=std_logic lab=s_xf_b}
C {lab_pin.sym} 180 300 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {top onto the VG, 6 pF in one cycle} -20 350 0 0 0.2 0.2 {}
T {N side} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=Csn0 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l56 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1400 -270 0 1 {name=l57 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=Csn1 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l58 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1480 -270 0 1 {name=l59 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 0 {name=Csn2 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 1 {name=l60 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1560 -270 0 1 {name=l61 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1640 -300 0 0 {name=Csn3 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l62 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1640 -270 0 1 {name=l63 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1720 -300 0 0 {name=Csn4 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l64 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1720 -270 0 1 {name=l65 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=Csn5 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l66 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1800 -270 0 1 {name=l67 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1880 -300 0 0 {name=Csn6 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l68 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1880 -270 0 1 {name=l69 sig_type=std_logic lab=tsn}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=Csn7 model=cap_cmim w=22.33u l=22.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 1 {name=l70 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1960 -270 0 1 {name=l71 sig_type=std_logic lab=tsn}
T {Cs 6 pF, kT/C and gain Cs/Cf = 1} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNtrkn l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l72 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1420 130 0 1 {name=l73 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1380 100 0 0 {name=l74 sig_type=std_logic lab=s_trk}
C {lab_pin.sym} 1420 100 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=MPtrkn l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l76 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1580 70 0 1 {name=l77 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1540 100 0 0 {name=l78 sig_type=std_logic lab=s_trk_b}
C {lab_pin.sym} 1580 100 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {input TG, wide for a flat Ron at ss_cold} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MNtrken l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l80 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 1920 130 0 1 {name=l81 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1880 100 0 0 {name=l82 sig_type=std_logic lab=s_trke}
C {lab_pin.sym} 1920 100 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 100 0 0 {name=MPtrken l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 130 0 1 {name=l84 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 2080 70 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 100 0 0 {name=l86 sig_type=std_logic lab=s_trke_b}
C {lab_pin.sym} 2080 100 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {top to VCM, L 0.3u for Vt} 1880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNxfn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l88 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 1420 330 0 1 {name=l89 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1380 300 0 0 {name=l90 sig_type=std_logic lab=s_xf}
C {lab_pin.sym} 1420 300 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MPxfn l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l92 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 1580 270 0 1 {name=l93 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1540 300 0 0 {name=l94 sig_type=std_logic lab=s_xf_b}
C {lab_pin.sym} 1580 300 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {top onto the VG, 6 pF in one cycle} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNxfe l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l96 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 520 330 0 1 {name=l97 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 480 300 0 0 {name=l98 sig_type=std_logic lab=s_xfe}
C {lab_pin.sym} 520 300 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=MPxfe l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l100 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 680 270 0 1 {name=l101 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 640 300 0 0 {name=l102 sig_type=std_logic lab=s_xfe_b}
C {lab_pin.sym} 680 300 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {bottom short, sets the input CM} 480 350 0 0 0.2 0.2 {}
