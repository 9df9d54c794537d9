qpll_presc supply power while counting

* mon_tap period, and mon_en raised as in the block bench
.param per=416.667p
.param t_on={0.1n + 0.75 * per + 15p + 6 * per}

* supplies
vdd_dut vdd 0 {vdd}

* 2.4 GHz mon_tap with 30 ps edges through 100 ohm
vtap tap_src 0 pulse(0 {vdd} 0.1n 30p 30p {per / 2 - 30p} {per})
rtap tap_src mon_tap 100

* mon_clr for the first 1.5 ns, then mon_en, from the 150 MHz logic with 50 ps edges through 1 kohm
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + 50p} {vdd})
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rclr clr_src mon_clr 1k

xdut vdd 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc

* Load every bit with the top level's 200 um of wire to the logic, 40 fF. The presc bench's 25 fF gives about
* 0.05 mW less, half of it on cnt0, which toggles at 1.2 GHz.
cwcnt0 cnt0 0 40f
cwcnt1 cnt1 0 40f
cwcnt2 cnt2 0 40f
cwcnt3 cnt3 0 40f
cwcnt4 cnt4 0 40f
cwcnt5 cnt5 0 40f
cwcnt6 cnt6 0 40f

.csparam t_on={t_on}

.control
tran 1p 58n 0 15p

* average over one whole count of the seven bits, 128 mon_tap cycles from the second rising edge after mon_en
let vmid = v(vdd)[0] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(mon_tap)=$&vmid rise=2 td=$&t_on > /dev/null
meas tran t_last when v(mon_tap)=$&vmid rise=130 td=$&t_on > /dev/null
if t_first < 0 | t_last <= t_first
  echo "Error: no whole count after mon_en"
end
let supply = -v(vdd) * i(vdd_dut)
meas tran p_avg avg supply from=$&t_first to=$&t_last > /dev/null
let power_mw = p_avg * 1e3
echo "presc_mw = $&power_mw"
.endc
.end
