v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vint window comparator} -400 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vint}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=vwin_lo}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=vwin_hi}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=ibias_cp}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=vint_low}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=vint_high}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNREF
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA from the bias cell} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MN1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 70 2 0 {name=l5 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 400 100 0 1 {name=l6 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 440 130 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {5 uA into the pmos diode} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=MP1
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 70 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l10 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 760 130 2 0 {name=l11 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 760 100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode for the low comparator} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=MN2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 70 2 0 {name=l13 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l14 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 1080 130 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {5 uA tail} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MN3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 70 2 0 {name=l17 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l18 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1400 130 2 0 {name=l19 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1400 100 2 0 {name=l20 sig_type=std_logic lab=vss}
T {input pair, offset under 10 mV} 1420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MN4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 70 2 0 {name=l21 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l22 sig_type=std_logic lab=vwin_hi}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l23 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l24 sig_type=std_logic lab=vss}
T {input pair, offset under 10 mV} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 290 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 320 0 1 {name=l26 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 120 350 2 0 {name=l27 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 120 320 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {mirror load} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MP3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 290 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 320 0 1 {name=l30 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 440 350 2 0 {name=l31 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 440 320 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror load} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 320 0 0 {name=MP4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 290 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 320 0 1 {name=l34 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 760 350 2 0 {name=l35 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 760 320 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {second stage, about 5 uA at the trip point} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 320 0 0 {name=MN5
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 290 2 0 {name=l37 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l38 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 1080 350 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 320 2 0 {name=l40 sig_type=std_logic lab=vss}
T {5 uA load} 1100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 320 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 290 2 0 {name=l41 sig_type=std_logic lab=vint_high}
C {devices/lab_pin.sym} 1360 320 0 1 {name=l42 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1400 350 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 320 2 0 {name=l44 sig_type=std_logic lab=vss}
T {output inverter} 1420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 320 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 290 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l46 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1720 350 2 0 {name=l47 sig_type=std_logic lab=vint_high}
C {devices/lab_pin.sym} 1720 320 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {output inverter} 1740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MN7
l=6u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 510 2 0 {name=l49 sig_type=std_logic lab=hh}
C {devices/lab_pin.sym} 80 540 0 1 {name=l50 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 120 570 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 540 2 0 {name=l52 sig_type=std_logic lab=vss}
T {about 0.25 uA, 8 mV of hysteresis against the pair} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=MN8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 510 2 0 {name=l53 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 400 540 0 1 {name=l54 sig_type=std_logic lab=vint_high}
C {devices/lab_pin.sym} 440 570 2 0 {name=l55 sig_type=std_logic lab=hh}
C {devices/lab_pin.sym} 440 540 2 0 {name=l56 sig_type=std_logic lab=vss}
T {adds the hysteresis current while asserted} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 540 0 0 {name=MP6
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 510 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 540 0 1 {name=l58 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 760 570 2 0 {name=l59 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 760 540 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {5 uA tail} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 540 0 0 {name=MP7
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 510 2 0 {name=l61 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l62 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1080 570 2 0 {name=l63 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 1080 540 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {input pair, offset under 10 mV} 1100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 540 0 0 {name=MP8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 510 2 0 {name=l65 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1360 540 0 1 {name=l66 sig_type=std_logic lab=vwin_lo}
C {devices/lab_pin.sym} 1400 570 2 0 {name=l67 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1400 540 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {input pair, offset under 10 mV} 1420 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=MN9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 510 2 0 {name=l69 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 1680 540 0 1 {name=l70 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 540 2 0 {name=l72 sig_type=std_logic lab=vss}
T {mirror load} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MN10
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 730 2 0 {name=l73 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 80 760 0 1 {name=l74 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 120 790 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 760 2 0 {name=l76 sig_type=std_logic lab=vss}
T {mirror load} 140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 760 0 0 {name=MN11
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 730 2 0 {name=l77 sig_type=std_logic lab=cl}
C {devices/lab_pin.sym} 400 760 0 1 {name=l78 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 440 790 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 760 2 0 {name=l80 sig_type=std_logic lab=vss}
T {second stage, about 5 uA at the trip point} 460 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 760 0 0 {name=MP9
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 730 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 760 0 1 {name=l82 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 760 790 2 0 {name=l83 sig_type=std_logic lab=cl}
C {devices/lab_pin.sym} 760 760 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {5 uA load} 780 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 760 0 0 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 730 2 0 {name=l85 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1040 760 0 1 {name=l86 sig_type=std_logic lab=cl}
C {devices/lab_pin.sym} 1080 790 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 760 2 0 {name=l88 sig_type=std_logic lab=vss}
T {restoring inverter} 1100 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 760 0 0 {name=MP10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 730 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 760 0 1 {name=l90 sig_type=std_logic lab=cl}
C {devices/lab_pin.sym} 1400 790 2 0 {name=l91 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1400 760 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {restoring inverter} 1420 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 730 2 0 {name=l93 sig_type=std_logic lab=vint_low}
C {devices/lab_pin.sym} 1680 760 0 1 {name=l94 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1720 790 2 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 760 2 0 {name=l96 sig_type=std_logic lab=vss}
T {output inverter} 1740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 980 0 0 {name=MP11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 950 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 980 0 1 {name=l98 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 120 1010 2 0 {name=l99 sig_type=std_logic lab=vint_low}
C {devices/lab_pin.sym} 120 980 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {output inverter} 140 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 980 0 0 {name=MP12
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 950 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 980 0 1 {name=l102 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 440 1010 2 0 {name=l103 sig_type=std_logic lab=hl}
C {devices/lab_pin.sym} 440 980 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {about 0.25 uA, 8 mV of hysteresis against the pair} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 980 0 0 {name=MP13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 950 2 0 {name=l105 sig_type=std_logic lab=hl}
C {devices/lab_pin.sym} 720 980 0 1 {name=l106 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 760 1010 2 0 {name=l107 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 760 980 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {adds the hysteresis current while asserted} 780 1020 0 0 0.2 0.2 {}
