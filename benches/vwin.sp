vint window comparator, trip points from slow sweeps and delay from small steps

* supply the comparator and its bias
vdd_dut vdd 0 {vdd}
vdd_aux vaux 0 {vdd}
ibias vaux ibias_cp 10u

* load the outputs with the logic inputs
xwin vdd 0 vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin
clow vint_low 0 20f
chigh vint_high 0 20f

* set the thresholds
vlo vwin_lo 0 0.35
vhi vwin_hi 0 0.85

* step vint by 100 mV across each threshold, 0.3 to 0.4 V at 1 us and 0.8 to 0.9 V at 2 us
vramp vint_s 0 dc 0.6 pwl(0 0.3 1u 0.3 1.00004u 0.4 1.5u 0.4 1.6u 0.8 2u 0.8 2.00004u 0.9 2.5u 0.9)
rramp vint_s vint 100

.control
set num_threads=1

* sweep vint up and then down, each point starting from the last
dc vramp 0.2 1.0 0.5m
let half = v(vdd)[0] / 2
meas dc lo_up when v(vint_low)=half fall=1 > /dev/null
meas dc hi_up when v(vint_high)=half rise=1 > /dev/null
let vhi_trip_v = hi_up
set vlo_up = "$&lo_up"
set vhi_trip_v = "$&vhi_trip_v"
dc vramp 1.0 0.2 -0.5m
let half = v(vdd)[0] / 2
meas dc lo_down when v(vint_low)=half rise=1 > /dev/null
meas dc hi_down when v(vint_high)=half fall=1 > /dev/null
let vlo_trip_v = lo_down
let hyst_lo_mv = 1e3 * ($vlo_up - lo_down)
let hyst_hi_mv = 1e3 * ($vhi_trip_v - hi_down)
set vlo_trip_v = "$&vlo_trip_v"
set hyst_lo_mv = "$&hyst_lo_mv"
set hyst_hi_mv = "$&hyst_hi_mv"

* time both outputs after 50 mV of overdrive
tran 0.1n 2.5u 0 2n
let half = v(vdd)[0] / 2
meas tran t_lo_step when v(vint_low)=half fall=1 from=1u > /dev/null
meas tran t_hi_step when v(vint_high)=half rise=1 from=2u > /dev/null
meas tran power_avg avg i(vdd_dut) from=0.2u to=0.9u > /dev/null
let delay_lo = t_lo_step - 1u
let delay_hi = t_hi_step - 2u
let delay_ns = 1e9 * (delay_lo + delay_hi + abs(delay_lo - delay_hi)) / 2
let power_mw = -1e3 * power_avg * v(vdd)[0]

echo "power_mw = $&power_mw"
echo "vlo_trip_v = $vlo_trip_v"
echo "vhi_trip_v = $vhi_trip_v"
echo "hyst_lo_mv = $hyst_lo_mv"
echo "hyst_hi_mv = $hyst_hi_mv"
echo "delay_ns = $&delay_ns"
.endc
.end
