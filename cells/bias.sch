v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up and power-down} 0 -700 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vn}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {diode unit 2/2, long L for a low Vt at 1.08 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=vn}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=vr}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=vss}
T {four units of M1 (K = 4) over R1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=vn}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vdd}
T {PMOS mirror 4/2, about 0.6 V source-gate} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=vp}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdd}
T {PMOS diode, as M3} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l23 lab=vr}
C {lab_pin.sym} 1600 30 0 1 {name=l24 lab=vss}
T {rppd 0.5 x 40 um, about 20 kOhm, sets 10 uA at the outputs} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=ib1}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=vss}
T {outputs, two units of M1 each} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=ib2}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
T {as M5} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=sup}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=st}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=vn}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=vdd}
T {start-up injector 0.5/2, weak to keep the overshoot near 2x} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=sup}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=vdd}
T {cuts the injector path in power-down} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vp}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=st}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
T {mirrors the core current onto st. Once running it holds st at vdd, so the start-up branch carries no current} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l45 lab=st}
C {lab_pin.sym} 1600 330 0 1 {name=l46 lab=vss}
T {150 fF keeps st low through a supply ramp until the core runs} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l47 lab=st}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 2020 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l50 lab=vss}
T {clears st in power-down so that every release starts again} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vn}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l54 lab=vss}
T {power-down: NMOS gates to vss} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=pd_b}
C {lab_pin.sym} 420 630 0 1 {name=l57 lab=vp}
C {lab_pin.sym} 420 600 0 1 {name=l58 lab=vdd}
T {power-down: PMOS gates to vdd} 460 540 0 0 0.2 0.2 {}
