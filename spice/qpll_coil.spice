* qpll_coil double-pi model

.subckt qpll_coil tank_p tank_n vss
.include spice/qpll_vco_sizes.spice

* series loss from the corner's coil Q at 4.8 GHz
.param coil_rs={2*3.14159265*4.8e9*coil_l/coil_q}

* series branch, two halves around the centre tap
l1 tank_p mid_p {coil_l/2}
r1 mid_p mid {coil_rs/2}
l2 mid mid_n {coil_l/2}
r2 mid_n tank_n {coil_rs/2}
cp tank_p tank_n {coil_cp}

* shunt branches, the centre node carries twice an end's share
cox_p tank_p sub_p {coil_cox}
rsub_p sub_p vss {coil_rsub}
csub_p sub_p vss {coil_csub}
cox_m mid sub_m {2*coil_cox}
rsub_m sub_m vss {coil_rsub/2}
csub_m sub_m vss {2*coil_csub}
cox_n tank_n sub_n {coil_cox}
rsub_n sub_n vss {coil_rsub}
csub_n sub_n vss {coil_csub}
.ends qpll_coil
