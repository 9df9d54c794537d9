* The cells of bench quad
* qpll_qdiv, extracted by Magic
.subckt qpll_qdiv vdd vss
.ends
