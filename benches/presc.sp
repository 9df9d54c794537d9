qpll monitor prescaler bench

* mon_tap period and the two windows, 9 and 13 reference cycles (144 and 208 mon_tap periods)
.param per=416.667p
.param t_on1={0.1n + 0.75 * per + 15p + 6 * per}
.param t_off1={t_on1 + 144 * per}
.param t_clr={t_on1 + 194 * per}
.param t_on2={t_on1 + 204 * per}
.param t_off2={t_on2 + 208 * per}

* supplies
vdd_dut vdd 0 {vdd}

* 2.4 GHz mon_tap with 30 ps edges through 100 ohm
vtap tap_src 0 pulse(0 {vdd} 0.1n 30p 30p {per / 2 - 30p} {per})
rtap tap_src mon_tap 100

* mon_en and mon_clr from the 150 MHz logic, 50 ps edges through 1 kohm
ven en_src 0 pwl(0 0 {t_on1} 0 {t_on1 + 50p} {vdd} {t_off1} {vdd} {t_off1 + 50p} 0
+ {t_on2} 0 {t_on2 + 50p} {vdd} {t_off2} {vdd} {t_off2 + 50p} 0)
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 {t_clr} 0 {t_clr + 50p} {vdd} {t_clr + 2n} {vdd} {t_clr + 2.05n} 0)
rclr clr_src mon_clr 1k

xdut vdd 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc

* logic inputs and wire on every bit
c0 cnt0 0 25f
c1 cnt1 0 25f
c2 cnt2 0 25f
c3 cnt3 0 25f
c4 cnt4 0 25f
c5 cnt5 0 25f
c6 cnt6 0 25f

.control
set num_threads=1
tran 1p 195n 0 15p

* stimulus times, as in the parameters above
let period = 416.667e-12
let on1 = 0.1e-9 + 0.75 * period + 15e-12 + 6 * period
let off1 = on1 + 144 * period
let on2 = on1 + 204 * period
let off2 = on2 + 208 * period

* read each window three reference cycles after it closes
let read1 = off1 + 48 * period
let read2 = off2 + 48 * period

* count mon_tap falling edges inside each window; the retiming flop opens and closes on them
let first_fall = 0.1e-9 + period / 2 + 15e-12
let expected1 = floor((off1 - first_fall) / period) - floor((on1 - first_fall) / period)
let expected2 = floor((off2 - first_fall) / period) - floor((on2 - first_fall) / period)

* find the falling edges of cnt6
let vmid = v(vdd)[0] / 2
let n = length(time)
let high = v(cnt6) gt vmid
let before = high[0,n-2]
let after = high[1,n-1]
let t = time[1,n-1]
let falls = before * (1 - after)
let carries1 = mean(falls * (t gt on1) * (t lt read1)) * length(falls)
let carries2 = mean(falls * (t gt on2) * (t lt read2)) * length(falls)

* read cnt[6:0] after each window
meas tran a0 find v(cnt0) at=$&read1 > /dev/null
meas tran a1 find v(cnt1) at=$&read1 > /dev/null
meas tran a2 find v(cnt2) at=$&read1 > /dev/null
meas tran a3 find v(cnt3) at=$&read1 > /dev/null
meas tran a4 find v(cnt4) at=$&read1 > /dev/null
meas tran a5 find v(cnt5) at=$&read1 > /dev/null
meas tran a6 find v(cnt6) at=$&read1 > /dev/null
meas tran b0 find v(cnt0) at=$&read2 > /dev/null
meas tran b1 find v(cnt1) at=$&read2 > /dev/null
meas tran b2 find v(cnt2) at=$&read2 > /dev/null
meas tran b3 find v(cnt3) at=$&read2 > /dev/null
meas tran b4 find v(cnt4) at=$&read2 > /dev/null
meas tran b5 find v(cnt5) at=$&read2 > /dev/null
meas tran b6 find v(cnt6) at=$&read2 > /dev/null
let residual1 = (a0 gt vmid) + 2 * (a1 gt vmid) + 4 * (a2 gt vmid) + 8 * (a3 gt vmid) + 16 * (a4 gt vmid) + 32 * (a5 gt vmid) + 64 * (a6 gt vmid)
let residual2 = (b0 gt vmid) + 2 * (b1 gt vmid) + 4 * (b2 gt vmid) + 8 * (b3 gt vmid) + 16 * (b4 gt vmid) + 32 * (b5 gt vmid) + 64 * (b6 gt vmid)

* decode and compare
let count1 = 128 * carries1 + residual1
let count2 = 128 * carries2 + residual2
let count_error = max(abs(count1 - expected1), abs(count2 - expected2))

* power while counting
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&on2 to=$&off2 > /dev/null
let power_mw = p_avg * 1e3

* print the figures
echo "count_error = $&count_error"
echo "count_window1 = $&count1"
echo "expected_window1 = $&expected1"
echo "carries_window1 = $&carries1"
echo "residual_window1 = $&residual1"
echo "count_window2 = $&count2"
echo "expected_window2 = $&expected2"
echo "carries_window2 = $&carries2"
echo "residual_window2 = $&residual2"

* name the windows by their residual; in window 2 cnt6 is high at the read, so counting carries on its rising
* edges would read 128 high
echo "count_residual_below_64 = $&count1"
echo "expected_count_residual_below_64 = $&expected1"
echo "residual_below_64 = $&residual1"
echo "count_residual_above_64 = $&count2"
echo "expected_count_residual_above_64 = $&expected2"
echo "residual_above_64 = $&residual2"
echo "power_mw = $&power_mw"
.endc
.end
