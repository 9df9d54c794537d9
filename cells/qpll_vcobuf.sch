v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qpll_vcobuf} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=tank_p}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=ibias_cml}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=clk_p}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=clk_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {68 uA at tt from the bias (a third of the 204.8 uA line), mirror reference} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.5u
w=112u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {28 x reference, 1.9 mA tail at tt} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2a
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2b
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2c
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2d
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2e
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 2 0 {name=l25 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 330 2 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2f
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 2 0 {name=l29 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 420 330 2 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M2g
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 2 0 {name=l33 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 820 330 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M2h
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l37 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M3a
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l41 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M3b
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l45 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l48 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3c
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l49 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M3d
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 2 0 {name=l53 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 630 2 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 600 2 0 {name=l56 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M3e
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 2 0 {name=l57 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 820 630 2 0 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 600 2 0 {name=l60 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M3f
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l61 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l64 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M3g
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l65 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l68 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M3h
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l69 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l72 sig_type=std_logic lab=vss}
T {12.8 um2 in eight for 1.4 mV offset, sets the clock duty cycle} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1
w=8u
l=15u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 870 2 0 {name=l73 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 930 2 0 {name=l74 sig_type=std_logic lab=clk_n}
T {500 ohm for swing at 70 % of the line, 120 um2 so that the loads match to 0.3 %} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R2
w=8u
l=15u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 870 2 0 {name=l75 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 930 2 0 {name=l76 sig_type=std_logic lab=clk_p}
T {500 ohm for swing at 70 % of the line, 120 um2 so that the loads match to 0.3 %} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R3
w=4u
l=0.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 870 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 930 2 0 {name=l78 sig_type=std_logic lab=top}
T {70 ohm shift holds the clock common mode near 0.75 V} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1
w=14u
l=14u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 870 2 0 {name=l79 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1200 930 2 0 {name=l80 sig_type=std_logic lab=in_p}
T {300 fF coupling, gate swing 0.72 of the tank} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C2
w=14u
l=14u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 870 2 0 {name=l81 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1600 930 2 0 {name=l82 sig_type=std_logic lab=in_n}
T {300 fF coupling, gate swing 0.72 of the tank} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 870 2 0 {name=l83 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 2000 930 2 0 {name=l84 sig_type=std_logic lab=in_p}
T {10 kohm, corner below 50 MHz} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1170 2 0 {name=l85 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 0 1230 2 0 {name=l86 sig_type=std_logic lab=in_n}
T {10 kohm, corner below 50 MHz} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R6
w=0.5u
l=14u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 1170 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1230 2 0 {name=l88 sig_type=std_logic lab=vgate}
T {divider for 0.7 vdd at the gates} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R7
w=0.5u
l=32u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 1170 2 0 {name=l89 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 800 1230 2 0 {name=l90 sig_type=std_logic lab=vss}
T {divider for 0.7 vdd at the gates} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C3
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1170 2 0 {name=l91 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1200 1230 2 0 {name=l92 sig_type=std_logic lab=vss}
T {0.6 pF keeps the gate bias quiet} 1260 1240 0 0 0.2 0.2 {}
