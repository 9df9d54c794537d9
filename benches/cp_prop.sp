proportional charge pump at k = 20, vfine held by a source

* supply the pump and its bias
vdd_dut vdd 0 {vdd}
vdd_aux vaux 0 {vdd}
ibias vaux ibias_cp 10u

* hold vfine with a source
xpump vdd 0 up_i upb_i dn_i dnb_i en_i calu_i cald_i t0_i t1_i t2_i t3_i t4_i ibias_cp vfine qpll_cp_prop
vfine vfine 0 dc 0.6

* drive the switches through 100 ohm with 40 ps edges, and pulse both for 150 ps every 6.67 ns from 2 ns
vup up_s 0 dc 0 pulse(0 {vdd} 2n 40p 40p 110p 6.6667n)
vupb upb_s 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 110p 6.6667n)
vdn dn_s 0 dc 0 pulse(0 {vdd} 2n 40p 40p 110p 6.6667n)
vdnb dnb_s 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 110p 6.6667n)
ren up_s up_i 100
renb upb_s upb_i 100
rdn dn_s dn_i 100
rdnb dnb_s dnb_i 100
cup up_i 0 5f
cupb upb_i 0 5f
cdn dn_i 0 5f
cdnb dnb_i 0 5f

* hold the static controls through 1 kohm
ven en_s 0 dc {vdd}
vcalu calu_s 0 dc 0
vcald cald_s 0 dc 0
vt0 t0_s 0 dc 0
vt1 t1_s 0 dc 0
vt2 t2_s 0 dc {vdd}
vt3 t3_s 0 dc 0
vt4 t4_s 0 dc {vdd}
ren2 en_s en_i 1k
rcalu calu_s calu_i 1k
rcald cald_s cald_i 1k
rt0 t0_s t0_i 1k
rt1 t1_s t1_i 1k
rt2 t2_s t2_i 1k
rt3 t3_s t3_i 1k
rt4 t4_s t4_i 1k

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = $&vsup

* sweep vfine with up held
alter vup dc = $vs
alter vupb dc = 0
dc vfine 0.3 0.9 0.05
let iup = i(vfine)
set sweep_up = $curplot

* sweep vfine with down held, then compare (0.5 to 0.7 V is index 4 to 8)
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
dc vfine 0.3 0.9 0.05
let idn = -i(vfine)
let iupv = {$sweep_up}.iup
let mismatch = 200 * abs(iupv - idn) / (iupv + idn)
let mismatch_pct = vecmax(mismatch[4,8])
let iup_ua = 1e6 * iupv[6]
let idn_ua = 1e6 * idn[6]
let up_low = vecmin(iupv[2,10])
let dn_low = vecmin(idn[2,10])
let lowest = (up_low + dn_low - abs(up_low - dn_low)) / 2
let compliance_pct = 200 * lowest / (iupv[6] + idn[6])
set iup_ua = "$&iup_ua"
set idn_ua = "$&idn_ua"
set mismatch_pct = "$&mismatch_pct"
set compliance_pct = "$&compliance_pct"

* read the least and the full code with up held
alter vdn dc = 0
alter vdnb dc = $vs
alter vup dc = $vs
alter vupb dc = 0
alter vfine dc = 0.6
alter vt2 dc = 0
alter vt4 dc = 0
alter vt0 dc = $vs
op
let i_lsb_ua = 1e6 * i(vfine)
set i_lsb_ua = "$&i_lsb_ua"
alter vt1 dc = $vs
alter vt2 dc = $vs
alter vt3 dc = $vs
alter vt4 dc = $vs
op
let i_full_ua = 1e6 * i(vfine)
set i_full_ua = "$&i_full_ua"

* force up and down by calibration, with pump_en low and the detector idle
alter vt0 dc = 0
alter vt1 dc = 0
alter vt3 dc = 0
alter vup dc = 0
alter vupb dc = $vs
alter ven dc = 0
alter vcalu dc = $vs
op
let cal_up_ua = 1e6 * i(vfine)
set cal_up_ua = "$&cal_up_ua"
alter vcalu dc = 0
alter vcald dc = $vs
op
let cal_dn_ua = -1e6 * i(vfine)
set cal_dn_ua = "$&cal_dn_ua"

* check that pump_en low turns the pump off with up held
alter vcald dc = 0
alter vup dc = $vs
alter vupb dc = 0
op
let off_na = 1e9 * abs(i(vfine))
set off_na = "$&off_na"

* integrate the third reset pulse at lock
alter vup dc = 0
alter vupb dc = $vs
alter ven dc = $vs
alter vfine dc = 0.5
tran 2p 22n 0 10p
meas tran charge05 integ i(vfine) from=15.1n to=21.7667n > /dev/null
let q05 = abs(1e15 * charge05)
set q05 = "$&q05"
alter vfine dc = 0.7
tran 2p 22n 0 10p
meas tran charge07 integ i(vfine) from=15.1n to=21.7667n > /dev/null
let q07 = abs(1e15 * charge07)
set q07 = "$&q07"
alter vfine dc = 0.6
tran 2p 22n 0 10p
meas tran charge06 integ i(vfine) from=15.1n to=21.7667n > /dev/null
meas tran isupply avg i(vdd_dut) from=2n to=22n > /dev/null
let net_charge_fc = 1e15 * charge06
let power_mw = -1e3 * isupply * $vs
let q06 = abs(net_charge_fc)
let q_high = ($q05 + $q07 + abs($q05 - $q07)) / 2
let net_charge_max_fc = (q06 + q_high + abs(q06 - q_high)) / 2

echo "power_mw = $&power_mw"
echo "iup_ua = $iup_ua"
echo "idn_ua = $idn_ua"
echo "mismatch_pct = $mismatch_pct"
echo "compliance_pct = $compliance_pct"
echo "i_lsb_ua = $i_lsb_ua"
echo "i_full_ua = $i_full_ua"
echo "cal_up_ua = $cal_up_ua"
echo "cal_dn_ua = $cal_dn_ua"
echo "off_na = $off_na"
echo "net_charge_fc = $&net_charge_fc"
echo "net_charge_max_fc = $&net_charge_max_fc"
.endc
.end
