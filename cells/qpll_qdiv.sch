v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qpll_qdiv} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=clk_p}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=clk_n}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=ibias_cml}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=i_p}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=i_n}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=q_p}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=q_n}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA1
l=0.5u
w=112u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {28 x reference, 1.9 mA a latch at tt} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA2a
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA2b
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MA2c
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l19 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MA2d
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MA3a
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l25 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l27 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MA3b
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l29 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l31 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l32 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA3c
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 2 0 {name=l33 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 330 2 0 {name=l35 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 20 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MA3d
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 2 0 {name=l37 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 420 330 2 0 {name=l39 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 420 300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MA4a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 2 0 {name=l41 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MA4b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l45 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l47 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l48 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MA4c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l49 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l51 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l52 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MA4d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l53 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l55 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l56 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MA5a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l57 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l59 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l60 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MA5b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l61 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l63 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l64 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MA5c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l65 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 20 630 2 0 {name=l67 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 20 600 2 0 {name=l68 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MA5d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 2 0 {name=l69 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 420 630 2 0 {name=l71 sig_type=std_logic lab=trackA}
C {devices/lab_pin.sym} 420 600 2 0 {name=l72 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MA6a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 2 0 {name=l73 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 820 630 2 0 {name=l75 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 820 600 2 0 {name=l76 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MA6b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MA6c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l81 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l83 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l84 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MA6d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l85 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l86 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l87 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l88 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MA7a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 2 0 {name=l89 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l90 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 2420 630 2 0 {name=l91 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l92 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MA7b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l93 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l94 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l95 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l96 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MA7c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 2 0 {name=l97 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 20 930 2 0 {name=l99 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 20 900 2 0 {name=l100 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MA7d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 2 0 {name=l101 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 380 900 0 0 {name=l102 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 420 930 2 0 {name=l103 sig_type=std_logic lab=holdA}
C {devices/lab_pin.sym} 420 900 2 0 {name=l104 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RA1
w=2u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 870 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 930 2 0 {name=l106 sig_type=std_logic lab=i_p}
T {425 ohm, hold gain above 2 with 0.5 V swing} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RA2
w=2u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 870 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 930 2 0 {name=l108 sig_type=std_logic lab=i_n}
T {425 ohm, hold gain above 2 with 0.5 V swing} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MB1
l=0.5u
w=112u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l109 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l110 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l112 sig_type=std_logic lab=vss}
T {28 x reference, 1.9 mA a latch at tt} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MB2a
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l113 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l114 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l115 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l116 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MB2b
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 2 0 {name=l117 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l118 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2420 930 2 0 {name=l119 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 2420 900 2 0 {name=l120 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MB2c
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 870 2 0 {name=l121 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l122 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2820 930 2 0 {name=l123 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 2820 900 2 0 {name=l124 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 2860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB2d
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l125 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l126 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l127 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l128 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MB3a
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l129 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l130 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l131 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l132 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MB3b
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l133 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l134 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l135 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l136 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MB3c
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l137 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l138 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l139 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l140 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MB3d
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l141 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l143 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l144 sig_type=std_logic lab=vss}
T {32u in all, low VGS leaves the tail 0.2 V at slow} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MB4a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l145 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l146 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l147 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l148 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MB4b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1170 2 0 {name=l149 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l150 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2420 1230 2 0 {name=l151 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 2420 1200 2 0 {name=l152 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MB4c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1170 2 0 {name=l153 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l154 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 2820 1230 2 0 {name=l155 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 2820 1200 2 0 {name=l156 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 2860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MB4d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l157 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l158 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l159 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l160 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MB5a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l161 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l162 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l163 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 420 1500 2 0 {name=l164 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MB5b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1470 2 0 {name=l165 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l166 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 820 1530 2 0 {name=l167 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 820 1500 2 0 {name=l168 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MB5c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l169 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l170 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l171 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l172 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MB5d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1470 2 0 {name=l173 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l174 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1620 1530 2 0 {name=l175 sig_type=std_logic lab=trackB}
C {devices/lab_pin.sym} 1620 1500 2 0 {name=l176 sig_type=std_logic lab=vss}
T {16u in all, track pair, same as hold pair} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MB6a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1470 2 0 {name=l177 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l178 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2020 1530 2 0 {name=l179 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 2020 1500 2 0 {name=l180 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MB6b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1470 2 0 {name=l181 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l182 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2420 1530 2 0 {name=l183 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 2420 1500 2 0 {name=l184 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MB6c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1470 2 0 {name=l185 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l186 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2820 1530 2 0 {name=l187 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 2820 1500 2 0 {name=l188 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 2860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MB6d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l189 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l190 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l191 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l192 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MB7a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l193 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l194 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l195 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 420 1800 2 0 {name=l196 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MB7b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l197 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l198 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l199 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 820 1800 2 0 {name=l200 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MB7c
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l201 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l202 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l203 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l204 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 1260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MB7d
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1770 2 0 {name=l205 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l206 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1620 1830 2 0 {name=l207 sig_type=std_logic lab=holdB}
C {devices/lab_pin.sym} 1620 1800 2 0 {name=l208 sig_type=std_logic lab=vss}
T {16u in all, hold pair, loop gain above 1} 1660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RB1
w=2u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 1770 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 1830 2 0 {name=l210 sig_type=std_logic lab=q_p}
T {425 ohm, hold gain above 2 with 0.5 V swing} 2060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=RB2
w=2u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 1770 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 1830 2 0 {name=l212 sig_type=std_logic lab=q_n}
T {425 ohm, hold gain above 2 with 0.5 V swing} 2460 1840 0 0 0.2 0.2 {}
