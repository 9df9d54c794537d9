qpll_refbuf supply power at the lock clock

* supplies
vdd_dut vdd 0 {vdd}
vdd_load vddl 0 {vdd}

* 150 MHz reference with 50 ps edges through 50 ohm, as the whole-IP decks drive it
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.283n 6.6667n)
rref ref_src ref_in 50

xdut vdd 0 ref_in ref_clk qpll_refbuf

* next stage: one PFD input, and the wire to it and the logic
vfb fb_src 0 pulse(0 {vdd} 1.1n 50p 50p 3.283n 6.6667n)
rfb fb_src fb_clk 200
xpfd vddl 0 ref_clk fb_clk up upb dn dnb qpll_pfd
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
cwref ref_clk 0 50f

.control
* Keep the maximum step at 3 ps; with 2 ps ngspice stops with a timestep error at a clock edge.
tran 1p 15.5n 0 3p

* average over the second output cycle
let vmid = v(vdd)[0] / 2
let t_first = -1
let t_next = -1
meas tran t_first when v(ref_clk)=$&vmid rise=2 > /dev/null
meas tran t_next when v(ref_clk)=$&vmid rise=3 > /dev/null
if t_first < 0 | t_next <= t_first
  echo "Error: no whole output cycle"
end
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&t_first to=$&t_next > /dev/null
let power_mw = p_avg * 1e3
echo "refbuf_mw = $&power_mw"
.endc
.end
