qpll phase-frequency detector bench

.param lead=0

* supplies
vdd_dut vdd 0 {vdd}

* reference and feedback at 150 MHz, 50 ps edges through 100 ohm; lead is the reference's phase lead
vref ref_src 0 pulse(0 {vdd} {2n - lead} 50p 50p 3.283n 6.6667n)
rref ref_src ref_clk 100
vfb fb_src 0 pulse(0 {vdd} 2n 50p 50p 3.283n 6.6667n)
rfb fb_src fb_clk 100

xdut vdd 0 ref_clk fb_clk up upb dn dnb qpll_pfd

* switch gates of both pumps (10 fF each) and wire
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f

.control
set num_threads=1

* zero phase error
alterparam lead=0
reset
* Keep the maximum step at 3 ps; with 2 ps ngspice stops with a timestep error at a clock edge.
tran 1p 22n 0 3p
let vmid = v(vdd)[0] / 2
meas tran up_on when v(up)=$&vmid rise=1 td=15n > /dev/null
meas tran up_off when v(up)=$&vmid fall=1 td=15n > /dev/null
meas tran dn_on when v(dn)=$&vmid rise=1 td=15n > /dev/null
meas tran dn_off when v(dn)=$&vmid fall=1 td=15n > /dev/null
let up_width = (up_off - up_on) * 1e12
let dn_width = (dn_off - dn_on) * 1e12
let net = up_width - dn_width
meas tran upb_off when v(upb)=$&vmid fall=1 td=15n > /dev/null
meas tran upb_on when v(upb)=$&vmid rise=1 td=15n > /dev/null
meas tran dnb_off when v(dnb)=$&vmid fall=1 td=15n > /dev/null
meas tran dnb_on when v(dnb)=$&vmid rise=1 td=15n > /dev/null
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=15n to=21.6667n > /dev/null
let reset_pulse_ps = (up_width + dn_width) / 2
let skew_ps = 1e12 * max(max(abs(upb_off - up_on), abs(upb_on - up_off)), max(abs(dnb_off - dn_on), abs(dnb_on - dn_off)))
let power_mw = p_avg * 1e3
set reset_pulse = "$&reset_pulse_ps"
set skew = "$&skew_ps"
set power = "$&power_mw"

* reference leads by 100 ps
alterparam lead=100p
reset
tran 1p 22n 0 3p
let vmid = v(vdd)[0] / 2
meas tran up_on when v(up)=$&vmid rise=1 td=15n > /dev/null
meas tran up_off when v(up)=$&vmid fall=1 td=15n > /dev/null
meas tran dn_on when v(dn)=$&vmid rise=1 td=15n > /dev/null
meas tran dn_off when v(dn)=$&vmid fall=1 td=15n > /dev/null
let up_width = (up_off - up_on) * 1e12
let dn_width = (dn_off - dn_on) * 1e12
let net = up_width - dn_width
set up_width = "$&up_width"
set net_lead = "$&net"

* reference lags by 100 ps
alterparam lead=-100p
reset
tran 1p 22n 0 3p
let vmid = v(vdd)[0] / 2
meas tran up_on when v(up)=$&vmid rise=1 td=15n > /dev/null
meas tran up_off when v(up)=$&vmid fall=1 td=15n > /dev/null
meas tran dn_on when v(dn)=$&vmid rise=1 td=15n > /dev/null
meas tran dn_off when v(dn)=$&vmid fall=1 td=15n > /dev/null
let up_width = (up_off - up_on) * 1e12
let dn_width = (dn_off - dn_on) * 1e12
let net = up_width - dn_width
set dn_width = "$&dn_width"
set net_lag = "$&net"

* reference leads by 20 ps
alterparam lead=20p
reset
tran 1p 22n 0 3p
let vmid = v(vdd)[0] / 2
meas tran up_on when v(up)=$&vmid rise=1 td=15n > /dev/null
meas tran up_off when v(up)=$&vmid fall=1 td=15n > /dev/null
meas tran dn_on when v(dn)=$&vmid rise=1 td=15n > /dev/null
meas tran dn_off when v(dn)=$&vmid fall=1 td=15n > /dev/null
let up_width = (up_off - up_on) * 1e12
let dn_width = (dn_off - dn_on) * 1e12
let net = up_width - dn_width
set net_small_lead = "$&net"

* reference lags by 20 ps
alterparam lead=-20p
reset
tran 1p 22n 0 3p
let vmid = v(vdd)[0] / 2
meas tran up_on when v(up)=$&vmid rise=1 td=15n > /dev/null
meas tran up_off when v(up)=$&vmid fall=1 td=15n > /dev/null
meas tran dn_on when v(dn)=$&vmid rise=1 td=15n > /dev/null
meas tran dn_off when v(dn)=$&vmid fall=1 td=15n > /dev/null
let up_width = (up_off - up_on) * 1e12
let dn_width = (dn_off - dn_on) * 1e12
let net = up_width - dn_width
set net_small_lag = "$&net"

* gain near zero against gain at 100 ps
let gain_ratio = (($net_small_lead) - ($net_small_lag)) / 40 / ((($net_lead) - ($net_lag)) / 200)

* print the figures
echo "reset_pulse_ps = $reset_pulse"
echo "up_width_ps = $up_width"
echo "dn_width_ps = $dn_width"
echo "net_lead_ps = $net_lead"
echo "net_lag_ps = $net_lag"
echo "gain_ratio = $&gain_ratio"
echo "skew_ps = $skew"
echo "power_mw = $power"
.endc
.end
