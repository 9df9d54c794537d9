v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=fast_start}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ibias_cp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ibias_vco}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ibias_cml}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vrest}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vmid}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vvar}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vwin_lo}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=vwin_hi}
T {Power-down and fast-start logic} 0 -120 0 0 0.4 0.4 {}
T {Constant-gm core with start-up} 0 380 0 0 0.4 0.4 {}
T {Output mirrors} 0 1080 0 0 0.4 0.4 {}
T {Half-supply divider, RC filter and fast-start switch} 0 1580 0 0 0.4 0.4 {}
T {vrest and vmid follow half the supply, which keeps them centred in the pumps' compliance as the supply moves} 0 1620 0 0 0.25 0.25 {}
T {Unity-gain buffer of vrest} 0 2380 0 0 0.4 0.4 {}
T {Unity-gain buffer of vmid} 0 3580 0 0 0.4 0.4 {}
T {Varactor bias} 0 4780 0 0 0.4 0.4 {}
T {Window comparator references, 7, 10 and 7 units of 10 kohm} 0 5180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPDI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {logic inverter} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPDI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {logic inverter} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPFSI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {logic inverter} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNFSI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {logic inverter} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 530 2 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 500 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {mirror unit 10 uA, L 2u for accuracy} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 530 2 0 {name=l23 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 500 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {mirror unit 10 uA} 350 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN1
l=3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 2 0 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 580 500 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 530 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 2 0 {name=l28 sig_type=std_logic lab=vss}
T {strong inversion, density chosen so the current holds over corners} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN2
l=3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 2 0 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 880 500 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 920 530 2 0 {name=l31 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 920 500 2 0 {name=l32 sig_type=std_logic lab=vss}
T {K = 2 fingers of MN1} 950 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RCORE
w=1u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 470 2 0 {name=l33 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 1200 530 2 0 {name=l34 sig_type=std_logic lab=vss}
T {10 kohm sets 10 uA} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPST
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 730 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 760 0 0 {name=l36 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 790 2 0 {name=l37 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 760 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {weak pull-up, about 2 uA} 50 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=MNSTS
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 730 2 0 {name=l39 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 280 760 0 0 {name=l40 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 790 2 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 760 2 0 {name=l42 sig_type=std_logic lab=vss}
T {weak, releases st only near the final ngate} 350 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MNSTK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 730 2 0 {name=l43 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 760 0 0 {name=l44 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 620 790 2 0 {name=l45 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 760 2 0 {name=l46 sig_type=std_logic lab=vss}
T {strong start-up kick, off when st is low} 650 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=MNSTPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 730 2 0 {name=l47 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 760 0 0 {name=l48 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 790 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 760 2 0 {name=l50 sig_type=std_logic lab=vss}
T {holds start-up off in power-down} 950 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=MPPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 730 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l52 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 790 2 0 {name=l53 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 760 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {turns PMOS mirrors off in power-down} 1250 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=MNPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 730 2 0 {name=l55 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 790 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 760 2 0 {name=l58 sig_type=std_logic lab=vss}
T {turns NMOS mirrors off in power-down} 1550 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPCP
l=2u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l60 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l61 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {3 units, 30 uA to three pumps and comparator} 50 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPCML
l=2u
w=60u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l64 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l65 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {15 units, 150 uA to three CML blocks} 350 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNVCO
l=3u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l67 sig_type=std_logic lab=ibias_vco}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l68 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l70 sig_type=std_logic lab=vss}
T {5 units of MN1, 50 uA from the VCO} 650 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPNB
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l72 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l73 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {4 units, 40 uA charge the tail gates quickly} 950 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNNB
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l75 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l78 sig_type=std_logic lab=vss}
T {10 uA a 2u finger} 1250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNPDB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l79 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l80 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l82 sig_type=std_logic lab=vss}
T {turns buffer tails off in power-down} 1550 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1460 0 0 {name=RNF
w=0.5u
l=389u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1430 2 0 {name=l83 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 0 1490 2 0 {name=l84 sig_type=std_logic lab=nbias_f}
T {200 kohm with 10 pF, keeps the core's noise out of the tails} 50 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1460 0 0 {name=CNF
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 1430 2 0 {name=l85 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 300 1490 2 0 {name=l86 sig_type=std_logic lab=vss}
T {10 pF} 350 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MNNF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l87 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l88 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 620 1490 2 0 {name=l89 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 620 1460 2 0 {name=l90 sig_type=std_logic lab=vss}
T {shorts RNF during fast start} 650 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1460 0 0 {name=MNPDF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l91 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 880 1460 0 0 {name=l92 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 1490 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1460 2 0 {name=l94 sig_type=std_logic lab=vss}
T {turns buffer tails off in power-down} 950 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RDT
w=1u
l=19.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1670 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1730 2 0 {name=l96 sig_type=std_logic lab=vdiv}
T {5 kohm, 100 ns fast-start time constant with 40 pF} 50 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=RDB
w=1u
l=19.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 1670 2 0 {name=l97 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 300 1730 2 0 {name=l98 sig_type=std_logic lab=ndivb}
T {5 kohm} 350 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MNDIV
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1670 2 0 {name=l99 sig_type=std_logic lab=ndivb}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l100 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 1730 2 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1700 2 0 {name=l102 sig_type=std_logic lab=vss}
T {low on-resistance, opens the divider in power-down} 650 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1700 0 0 {name=RF
w=0.5u
l=292u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 1670 2 0 {name=l103 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 900 1730 2 0 {name=l104 sig_type=std_logic lab=vfilt}
T {150 kohm with 40 pF, 27 kHz, 1.3 nV at 1 MHz} 950 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MNFS
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1670 2 0 {name=l105 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l106 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 1220 1730 2 0 {name=l107 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 1220 1700 2 0 {name=l108 sig_type=std_logic lab=vss}
T {shorts RF during fast start, well below 2.5 kohm at slow} 1250 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MPFS
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1670 2 0 {name=l109 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l110 sig_type=std_logic lab=fsb}
C {devices/lab_pin.sym} 1520 1730 2 0 {name=l111 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 1520 1700 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {shorts RF during fast start, well below 2.5 kohm at slow} 1550 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1960 0 0 {name=CF1
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1930 2 0 {name=l113 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 0 1990 2 0 {name=l114 sig_type=std_logic lab=vss}
T {10 pF, four make the 40 pF filter} 50 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1960 0 0 {name=CF2
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 1930 2 0 {name=l115 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 300 1990 2 0 {name=l116 sig_type=std_logic lab=vss}
T {10 pF, four make the 40 pF filter} 350 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1960 0 0 {name=CF3
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 1930 2 0 {name=l117 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 600 1990 2 0 {name=l118 sig_type=std_logic lab=vss}
T {10 pF, four make the 40 pF filter} 650 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1960 0 0 {name=CF4
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 1930 2 0 {name=l119 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 900 1990 2 0 {name=l120 sig_type=std_logic lab=vss}
T {10 pF, four make the 40 pF filter} 950 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MNAR
l=1u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2470 2 0 {name=l121 sig_type=std_logic lab=x1_vrest}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l122 sig_type=std_logic lab=vrest}
C {devices/lab_pin.sym} 20 2530 2 0 {name=l123 sig_type=std_logic lab=tail_vrest}
C {devices/lab_pin.sym} 20 2500 2 0 {name=l124 sig_type=std_logic lab=vss}
T {weak inversion, gm 5.2 mS at tt and 3.9 mS at slow, under 5 nV at 1 MHz} 50 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MNBR
l=1u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2470 2 0 {name=l125 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l126 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 320 2530 2 0 {name=l127 sig_type=std_logic lab=tail_vrest}
C {devices/lab_pin.sym} 320 2500 2 0 {name=l128 sig_type=std_logic lab=vss}
T {matches the pair} 350 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=MNTR
l=0.5u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2470 2 0 {name=l129 sig_type=std_logic lab=tail_vrest}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l130 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 620 2530 2 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2500 2 0 {name=l132 sig_type=std_logic lab=vss}
T {60 fingers, 600 uA tail} 650 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=MPLAR
l=2u
w=144u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2470 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l134 sig_type=std_logic lab=x1_vrest}
C {devices/lab_pin.sym} 920 2530 2 0 {name=l135 sig_type=std_logic lab=x1_vrest}
C {devices/lab_pin.sym} 920 2500 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {long load, low gm against the pair's noise} 950 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=MPLBR
l=2u
w=144u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2470 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l138 sig_type=std_logic lab=x1_vrest}
C {devices/lab_pin.sym} 1220 2530 2 0 {name=l139 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 1220 2500 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {matches the load} 1250 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MPOR
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l142 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 20 2790 2 0 {name=l143 sig_type=std_logic lab=vrest}
C {devices/lab_pin.sym} 20 2760 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {gm 3 mS, sources 160 uA within 10 mV} 50 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2760 0 0 {name=MNOR
l=0.5u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2730 2 0 {name=l145 sig_type=std_logic lab=vrest}
C {devices/lab_pin.sym} 280 2760 0 0 {name=l146 sig_type=std_logic lab=ngo_vrest}
C {devices/lab_pin.sym} 320 2790 2 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2760 2 0 {name=l148 sig_type=std_logic lab=vss}
T {330 uA quiescent, sinks the 160 uA return} 350 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2760 0 0 {name=RABR
w=0.5u
l=778u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 2730 2 0 {name=l149 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 2790 2 0 {name=l150 sig_type=std_logic lab=ngo_vrest}
T {400 kohm, DC bias of the class-AB sink, low noise} 650 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2760 0 0 {name=CABR
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 2730 2 0 {name=l151 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 900 2790 2 0 {name=l152 sig_type=std_logic lab=ngo_vrest}
T {2 pF, drives the sink above 200 kHz} 950 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2760 0 0 {name=MNABR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2730 2 0 {name=l153 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 2760 0 0 {name=l154 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 1220 2790 2 0 {name=l155 sig_type=std_logic lab=ngo_vrest}
C {devices/lab_pin.sym} 1220 2760 2 0 {name=l156 sig_type=std_logic lab=vss}
T {shorts RAB during fast start} 1250 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3020 0 0 {name=MNPDOR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2990 2 0 {name=l157 sig_type=std_logic lab=ngo_vrest}
C {devices/lab_pin.sym} -20 3020 0 0 {name=l158 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 3050 2 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3020 2 0 {name=l160 sig_type=std_logic lab=vss}
T {turns the sink off in power-down} 50 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3020 0 0 {name=MPPDOR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2990 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 3020 0 0 {name=l162 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 3050 2 0 {name=l163 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 320 3020 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {turns the source off in power-down} 350 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3280 0 0 {name=RZR
w=1u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 3250 2 0 {name=l165 sig_type=std_logic lab=x2_vrest}
C {devices/lab_pin.sym} 0 3310 2 0 {name=l166 sig_type=std_logic lab=z_vrest}
T {600 ohm, moves the Miller zero into the left half plane} 50 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3280 0 0 {name=CCR
model=cap_cmim
w=77.5u
l=77.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 3250 2 0 {name=l167 sig_type=std_logic lab=z_vrest}
C {devices/lab_pin.sym} 300 3310 2 0 {name=l168 sig_type=std_logic lab=vrest}
T {9 pF Miller capacitor, phase margin 56 to 73 deg with 1 to 10 pF load} 350 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3280 0 0 {name=CDR
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 3250 2 0 {name=l169 sig_type=std_logic lab=vrest}
C {devices/lab_pin.sym} 600 3310 2 0 {name=l170 sig_type=std_logic lab=vss}
T {10 pF output decoupling} 650 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNAM
l=1u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3670 2 0 {name=l171 sig_type=std_logic lab=x1_vmid}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l172 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 3730 2 0 {name=l173 sig_type=std_logic lab=tail_vmid}
C {devices/lab_pin.sym} 20 3700 2 0 {name=l174 sig_type=std_logic lab=vss}
T {half the vrest pair, noise is not critical here} 50 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3700 0 0 {name=MNBM
l=1u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3670 2 0 {name=l175 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 280 3700 0 0 {name=l176 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 320 3730 2 0 {name=l177 sig_type=std_logic lab=tail_vmid}
C {devices/lab_pin.sym} 320 3700 2 0 {name=l178 sig_type=std_logic lab=vss}
T {matches the pair} 350 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3700 0 0 {name=MNTM
l=0.5u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3670 2 0 {name=l179 sig_type=std_logic lab=tail_vmid}
C {devices/lab_pin.sym} 580 3700 0 0 {name=l180 sig_type=std_logic lab=nbias_f}
C {devices/lab_pin.sym} 620 3730 2 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3700 2 0 {name=l182 sig_type=std_logic lab=vss}
T {20 fingers, 200 uA tail} 650 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3700 0 0 {name=MPLAM
l=2u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3670 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 3700 0 0 {name=l184 sig_type=std_logic lab=x1_vmid}
C {devices/lab_pin.sym} 920 3730 2 0 {name=l185 sig_type=std_logic lab=x1_vmid}
C {devices/lab_pin.sym} 920 3700 2 0 {name=l186 sig_type=std_logic lab=vdd}
T {long load, headroom at slow} 950 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3700 0 0 {name=MPLBM
l=2u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3670 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l188 sig_type=std_logic lab=x1_vmid}
C {devices/lab_pin.sym} 1220 3730 2 0 {name=l189 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 1220 3700 2 0 {name=l190 sig_type=std_logic lab=vdd}
T {matches the load} 1250 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3960 0 0 {name=MPOM
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3930 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3960 0 0 {name=l192 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 20 3990 2 0 {name=l193 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 3960 2 0 {name=l194 sig_type=std_logic lab=vdd}
T {gm 3 mS, sources 160 uA within 10 mV} 50 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3960 0 0 {name=MNOM
l=0.5u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3930 2 0 {name=l195 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 280 3960 0 0 {name=l196 sig_type=std_logic lab=ngo_vmid}
C {devices/lab_pin.sym} 320 3990 2 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3960 2 0 {name=l198 sig_type=std_logic lab=vss}
T {330 uA quiescent, sinks the 160 uA return} 350 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3960 0 0 {name=RABM
w=0.5u
l=778u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 3930 2 0 {name=l199 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 3990 2 0 {name=l200 sig_type=std_logic lab=ngo_vmid}
T {400 kohm, DC bias of the class-AB sink, low noise} 650 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3960 0 0 {name=CABM
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 3930 2 0 {name=l201 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 900 3990 2 0 {name=l202 sig_type=std_logic lab=ngo_vmid}
T {2 pF, drives the sink above 200 kHz} 950 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3960 0 0 {name=MNABM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3930 2 0 {name=l203 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 3960 0 0 {name=l204 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 1220 3990 2 0 {name=l205 sig_type=std_logic lab=ngo_vmid}
C {devices/lab_pin.sym} 1220 3960 2 0 {name=l206 sig_type=std_logic lab=vss}
T {shorts RAB during fast start} 1250 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=MNPDOM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4190 2 0 {name=l207 sig_type=std_logic lab=ngo_vmid}
C {devices/lab_pin.sym} -20 4220 0 0 {name=l208 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 4250 2 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4220 2 0 {name=l210 sig_type=std_logic lab=vss}
T {turns the sink off in power-down} 50 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4220 0 0 {name=MPPDOM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 4190 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 4220 0 0 {name=l212 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 4250 2 0 {name=l213 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 320 4220 2 0 {name=l214 sig_type=std_logic lab=vdd}
T {turns the source off in power-down} 350 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4480 0 0 {name=RZM
w=1u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 4450 2 0 {name=l215 sig_type=std_logic lab=x2_vmid}
C {devices/lab_pin.sym} 0 4510 2 0 {name=l216 sig_type=std_logic lab=z_vmid}
T {1 kohm, moves the Miller zero into the left half plane} 50 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4480 0 0 {name=CCM
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 4450 2 0 {name=l217 sig_type=std_logic lab=z_vmid}
C {devices/lab_pin.sym} 300 4510 2 0 {name=l218 sig_type=std_logic lab=vmid}
T {3.75 pF Miller capacitor, phase margin 57 to 71 deg with 1 to 10 pF load} 350 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 4480 0 0 {name=CDM
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 4450 2 0 {name=l219 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 600 4510 2 0 {name=l220 sig_type=std_logic lab=vss}
T {10 pF output decoupling} 650 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=MPV
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4870 2 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l222 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 4930 2 0 {name=l223 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 20 4900 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {10 uA, doubling w and ng adds about 40 mV to vvar} 50 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4900 0 0 {name=MNV
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 4870 2 0 {name=l225 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 280 4900 0 0 {name=l226 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 320 4930 2 0 {name=l227 sig_type=std_logic lab=vrest}
C {devices/lab_pin.sym} 320 4900 2 0 {name=l228 sig_type=std_logic lab=vss}
T {0.455 V over vrest at tt, the steepest C-V point of the 0.25 um varactor, doubling w takes 43 mV off} 350 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 4900 0 0 {name=CV
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 4870 2 0 {name=l229 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 600 4930 2 0 {name=l230 sig_type=std_logic lab=vss}
T {5 pF decoupling} 650 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5300 0 0 {name=RW1
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 5270 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 5330 2 0 {name=l232 sig_type=std_logic lab=win1}
T {unit 10 kohm, 24 units} 50 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 5300 0 0 {name=RW2
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 5270 2 0 {name=l233 sig_type=std_logic lab=win1}
C {devices/lab_pin.sym} 300 5330 2 0 {name=l234 sig_type=std_logic lab=win2}
T {unit 10 kohm, 24 units} 350 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 5300 0 0 {name=RW3
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 5270 2 0 {name=l235 sig_type=std_logic lab=win2}
C {devices/lab_pin.sym} 600 5330 2 0 {name=l236 sig_type=std_logic lab=win3}
T {unit 10 kohm, 24 units} 650 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 5300 0 0 {name=RW4
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 5270 2 0 {name=l237 sig_type=std_logic lab=win3}
C {devices/lab_pin.sym} 900 5330 2 0 {name=l238 sig_type=std_logic lab=win4}
T {unit 10 kohm, 24 units} 950 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 5300 0 0 {name=RW5
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 5270 2 0 {name=l239 sig_type=std_logic lab=win4}
C {devices/lab_pin.sym} 1200 5330 2 0 {name=l240 sig_type=std_logic lab=win5}
T {unit 10 kohm, 24 units} 1250 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 5300 0 0 {name=RW6
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 5270 2 0 {name=l241 sig_type=std_logic lab=win5}
C {devices/lab_pin.sym} 1500 5330 2 0 {name=l242 sig_type=std_logic lab=win6}
T {unit 10 kohm, 24 units} 1550 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 5300 0 0 {name=RW7
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 5270 2 0 {name=l243 sig_type=std_logic lab=win6}
C {devices/lab_pin.sym} 1800 5330 2 0 {name=l244 sig_type=std_logic lab=vwin_hi}
T {unit 10 kohm, 24 units} 1850 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 5300 0 0 {name=RW8
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 5270 2 0 {name=l245 sig_type=std_logic lab=vwin_hi}
C {devices/lab_pin.sym} 2100 5330 2 0 {name=l246 sig_type=std_logic lab=win8}
T {unit 10 kohm, 24 units} 2150 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 5300 0 0 {name=RW9
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 5270 2 0 {name=l247 sig_type=std_logic lab=win8}
C {devices/lab_pin.sym} 2400 5330 2 0 {name=l248 sig_type=std_logic lab=win9}
T {unit 10 kohm, 24 units} 2450 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 5300 0 0 {name=RW10
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 5270 2 0 {name=l249 sig_type=std_logic lab=win9}
C {devices/lab_pin.sym} 2700 5330 2 0 {name=l250 sig_type=std_logic lab=win10}
T {unit 10 kohm, 24 units} 2750 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 5300 0 0 {name=RW11
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 5270 2 0 {name=l251 sig_type=std_logic lab=win10}
C {devices/lab_pin.sym} 3000 5330 2 0 {name=l252 sig_type=std_logic lab=win11}
T {unit 10 kohm, 24 units} 3050 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 5300 0 0 {name=RW12
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3300 5270 2 0 {name=l253 sig_type=std_logic lab=win11}
C {devices/lab_pin.sym} 3300 5330 2 0 {name=l254 sig_type=std_logic lab=win12}
T {unit 10 kohm, 24 units} 3350 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5560 0 0 {name=RW13
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 5530 2 0 {name=l255 sig_type=std_logic lab=win12}
C {devices/lab_pin.sym} 0 5590 2 0 {name=l256 sig_type=std_logic lab=win13}
T {unit 10 kohm, 24 units} 50 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 5560 0 0 {name=RW14
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 5530 2 0 {name=l257 sig_type=std_logic lab=win13}
C {devices/lab_pin.sym} 300 5590 2 0 {name=l258 sig_type=std_logic lab=win14}
T {unit 10 kohm, 24 units} 350 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 5560 0 0 {name=RW15
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 5530 2 0 {name=l259 sig_type=std_logic lab=win14}
C {devices/lab_pin.sym} 600 5590 2 0 {name=l260 sig_type=std_logic lab=win15}
T {unit 10 kohm, 24 units} 650 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 5560 0 0 {name=RW16
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 5530 2 0 {name=l261 sig_type=std_logic lab=win15}
C {devices/lab_pin.sym} 900 5590 2 0 {name=l262 sig_type=std_logic lab=win16}
T {unit 10 kohm, 24 units} 950 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 5560 0 0 {name=RW17
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 5530 2 0 {name=l263 sig_type=std_logic lab=win16}
C {devices/lab_pin.sym} 1200 5590 2 0 {name=l264 sig_type=std_logic lab=vwin_lo}
T {unit 10 kohm, 24 units} 1250 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 5560 0 0 {name=RW18
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 5530 2 0 {name=l265 sig_type=std_logic lab=vwin_lo}
C {devices/lab_pin.sym} 1500 5590 2 0 {name=l266 sig_type=std_logic lab=win18}
T {unit 10 kohm, 24 units} 1550 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 5560 0 0 {name=RW19
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 5530 2 0 {name=l267 sig_type=std_logic lab=win18}
C {devices/lab_pin.sym} 1800 5590 2 0 {name=l268 sig_type=std_logic lab=win19}
T {unit 10 kohm, 24 units} 1850 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 5560 0 0 {name=RW20
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 5530 2 0 {name=l269 sig_type=std_logic lab=win19}
C {devices/lab_pin.sym} 2100 5590 2 0 {name=l270 sig_type=std_logic lab=win20}
T {unit 10 kohm, 24 units} 2150 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 5560 0 0 {name=RW21
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 5530 2 0 {name=l271 sig_type=std_logic lab=win20}
C {devices/lab_pin.sym} 2400 5590 2 0 {name=l272 sig_type=std_logic lab=win21}
T {unit 10 kohm, 24 units} 2450 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 5560 0 0 {name=RW22
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 5530 2 0 {name=l273 sig_type=std_logic lab=win21}
C {devices/lab_pin.sym} 2700 5590 2 0 {name=l274 sig_type=std_logic lab=win22}
T {unit 10 kohm, 24 units} 2750 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 5560 0 0 {name=RW23
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 5530 2 0 {name=l275 sig_type=std_logic lab=win22}
C {devices/lab_pin.sym} 3000 5590 2 0 {name=l276 sig_type=std_logic lab=win23}
T {unit 10 kohm, 24 units} 3050 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 5560 0 0 {name=RW24
w=0.5u
l=19.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3300 5530 2 0 {name=l277 sig_type=std_logic lab=win23}
C {devices/lab_pin.sym} 3300 5590 2 0 {name=l278 sig_type=std_logic lab=nwinb}
T {unit 10 kohm, 24 units} 3350 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5820 0 0 {name=MNWIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5790 2 0 {name=l279 sig_type=std_logic lab=nwinb}
C {devices/lab_pin.sym} -20 5820 0 0 {name=l280 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 5850 2 0 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5820 2 0 {name=l282 sig_type=std_logic lab=vss}
T {opens the ladder in power-down} 50 5860 0 0 0.2 0.2 {}
