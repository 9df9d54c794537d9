* qpll quadrature loads: spines, lanes and the taps into div16 and the prescaler

* 1 mm spines (200 fF estimate) and four lanes on each phase
cspine0 ck0 0 200f
cspine90 ck90 0 200f
cspine180 ck180 0 200f
cspine270 ck270 0 200f
xlane0a vdd_lane 0 ck0 qpll_laneload
xlane0b vdd_lane 0 ck0 qpll_laneload
xlane0c vdd_lane 0 ck0 qpll_laneload
xlane0d vdd_lane 0 ck0 qpll_laneload
xlane90a vdd_lane 0 ck90 qpll_laneload
xlane90b vdd_lane 0 ck90 qpll_laneload
xlane90c vdd_lane 0 ck90 qpll_laneload
xlane90d vdd_lane 0 ck90 qpll_laneload
xlane180a vdd_lane 0 ck180 qpll_laneload
xlane180b vdd_lane 0 ck180 qpll_laneload
xlane180c vdd_lane 0 ck180 qpll_laneload
xlane180d vdd_lane 0 ck180 qpll_laneload
xlane270a vdd_lane 0 ck270 qpll_laneload
xlane270b vdd_lane 0 ck270 qpll_laneload
xlane270c vdd_lane 0 ck270 qpll_laneload
xlane270d vdd_lane 0 ck270 qpll_laneload

* taps into div16 and the prescaler (idle, as in lock), 100 um of wire each. Hold div16 in reset and the
* prescaler cleared at the operating point, because their dynamic nodes leave it without a solution
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src div_rst 1k
ven en_src 0 0
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
rclr clr_src mon_clr 1k
xdiv16 vdd_lane 0 fb_tap div_rst fb_clk qpll_div16
xpresc vdd_lane 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc
cwfbtap fb_tap 0 20f
cwmontap mon_tap 0 20f
cwfb fb_clk 0 50f
