v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=gp}
C {iopin.sym} -400 -575 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 -550 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -525 0 0 {name=p4 lab=sn}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -475 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -450 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -425 0 0 {name=p8 lab=i_os}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=i_os_b}
C {ipin.sym} -400 -375 0 0 {name=p10 lab=i_rst}
C {ipin.sym} -400 -350 0 0 {name=p11 lab=i_rst_b}
C {iopin.sym} -400 -325 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p13 lab=vss}
T {integrator feedback network, both sides} -400 -680 0 0 0.35 0.35 {}
T {P side} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cfp0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 80 -300 0 0 {name=Cfp1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 -270 0 1 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=Cfp2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 1 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 160 -270 0 1 {name=l6 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=Cfp3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 240 -270 0 1 {name=l8 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=Cfp4 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 -270 0 1 {name=l10 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Cfp5 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 -270 0 1 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=Cfp6 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 480 -270 0 1 {name=l14 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=Cfp7 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 1 {name=l15 sig_type=std_logic lab=gp}
C {lab_pin.sym} 560 -270 0 1 {name=l16 sig_type=std_logic lab=outp}
T {Cf 6 pF, eight of the 750 fF units of Cs, C1 and C2} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cosp0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 -70 0 1 {name=l18 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 80 -100 0 0 {name=Cosp1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 80 -70 0 1 {name=l20 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=Cosp2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -130 0 1 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 160 -70 0 1 {name=l22 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=Cosp3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 1 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 240 -70 0 1 {name=l24 sig_type=std_logic lab=gp}
T {Cos 3 pF, top plate on the OTA input} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNosp l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 130 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l27 sig_type=std_logic lab=i_os}
C {lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MPosp l=0.3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 70 0 1 {name=l29 sig_type=std_logic lab=sp}
C {lab_pin.sym} 180 130 0 1 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 100 0 0 {name=l31 sig_type=std_logic lab=i_os_b}
C {lab_pin.sym} 180 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {offset storage, about 1 kOhm worst at 0.63 V, ss_cold} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNrstp l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 130 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 100 0 0 {name=l35 sig_type=std_logic lab=i_rst}
C {lab_pin.sym} 520 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=MPrstp l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l37 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 130 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 100 0 0 {name=l39 sig_type=std_logic lab=i_rst_b}
C {lab_pin.sym} 680 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {VG reset, 1.7 kOhm worst at 0.65 V, ss_cold} 480 150 0 0 0.2 0.2 {}
T {N side} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=Cfn0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 -270 0 1 {name=l42 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=Cfn1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 -270 0 1 {name=l44 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 0 {name=Cfn2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1560 -270 0 1 {name=l46 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1640 -300 0 0 {name=Cfn3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1640 -270 0 1 {name=l48 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1720 -300 0 0 {name=Cfn4 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l49 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1720 -270 0 1 {name=l50 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=Cfn5 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l51 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1800 -270 0 1 {name=l52 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1880 -300 0 0 {name=Cfn6 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1880 -270 0 1 {name=l54 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=Cfn7 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 1 {name=l55 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1960 -270 0 1 {name=l56 sig_type=std_logic lab=outn}
T {Cf 6 pF, eight of the 750 fF units of Cs, C1 and C2} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=Cosn0 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1400 -70 0 1 {name=l58 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1480 -100 0 0 {name=Cosn1 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1480 -70 0 1 {name=l60 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1560 -100 0 0 {name=Cosn2 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 1 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1560 -70 0 1 {name=l62 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1640 -100 0 0 {name=Cosn3 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -130 0 1 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1640 -70 0 1 {name=l64 sig_type=std_logic lab=gn}
T {Cos 3 pF, top plate on the OTA input} 1400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNosn l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 130 0 1 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 100 0 0 {name=l67 sig_type=std_logic lab=i_os}
C {lab_pin.sym} 1420 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=MPosn l=0.3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1580 130 0 1 {name=l70 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 100 0 0 {name=l71 sig_type=std_logic lab=i_os_b}
C {lab_pin.sym} 1580 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {offset storage, about 1 kOhm worst at 0.63 V, ss_cold} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MNrstn l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 130 0 1 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1880 100 0 0 {name=l75 sig_type=std_logic lab=i_rst}
C {lab_pin.sym} 1920 100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 100 0 0 {name=MPrstn l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 70 0 1 {name=l77 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2080 130 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 100 0 0 {name=l79 sig_type=std_logic lab=i_rst_b}
C {lab_pin.sym} 2080 100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {VG reset, 1.7 kOhm worst at 0.65 V, ss_cold} 1880 150 0 0 0.2 0.2 {}
T {Each NMOS keeps one wide finger, because narrow fingers raise its threshold: at 0.60 V, ss_cold,} -20 200 0 0 0.2 0.2 {}
T {12 um in two fingers gives 2.75 kOhm against 1.79 kOhm in one.} -20 220 0 0 0.2 0.2 {}
T {The reset is kept above 1 kOhm on purpose. During storage it is all that isolates Cf and Cos} 480 260 0 0 0.2 0.2 {}
T {from the OTA outputs, and at 0.23 kOhm (tt, 0.55 V) the common-mode margin there fell to 58 degrees.} 480 280 0 0 0.2 0.2 {}
T {L 0.5 um lowers the threshold, so the spread from ff_hot to ss_cold shrinks.} 480 300 0 0 0.2 0.2 {}
