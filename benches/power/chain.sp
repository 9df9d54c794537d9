qpll clock chain supply power: vcobuf, qdiv, qbuf and the spacing loops on the oscillator in band 8

* supplies: oscillator with its bias, one for each block under test, loads
vdd_osc vdd_osc 0 {vdd}
vdd_vcobuf vdd_vcobuf 0 {vdd}
vdd_qdiv vdd_qdiv 0 {vdd}
vdd_qbuf vdd_qbuf 0 {vdd}
vdd_qloop vdd_qloop 0 {vdd}
vdd_load vdd_load 0 {vdd}

* bias cell enabled, fast start off
vpd pd_src 0 0
rpd pd_src pd 1k
vfast fast_src 0 0
rfast fast_src fast_start 1k
xbias vdd_osc 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias

* pump and comparator mirror diodes on ibias_cp
xcp1 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp3 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* bias wires, 400 um for the currents and 300 um for the voltages
cwicp ibias_cp 0 80f
cwicml ibias_cml 0 80f
cwivco ibias_vco 0 80f
cwrest vrest 0 60f
cwmid vmid 0 60f
cwvar vvar 0 60f

* oscillator in band 8, both control voltages held at 0.6 V through the filter resistance
xvco vdd_osc 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vint_src vint_hold 0 0.6
rint vint_hold vint 4k
vfine_src vfine_hold 0 0.6
rfine vfine_hold vfine 4k
cwint vint 0 40f
cwfine vfine 0 40f

* Kick the tank once, because a noiseless run never leaves the balanced state
ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)

* clock chain, each block on its own supply
xvcobuf vdd_vcobuf 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xqdiv vdd_qdiv 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf vdd_qbuf 0 i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
xqloop vdd_qloop 0 ck0 ck90 ck180 ck270 dly0 dly90 dly180 dly270 qpll_qloop
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates

* 1 mm spines (200 fF estimate) and four lanes on each phase
cspine0 ck0 0 200f
cspine90 ck90 0 200f
cspine180 ck180 0 200f
cspine270 ck270 0 200f
xlane0a vdd_load 0 ck0 qpll_laneload
xlane0b vdd_load 0 ck0 qpll_laneload
xlane0c vdd_load 0 ck0 qpll_laneload
xlane0d vdd_load 0 ck0 qpll_laneload
xlane90a vdd_load 0 ck90 qpll_laneload
xlane90b vdd_load 0 ck90 qpll_laneload
xlane90c vdd_load 0 ck90 qpll_laneload
xlane90d vdd_load 0 ck90 qpll_laneload
xlane180a vdd_load 0 ck180 qpll_laneload
xlane180b vdd_load 0 ck180 qpll_laneload
xlane180c vdd_load 0 ck180 qpll_laneload
xlane180d vdd_load 0 ck180 qpll_laneload
xlane270a vdd_load 0 ck270 qpll_laneload
xlane270b vdd_load 0 ck270 qpll_laneload
xlane270c vdd_load 0 ck270 qpll_laneload
xlane270d vdd_load 0 ck270 qpll_laneload

* feedback divider on fb_tap, reset for the first 3 ns, into its PFD wire
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrst rst_src div_rst 1k
xdiv16 vdd_load 0 fb_tap div_rst fb_clk qpll_div16
cwfbtap fb_tap 0 20f
cwfb fb_clk 0 50f

* monitor prescaler on mon_tap, cleared for the first 2 ns and then counting
ven en_src 0 {vdd}
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rclr clr_src mon_clr 1k
xpresc vdd_load 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc
cwmontap mon_tap 0 20f

* control lines of the loops, 100 um each
cwdly0 dly0 0 20f
cwdly90 dly90 0 20f
cwdly180 dly180 0 20f
cwdly270 dly270 0 20f
cwcnt0 cnt0 0 40f
cwcnt1 cnt1 0 40f
cwcnt2 cnt2 0 40f
cwcnt3 cnt3 0 40f
cwcnt4 cnt4 0 40f
cwcnt5 cnt5 0 40f
cwcnt6 cnt6 0 40f

* start the ring off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

.control
save v(tank_p) v(tank_n) v(ck0) v(vdd_osc) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_qbuf) i(vdd_qloop)
tran 2p 12n 0 2p
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(tank_p) v(tank_n) v(ck0) v(vdd_osc) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_qbuf) i(vdd_qloop)
.endc
.end
