* qpll lane load

* One lane's sampler clock input: the clock inverter of the sampler (about 15 fF of gate) and its
* local wire (5 fF estimate). The inverter drives the sampler's own clock node, modelled as 5 fF.
.subckt qpll_laneload vdd vss ck
XMn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMp ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Cwire ck vss 5f
Cnode ckb vss 5f
.ends
