* qpll top level

.subckt qpll_top vdd vss ref_in
+ band0 band1 band2 band3 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ pump_en int_preset cal_up cal_dn div_rst pd fast_start mon_en mon_clr
+ ck0 ck90 ck180 ck270 vint_low vint_high
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6
+ ref_clk fb_clk

* bias
xbias vdd vss pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias

* reference and phase detector
xrefbuf vdd vss ref_in ref_clk qpll_refbuf
xpfd vdd vss ref_clk fb_clk up upb dn dnb qpll_pfd

* pumps, filter and window comparator
xcpprop vdd vss up upb dn dnb pump_en cal_up cal_dn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ibias_cp vfine
+ qpll_cp_prop
xcpint vdd vss up upb dn dnb pump_en int_preset vmid ibias_cp vint qpll_cp_int
xfilter vdd vss vfine vint vrest qpll_filter
xvwin vdd vss vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin

* oscillator and coil
xvco vdd vss vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n vss qpll_coil

* buffer, quadrature divider and output buffers
xvcobuf vdd vss tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xqdiv vdd vss clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf vdd vss i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf

* spacing loops at the spine ends
xqloop vdd vss ck0 ck90 ck180 ck270 dly0 dly90 dly180 dly270 qpll_qloop

* feedback divider and monitor prescaler
xdiv16 vdd vss fb_tap div_rst fb_clk qpll_div16
xpresc vdd vss mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc

* lane spines, 1 mm each at 0.2 fF/um, four lanes on each
cspine0 ck0 vss 200f
xlane0a vdd vss ck0 qpll_laneload
xlane0b vdd vss ck0 qpll_laneload
xlane0c vdd vss ck0 qpll_laneload
xlane0d vdd vss ck0 qpll_laneload
cspine90 ck90 vss 200f
xlane90a vdd vss ck90 qpll_laneload
xlane90b vdd vss ck90 qpll_laneload
xlane90c vdd vss ck90 qpll_laneload
xlane90d vdd vss ck90 qpll_laneload
cspine180 ck180 vss 200f
xlane180a vdd vss ck180 qpll_laneload
xlane180b vdd vss ck180 qpll_laneload
xlane180c vdd vss ck180 qpll_laneload
xlane180d vdd vss ck180 qpll_laneload
cspine270 ck270 vss 200f
xlane270a vdd vss ck270 qpll_laneload
xlane270b vdd vss ck270 qpll_laneload
xlane270c vdd vss ck270 qpll_laneload
xlane270d vdd vss ck270 qpll_laneload

* estimated wire loads at 0.2 fF/um
* reference to the PFD and the logic, 250 um
cwref ref_clk vss 50f
* Route the feedback from div16 to the PFD as long as the reference, 250 um, because the PFD's flops time
* by edge rate and div16 drives fb_clk with the reference buffer's driver
cwfb fb_clk vss 50f
* PFD outputs to both pumps, 100 um each
cwup up vss 20f
cwupb upb vss 20f
cwdn dn vss 20f
cwdnb dnb vss 20f
* control voltages from the pumps and filter to the varactors, 200 um
cwfine vfine vss 40f
cwint vint vss 40f
* bias distribution, 400 um for the currents and 300 um for the voltages
cwicp ibias_cp vss 80f
cwicml ibias_cml vss 80f
cwivco ibias_vco vss 80f
cwrest vrest vss 60f
cwmid vmid vss 60f
cwvar vvar vss 60f
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates
* taps to div16 and the prescaler, 100 um
cwfbtap fb_tap vss 20f
cwmontap mon_tap vss 20f
* loops' control lines back to qbuf's actuators, 100 um
cwdly0 dly0 vss 20f
cwdly90 dly90 vss 20f
cwdly180 dly180 vss 20f
cwdly270 dly270 vss 20f
* comparator and counter outputs to the logic, 200 um
cwlow vint_low vss 40f
cwhigh vint_high vss 40f
cwcnt0 cnt0 vss 40f
cwcnt1 cnt1 vss 40f
cwcnt2 cnt2 vss 40f
cwcnt3 cnt3 vss 40f
cwcnt4 cnt4 vss 40f
cwcnt5 cnt5 vss 40f
cwcnt6 cnt6 vss 40f

.ends qpll_top
