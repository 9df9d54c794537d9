qpll feedback divider bench

.param per=416.667p
.param release={8 * per + 0.2n + per / 2 + 20p}

* supplies
vdd_dut vdd 0 {vdd}
vdd_load vddl 0 {vdd}

* fb_tap with 30 ps edges through 100 ohm
vtap tap_src 0 pulse(0 {vdd} 0.2n 30p 30p {per / 2 - 30p} {per})
rtap tap_src fb_tap 100

* div_rst from the logic, released just after a falling edge of fb_tap
vrst rst_src 0 pulse({vdd} 0 {release} 50p 50p 1u 2u)
rrst rst_src div_rst 1k

xdut vdd 0 fb_tap div_rst fb_clk qpll_div16

* next stage: the PFD's feedback input and 50 fF of wire, routed as long as ref_clk
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.283n 6.6667n)
rref ref_src ref_clk 100
xpfd vddl 0 ref_clk fb_clk up upb dn dnb qpll_pfd
cwire fb_clk 0 50f
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f

.control
set num_threads=1

* typical input frequency, 2.4 GHz
alterparam per=416.667p
reset
tran 1p 18.5n 0 5p
let vmid = v(vdd)[0] / 2
let period = 416.667e-12
let t_release = 8 * period + 0.2e-9 + period / 2 + 20e-12

* hold during reset
meas tran held_max max v(fb_clk) from=1n to=$&t_release > /dev/null
meas tran tap_first when v(fb_tap)=$&vmid rise=1 td=$&t_release > /dev/null
meas tran s1_first when v(xdut.s1_q)=$&vmid fall=1 td=$&t_release > /dev/null
meas tran fb_first when v(fb_clk)=$&vmid rise=1 td=$&t_release > /dev/null
meas tran fb_second when v(fb_clk)=$&vmid rise=2 td=$&t_release > /dev/null
meas tran fb_third when v(fb_clk)=$&vmid rise=3 td=$&t_release > /dev/null
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&fb_second to=$&fb_third > /dev/null
let div_ratio = (fb_third - fb_second) / period
let delay_ps = (fb_first - tap_first) * 1e12
let first_edge = (s1_first - tap_first) lt (period / 2)
* the first edge after release may differ from later ones by tens of ps
let steady = abs((fb_second - fb_first) / period - 16) lt 0.5
let reset_ok = (held_max lt 0.1 * v(vdd)[0]) * first_edge * steady
let power_mw = p_avg * 1e3
set div_ratio = "$&div_ratio"
set delay = "$&delay_ps"
set reset_ok = "$&reset_ok"
set power = "$&power_mw"

* top band, 2.6 GHz
alterparam per=384.615p
reset
tran 1p 17.5n 0 5p
let vmid = v(vdd)[0] / 2
let period = 384.615e-12
let t_release = 8 * period + 0.2e-9 + period / 2 + 20e-12
meas tran held_max max v(fb_clk) from=1n to=$&t_release > /dev/null
meas tran fb_first when v(fb_clk)=$&vmid rise=1 td=$&t_release > /dev/null
meas tran fb_second when v(fb_clk)=$&vmid rise=2 td=$&t_release > /dev/null
meas tran fb_third when v(fb_clk)=$&vmid rise=3 td=$&t_release > /dev/null
let ratio_high = (fb_third - fb_second) / period
let fmax_ghz_ok = (abs(ratio_high - 16) lt 0.01) * (abs((fb_second - fb_first) / period - 16) lt 0.5) * (held_max lt 0.1 * v(vdd)[0])
set ratio_high = "$&ratio_high"
set fmax_ok = "$&fmax_ghz_ok"

* print the figures
echo "div_ratio = $div_ratio"
echo "div_ratio_2g6 = $ratio_high"
echo "fmax_ghz_ok = $fmax_ok"
echo "delay_ps = $delay"
echo "reset_ok = $reset_ok"
echo "power_mw = $power"
.endc
.end
