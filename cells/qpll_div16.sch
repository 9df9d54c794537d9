v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=fb_tap}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=div_rst}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=fb_clk}
T {Reset inverter} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPRST
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=div_rst}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static control} 80 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNRST
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=div_rst}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static control} 440 45 0 0 0.2 0.2 {}
T {Divide-by-two stage 1} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPS11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=S1_a}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {speed at 2.6 GHz, slow corner} 80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=MPS12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 170 0 1 {name=l13 sig_type=std_logic lab=S1_a}
C {devices/lab_pin.sym} 440 200 0 0 {name=l14 sig_type=std_logic lab=fb_tap}
C {devices/lab_pin.sym} 480 230 0 1 {name=l15 sig_type=std_logic lab=S1_x}
C {devices/lab_pin.sym} 480 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {speed at 2.6 GHz, slow corner} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=MPS13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 840 230 0 1 {name=l19 sig_type=std_logic lab=S1_x}
C {devices/lab_pin.sym} 840 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {clear only, no fight} 800 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=MNS11
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l21 sig_type=std_logic lab=S1_x}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l22 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l23 sig_type=std_logic lab=S1_e}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {speed at 2.6 GHz, slow corner} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MNS12
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l25 sig_type=std_logic lab=S1_e}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {opens the pull-down during clear} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MPS14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l30 sig_type=std_logic lab=fb_tap}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l31 sig_type=std_logic lab=S1_y}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {speed at 2.6 GHz, slow corner} 1880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 200 0 0 {name=MNS13
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l33 sig_type=std_logic lab=S1_y}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l34 sig_type=std_logic lab=S1_x}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l35 sig_type=std_logic lab=S1_f}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {speed at 2.6 GHz, slow corner} 2240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=MNS14
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 170 0 1 {name=l37 sig_type=std_logic lab=S1_f}
C {devices/lab_pin.sym} 2600 200 0 0 {name=l38 sig_type=std_logic lab=fb_tap}
C {devices/lab_pin.sym} 2640 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {speed at 2.6 GHz, slow corner} 2600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 200 0 0 {name=MPS15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l42 sig_type=std_logic lab=S1_y}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l43 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 3000 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {speed at 2.6 GHz, slow corner} 2960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 200 0 0 {name=MNS15
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 170 0 1 {name=l45 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l46 sig_type=std_logic lab=fb_tap}
C {devices/lab_pin.sym} 3360 230 0 1 {name=l47 sig_type=std_logic lab=S1_g}
C {devices/lab_pin.sym} 3360 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {speed at 2.6 GHz, slow corner} 3320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=MNS16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l49 sig_type=std_logic lab=S1_g}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l50 sig_type=std_logic lab=S1_y}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {speed at 2.6 GHz, slow corner} 3680 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 200 0 0 {name=MPS16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 200 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 4080 230 0 1 {name=l55 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 4080 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {holds out high during clear} 4040 245 0 0 0.2 0.2 {}
T {Stage 1 buffer} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l58 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 120 430 0 1 {name=l59 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 120 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {isolates the dynamic node} 80 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 370 0 1 {name=l61 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 440 400 0 0 {name=l62 sig_type=std_logic lab=s1_q}
C {devices/lab_pin.sym} 480 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {isolates the dynamic node} 440 445 0 0 0.2 0.2 {}
T {Divide-by-two stage 2} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPS21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l66 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 120 630 0 1 {name=l67 sig_type=std_logic lab=S2_a}
C {devices/lab_pin.sym} 120 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 80 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MPS22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 570 0 1 {name=l69 sig_type=std_logic lab=S2_a}
C {devices/lab_pin.sym} 440 600 0 0 {name=l70 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 480 630 0 1 {name=l71 sig_type=std_logic lab=S2_x}
C {devices/lab_pin.sym} 480 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=MPS23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l74 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 840 630 0 1 {name=l75 sig_type=std_logic lab=S2_x}
C {devices/lab_pin.sym} 840 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clear only, no fight} 800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 600 0 0 {name=MNS21
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l77 sig_type=std_logic lab=S2_x}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l78 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l79 sig_type=std_logic lab=S2_e}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MNS22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l81 sig_type=std_logic lab=S2_e}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l82 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {opens the pull-down during clear} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=MPS24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l86 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l87 sig_type=std_logic lab=S2_y}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 1880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 600 0 0 {name=MNS23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 570 0 1 {name=l89 sig_type=std_logic lab=S2_y}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l90 sig_type=std_logic lab=S2_x}
C {devices/lab_pin.sym} 2280 630 0 1 {name=l91 sig_type=std_logic lab=S2_f}
C {devices/lab_pin.sym} 2280 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 600 0 0 {name=MNS24
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 570 0 1 {name=l93 sig_type=std_logic lab=S2_f}
C {devices/lab_pin.sym} 2600 600 0 0 {name=l94 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 2640 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2600 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 600 0 0 {name=MPS25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l98 sig_type=std_logic lab=S2_y}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l99 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 3000 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 2960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 600 0 0 {name=MNS25
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 570 0 1 {name=l101 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l102 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 3360 630 0 1 {name=l103 sig_type=std_logic lab=S2_g}
C {devices/lab_pin.sym} 3360 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3320 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=MNS26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l105 sig_type=std_logic lab=S2_g}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l106 sig_type=std_logic lab=S2_y}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3680 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 600 0 0 {name=MPS26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 570 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 600 0 0 {name=l110 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 4080 630 0 1 {name=l111 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 4080 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {holds out high during clear} 4040 645 0 0 0.2 0.2 {}
T {Stage 2 buffer} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MPB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 770 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 800 0 0 {name=l114 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 120 830 0 1 {name=l115 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 120 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {isolates the dynamic node} 80 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 0 {name=MNB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 770 0 1 {name=l117 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 440 800 0 0 {name=l118 sig_type=std_logic lab=s2_q}
C {devices/lab_pin.sym} 480 830 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 800 0 1 {name=l120 sig_type=std_logic lab=vss}
T {isolates the dynamic node} 440 845 0 0 0.2 0.2 {}
T {Divide-by-two stage 3} 0 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPS31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l122 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l123 sig_type=std_logic lab=S3_a}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 80 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MPS32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 970 0 1 {name=l125 sig_type=std_logic lab=S3_a}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l126 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l127 sig_type=std_logic lab=S3_x}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 0 {name=MPS33
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 970 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l130 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l131 sig_type=std_logic lab=S3_x}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {clear only, no fight} 800 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1000 0 0 {name=MNS31
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l133 sig_type=std_logic lab=S3_x}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l134 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l135 sig_type=std_logic lab=S3_e}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1000 0 0 {name=MNS32
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l137 sig_type=std_logic lab=S3_e}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l138 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
T {opens the pull-down during clear} 1520 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1000 0 0 {name=MPS34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l142 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l143 sig_type=std_logic lab=S3_y}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 1880 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1000 0 0 {name=MNS33
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 970 0 1 {name=l145 sig_type=std_logic lab=S3_y}
C {devices/lab_pin.sym} 2240 1000 0 0 {name=l146 sig_type=std_logic lab=S3_x}
C {devices/lab_pin.sym} 2280 1030 0 1 {name=l147 sig_type=std_logic lab=S3_f}
C {devices/lab_pin.sym} 2280 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1000 0 0 {name=MNS34
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 970 0 1 {name=l149 sig_type=std_logic lab=S3_f}
C {devices/lab_pin.sym} 2600 1000 0 0 {name=l150 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 2640 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2600 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 1000 0 0 {name=MPS35
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 1000 0 0 {name=l154 sig_type=std_logic lab=S3_y}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l155 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 3000 1000 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 2960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 1000 0 0 {name=MNS35
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 970 0 1 {name=l157 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l158 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 3360 1030 0 1 {name=l159 sig_type=std_logic lab=S3_g}
C {devices/lab_pin.sym} 3360 1000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 0 0 {name=MNS36
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 970 0 1 {name=l161 sig_type=std_logic lab=S3_g}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l162 sig_type=std_logic lab=S3_y}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3680 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 1000 0 0 {name=MPS36
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 970 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 1000 0 0 {name=l166 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 4080 1030 0 1 {name=l167 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 4080 1000 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {holds out high during clear} 4040 1045 0 0 0.2 0.2 {}
T {Stage 3 buffer} 0 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MPB3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l170 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l171 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {isolates the dynamic node} 80 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MNB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l173 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l174 sig_type=std_logic lab=s3_q}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {isolates the dynamic node} 440 1245 0 0 0.2 0.2 {}
T {Divide-by-two stage 4} 0 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPS41
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l178 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l179 sig_type=std_logic lab=S4_a}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 80 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1400 0 0 {name=MPS42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l181 sig_type=std_logic lab=S4_a}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l182 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l183 sig_type=std_logic lab=S4_x}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 440 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1400 0 0 {name=MPS43
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l186 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l187 sig_type=std_logic lab=S4_x}
C {devices/lab_pin.sym} 840 1400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {clear only, no fight} 800 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1400 0 0 {name=MNS41
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l189 sig_type=std_logic lab=S4_x}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l190 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l191 sig_type=std_logic lab=S4_e}
C {devices/lab_pin.sym} 1200 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=MNS42
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 1370 0 1 {name=l193 sig_type=std_logic lab=S4_e}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l194 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 1400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {opens the pull-down during clear} 1520 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=MPS44
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l198 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l199 sig_type=std_logic lab=S4_y}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 1880 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1400 0 0 {name=MNS43
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 1370 0 1 {name=l201 sig_type=std_logic lab=S4_y}
C {devices/lab_pin.sym} 2240 1400 0 0 {name=l202 sig_type=std_logic lab=S4_x}
C {devices/lab_pin.sym} 2280 1430 0 1 {name=l203 sig_type=std_logic lab=S4_f}
C {devices/lab_pin.sym} 2280 1400 0 1 {name=l204 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1400 0 0 {name=MNS44
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 1370 0 1 {name=l205 sig_type=std_logic lab=S4_f}
C {devices/lab_pin.sym} 2600 1400 0 0 {name=l206 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 2640 1430 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 2600 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 1400 0 0 {name=MPS45
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 1400 0 0 {name=l210 sig_type=std_logic lab=S4_y}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l211 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 3000 1400 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {toggles at 600 MHz or less} 2960 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 1400 0 0 {name=MNS45
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 1370 0 1 {name=l213 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 3320 1400 0 0 {name=l214 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 3360 1430 0 1 {name=l215 sig_type=std_logic lab=S4_g}
C {devices/lab_pin.sym} 3360 1400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3320 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1400 0 0 {name=MNS46
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1370 0 1 {name=l217 sig_type=std_logic lab=S4_g}
C {devices/lab_pin.sym} 3680 1400 0 0 {name=l218 sig_type=std_logic lab=S4_y}
C {devices/lab_pin.sym} 3720 1430 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1400 0 1 {name=l220 sig_type=std_logic lab=vss}
T {toggles at 600 MHz or less} 3680 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 1400 0 0 {name=MPS46
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 1370 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4040 1400 0 0 {name=l222 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 4080 1430 0 1 {name=l223 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 4080 1400 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {holds out high during clear} 4040 1445 0 0 0.2 0.2 {}
T {Stage 4 buffer} 0 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MPB4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l226 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l227 sig_type=std_logic lab=fb_n1}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {isolates the dynamic node} 80 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1600 0 0 {name=MNB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l229 sig_type=std_logic lab=fb_n1}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l230 sig_type=std_logic lab=s4_q}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l232 sig_type=std_logic lab=vss}
T {isolates the dynamic node} 440 1645 0 0 0.2 0.2 {}
T {Output buffer, low during reset} 0 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=MPO1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l234 sig_type=std_logic lab=fb_n1}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l235 sig_type=std_logic lab=fb_n2}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {qpll_refbuf's input inverter, so both PFD inputs have one driver} 80 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=MNO1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1770 0 1 {name=l237 sig_type=std_logic lab=fb_n2}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l238 sig_type=std_logic lab=fb_n1}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l240 sig_type=std_logic lab=vss}
T {qpll_refbuf's input inverter, so both PFD inputs have one driver} 440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1800 0 0 {name=MPO2
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l242 sig_type=std_logic lab=fb_n2}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l243 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 840 1800 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {qpll_refbuf's driver: the PFD's dynamic flops time by edge rate, so fb_clk gets ref_clk's edge} 800 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1800 0 0 {name=MNO2
l=0.13u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l245 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l246 sig_type=std_logic lab=fb_n2}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l248 sig_type=std_logic lab=vss}
T {qpll_refbuf's driver: the PFD's dynamic flops time by edge rate, so fb_clk gets ref_clk's edge} 1160 1845 0 0 0.2 0.2 {}
