v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=ref_clk}
T {Input inverter} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {trip point near vdd/2 for slow edges} 80 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {fanout 3.5 to the driver} 440 45 0 0 0.2 0.2 {}
T {Output driver} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MP2
l=0.13u
w=17.5u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {50 ps rise into 60 fF, mobility ratio 2.5} 80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MN2
l=0.13u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 170 0 1 {name=l13 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 440 200 0 0 {name=l14 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 480 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {50 ps fall into 60 fF at typical} 440 245 0 0 0.2 0.2 {}
