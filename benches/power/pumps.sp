qpll bias, detector, pumps, filter and window comparator at lock

* supplies, one for each block
vdd_bias vdd_bias 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_cp_prop vdd_cp_prop 0 {vdd}
vdd_cp_int vdd_cp_int 0 {vdd}
vdd_vwin vdd_vwin 0 {vdd}
vdd_filter vdd_filter 0 {vdd}

* bias cell enabled, fast start off
vpd pd_src 0 0
rpd pd_src pd 1k
vfast fast_src 0 0
rfast fast_src fast_start 1k
xbias vdd_bias 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias

* CML input diodes of vcobuf, qdiv and qbuf; the oscillator's tail gate and varactor network draw no current
xcml0 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml1 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* reference and feedback in phase at 150 MHz, 50 ps edges through 100 ohm
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 3.283n 6.6667n)
rref ref_src ref_clk 100
vfb fb_src 0 pulse(0 {vdd} 2n 50p 50p 3.283n 6.6667n)
rfb fb_src fb_clk 100

* Drive both pumps from the detector, as in the top level. Their switch inputs and the wire load each detector
* output more than the pfd bench's 30 fF, which gives the detector about 0.015 mW more than that bench.
xpfd vdd_pfd 0 ref_clk fb_clk up upb dn dnb qpll_pfd
xcpprop vdd_cp_prop 0 up upb dn dnb pump_en cal_up cal_dn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ibias_cp vfine
+ qpll_cp_prop
xcpint vdd_cp_int 0 up upb dn dnb pump_en int_preset vmid ibias_cp vint qpll_cp_int
xfilter vdd_filter 0 vfine vint vrest qpll_filter
xvwin vdd_vwin 0 vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin

* Hold vint at the lock point, inside the window, where the second stages of both comparators conduct. The vwin bench
* reads its power with vint below the window, about 0.01 mW less. vfine rests at vrest through the filter.
vint_hold vint 0 0.6

* controls from the logic through 1 kohm: pumps on at ptrim 20, no preset, no calibration
ven en_src 0 {vdd}
ren en_src pump_en 1k
vpreset preset_src 0 0
rpreset preset_src int_preset 1k
vcalu calu_src 0 0
rcalu calu_src cal_up 1k
vcald cald_src 0 0
rcald cald_src cal_dn 1k
vt0 t0_src 0 0
rt0 t0_src ptrim0 1k
vt1 t1_src 0 0
rt1 t1_src ptrim1 1k
vt2 t2_src 0 {vdd}
rt2 t2_src ptrim2 1k
vt3 t3_src 0 0
rt3 t3_src ptrim3 1k
vt4 t4_src 0 {vdd}
rt4 t4_src ptrim4 1k

* wire loads as in the top level
cwref ref_clk 0 50f
cwfb fb_clk 0 50f
cwup up 0 20f
cwupb upb 0 20f
cwdn dn 0 20f
cwdnb dnb 0 20f
cwfine vfine 0 40f
cwint vint 0 40f
cwicp ibias_cp 0 80f
cwicml ibias_cml 0 80f
cwivco ibias_vco 0 80f
cwrest vrest 0 60f
cwmid vmid 0 60f
cwvar vvar 0 60f
cwlow vint_low 0 40f
cwhigh vint_high 0 40f

* Solve the bias cell's operating point with a 10 Gohm shunt on every node and a gmin of 0.1 nS, as the
* whole-IP decks do; without them it needs source stepping. Each shunt draws at most 0.1 nA.
.options gmin=1e-10 rshunt=1e10

.control
tran 1p 15.2n 0 10p

* check that the bias started and vint sits inside the window
let vwin_lo_v = v(vwin_lo)[0]
let vwin_hi_v = v(vwin_hi)[0]
let vrest_v = v(vrest)[0]
echo "vwin_lo_v = $&vwin_lo_v"
echo "vwin_hi_v = $&vwin_hi_v"
echo "vrest_v = $&vrest_v"
if vwin_lo_v >= 0.6 | vwin_hi_v <= 0.6
  echo "Error: vint at 0.6 V lies outside the window"
end

* average each supply over the second reference cycle, from before its edge to before the next
let vsupply = v(vdd_bias)[0]
foreach block bias pfd cp_prop cp_int vwin filter
  let supply = -i(vdd_$block)
  let isupply = -1
  meas tran isupply avg supply from=8.3333n to=15n > /dev/null
  let power_mw = 1e3 * isupply * vsupply
  echo "{$block}_mw = $&power_mw"
end
.endc
.end
