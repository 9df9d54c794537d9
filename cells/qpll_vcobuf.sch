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
T {50 uA from the bias, mirror reference} 60 40 0 0 0.2 0.2 {}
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
T {28 x reference, 1.4 mA tail} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2a
l=0.2u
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
T {3.2 um2 in four, sets the clock duty cycle} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2b
l=0.2u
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
T {3.2 um2 in four, sets the clock duty cycle} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2c
l=0.2u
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
T {3.2 um2 in four, sets the clock duty cycle} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2d
l=0.2u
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
T {3.2 um2 in four, sets the clock duty cycle} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3a
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 2 0 {name=l25 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 20 330 2 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {3.2 um2 in four, sets the clock duty cycle} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3b
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 2 0 {name=l29 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 330 2 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {3.2 um2 in four, sets the clock duty cycle} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3c
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 2 0 {name=l33 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 820 330 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {3.2 um2 in four, sets the clock duty cycle} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M3d
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l37 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {3.2 um2 in four, sets the clock duty cycle} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R1
w=2u
l=2.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l41 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l42 sig_type=std_logic lab=clk_n}
T {400 ohm, steep clock edges into the divider} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R2
w=2u
l=2.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 270 2 0 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2000 330 2 0 {name=l44 sig_type=std_logic lab=clk_p}
T {400 ohm, steep clock edges into the divider} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3
w=4u
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 570 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 630 2 0 {name=l46 sig_type=std_logic lab=top}
T {120 ohm shift sets the clock common mode near 0.75 V} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1
w=8u
l=8u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 400 570 2 0 {name=l47 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 400 630 2 0 {name=l48 sig_type=std_logic lab=in_p}
T {100 fF coupling, tank common mode blocked} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C2
w=8u
l=8u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 800 570 2 0 {name=l49 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 800 630 2 0 {name=l50 sig_type=std_logic lab=in_n}
T {100 fF coupling, tank common mode blocked} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 570 2 0 {name=l51 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l52 sig_type=std_logic lab=in_p}
T {10 kohm, corner at 160 MHz} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 570 2 0 {name=l53 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1600 630 2 0 {name=l54 sig_type=std_logic lab=in_n}
T {10 kohm, corner at 160 MHz} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R6
w=0.5u
l=14u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 570 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 630 2 0 {name=l56 sig_type=std_logic lab=vgate}
T {divider for 0.7 vdd at the gates} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R7
w=0.5u
l=32u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 870 2 0 {name=l57 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 0 930 2 0 {name=l58 sig_type=std_logic lab=vss}
T {divider for 0.7 vdd at the gates} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C3
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 400 870 2 0 {name=l59 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 400 930 2 0 {name=l60 sig_type=std_logic lab=vss}
T {0.6 pF keeps the gate bias quiet} 460 940 0 0 0.2 0.2 {}
