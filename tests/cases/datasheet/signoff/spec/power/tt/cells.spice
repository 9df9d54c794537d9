* The cells of bench power
* qpll_qdiv, extracted by Magic
.subckt qpll_qdiv vdd vss
.ends
