v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -400 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vfine}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=vint}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=vrest}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RFINE
w=2u
l=30.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 70 2 0 {name=l1 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 100 130 2 0 {name=l2 sig_type=std_logic lab=vrest}
T {4.0 kohm at 260 ohm/sq, 2u wide for matching and noise} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 100 0 0 {name=CP
model=cap_cmim
w=36u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l3 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 420 130 2 0 {name=l4 sig_type=std_logic lab=vss}
T {1.97 pF, so that with the fine varactor's 1.32 pF (charge step while oscillating, filter bench, tt, schematic) vfine carries 3.3 pF at vrest; the varactor shows 1.49 pF in the same bench's small-signal AC run} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 100 0 0 {name=CINT0
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 740 70 2 0 {name=l5 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 740 130 2 0 {name=l6 sig_type=std_logic lab=vss}
T {one fifth of C 20 pF, 4.0 pF unit} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 100 0 0 {name=CINT1
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 2 0 {name=l7 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1060 130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {one fifth of C 20 pF, 4.0 pF unit} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=CINT2
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 290 2 0 {name=l9 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 100 350 2 0 {name=l10 sig_type=std_logic lab=vss}
T {one fifth of C 20 pF, 4.0 pF unit} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=CINT3
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 290 2 0 {name=l11 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 420 350 2 0 {name=l12 sig_type=std_logic lab=vss}
T {one fifth of C 20 pF, 4.0 pF unit} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 320 0 0 {name=CINT4
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 740 290 2 0 {name=l13 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 740 350 2 0 {name=l14 sig_type=std_logic lab=vss}
T {one fifth of C 20 pF, 4.0 pF unit} 780 360 0 0 0.2 0.2 {}
