qpll reference buffer bench

* supplies
vdd_dut vdd 0 {vdd}
vdd_load vddl 0 {vdd}

* 150 MHz reference with 200 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.133n 6.6667n)
rref ref_src ref_in 50

xdut vdd 0 ref_in ref_clk qpll_refbuf

* next stage: one PFD input, the logic's clock pins and wire
vfb fb_src 0 pulse(0 {vdd} 1.1n 50p 50p 3.283n 6.6667n)
rfb fb_src fb_clk 200
xpfd vddl 0 ref_clk fb_clk up upb dn dnb qpll_pfd
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
clogic ref_clk 0 50f

.control
set num_threads=1
* Keep the maximum step at 3 ps; with 2 ps ngspice stops with a timestep error at a clock edge.
tran 1p 28n 0 3p

* thresholds from the supply
let vmid = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.1
let vhi = v(vdd)[0] * 0.9

* measure the third cycle
meas tran t_in_rise when v(ref_in)=$&vmid rise=3 > /dev/null
meas tran t_out_rise when v(ref_clk)=$&vmid rise=3 > /dev/null
meas tran t_in_fall when v(ref_in)=$&vmid fall=3 > /dev/null
meas tran t_out_fall when v(ref_clk)=$&vmid fall=3 > /dev/null
meas tran t_next_rise when v(ref_clk)=$&vmid rise=4 > /dev/null
meas tran rise_lo when v(ref_clk)=$&vlo rise=3 > /dev/null
meas tran rise_hi when v(ref_clk)=$&vhi rise=3 > /dev/null
meas tran fall_hi when v(ref_clk)=$&vhi fall=3 > /dev/null
meas tran fall_lo when v(ref_clk)=$&vlo fall=3 > /dev/null
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&t_out_rise to=$&t_next_rise > /dev/null

* print the figures
let delay_ps = (t_out_rise - t_in_rise) * 1e12
let delay_fall_ps = (t_out_fall - t_in_fall) * 1e12
let rise_ps = (rise_hi - rise_lo) * 1e12
let fall_ps = (fall_lo - fall_hi) * 1e12
let duty_pct = 100 * (t_out_fall - t_out_rise) / (t_next_rise - t_out_rise)
let power_mw = p_avg * 1e3
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
