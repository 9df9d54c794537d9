qpll_div16 supply power at the lock clock

.param per=416.667p
.param release={8 * per + 0.2n + per / 2 + 20p}

* supplies
vdd_dut vdd 0 {vdd}
vdd_load vddl 0 {vdd}

* 2.4 GHz fb_tap with 30 ps edges through 100 ohm
vtap tap_src 0 pulse(0 {vdd} 0.2n 30p 30p {per / 2 - 30p} {per})
rtap tap_src fb_tap 100

* div_rst from the logic, released just after a falling edge of fb_tap
vrst rst_src 0 pulse({vdd} 0 {release} 50p 50p 1u 2u)
rrst rst_src div_rst 1k

xdut vdd 0 fb_tap div_rst fb_clk qpll_div16

* next stage: the PFD's feedback input and 50 fF of wire
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.283n 6.6667n)
rref ref_src ref_clk 100
xpfd vddl 0 ref_clk fb_clk up upb dn dnb qpll_pfd
cwfb fb_clk 0 50f
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f

.csparam release={release}

.control
tran 1p 11.8n 0 5p

* average over one whole division, 16 fb_tap cycles from the second rising edge after release
let vmid = v(vdd)[0] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(fb_tap)=$&vmid rise=2 td=$&release > /dev/null
meas tran t_last when v(fb_tap)=$&vmid rise=18 td=$&release > /dev/null
if t_first < 0 | t_last <= t_first
  echo "Error: no whole division after release"
end
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&t_first to=$&t_last > /dev/null
let power_mw = p_avg * 1e3
echo "div16_mw = $&power_mw"
.endc
.end
