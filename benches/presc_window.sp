qpll monitor prescaler whole-window bench

* mon_tap period and one window of 256 reference cycles (4096 mon_tap periods), as the monitor takes at lock
.param per=416.667p
.param t_on={0.1n + 0.75 * per + 15p + 6 * per}
.param t_off={t_on + 4096 * per}

* supplies
vdd_dut vdd 0 {vdd}

* 2.4 GHz mon_tap with 30 ps edges through 100 ohm
vtap tap_src 0 pulse(0 {vdd} 0.1n 30p 30p {per / 2 - 30p} {per})
rtap tap_src mon_tap 100

* mon_en and mon_clr from the 150 MHz logic, 50 ps edges through 1 kohm
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + 50p} {vdd} {t_off} {vdd} {t_off + 50p} 0)
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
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
save v(vdd) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6)
* Steps of at most 40 ps between the edges that the error control resolves: on the deck of CI run U at tt this
* gave the same count, carries and residual as 15 ps (the presc bench's) with 30 % less CPU, and 80 ps no less
tran 1p 1732n 0 40p

* stimulus times, as in the parameters above
let period = 416.667e-12
let on = 0.1e-9 + 0.75 * period + 15e-12 + 6 * period
let off = on + 4096 * period

* read the window three reference cycles after it closes
let read = off + 48 * period

* count mon_tap falling edges inside the window; the retiming flop opens and closes on them
let first_fall = 0.1e-9 + period / 2 + 15e-12
let expected = floor((off - first_fall) / period) - floor((on - first_fall) / period)
let expected_carries = floor(expected / 128)

* find the falling edges of cnt6
let vmid = v(vdd)[0] / 2
let n = length(time)
let high = v(cnt6) gt vmid
let before = high[0,n-2]
let after = high[1,n-1]
let t = time[1,n-1]
let falls = before * (1 - after)
let carries = mean(falls * (t gt on) * (t lt read)) * length(falls)

* read cnt[6:0] after the window
meas tran a0 find v(cnt0) at=$&read > /dev/null
meas tran a1 find v(cnt1) at=$&read > /dev/null
meas tran a2 find v(cnt2) at=$&read > /dev/null
meas tran a3 find v(cnt3) at=$&read > /dev/null
meas tran a4 find v(cnt4) at=$&read > /dev/null
meas tran a5 find v(cnt5) at=$&read > /dev/null
meas tran a6 find v(cnt6) at=$&read > /dev/null
let residual = (a0 gt vmid) + 2 * (a1 gt vmid) + 4 * (a2 gt vmid) + 8 * (a3 gt vmid) + 16 * (a4 gt vmid) + 32 * (a5 gt vmid) + 64 * (a6 gt vmid)

* decode and compare
let count = 128 * carries + residual
let count_error = abs(count - expected)

* print the figures
echo "count_error_full_window = $&count_error"
echo "count_full_window = $&count"
echo "expected_count_full_window = $&expected"
echo "carries_full_window = $&carries"
echo "expected_carries_full_window = $&expected_carries"
echo "residual_full_window = $&residual"
.endc
.end
