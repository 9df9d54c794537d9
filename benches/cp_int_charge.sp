integral charge pump, vint held by a source: the charge of a reset pulse at lock, alone and from the detector

.include spice/cp_int_bench.spice

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = $&vsup

* integrate the third reset pulse at lock
alter ven dc = $vs
alter vdn dc = 0
alter vdnb dc = $vs
alter vint dc = 0.3
tran 2p 22n 0 10p
meas tran charge03 integ i(vint) from=15.1n to=21.7667n > /dev/null
let q03 = abs(1e15 * charge03)
set q03 = "$&q03"
alter vint dc = 0.9
tran 2p 22n 0 10p
meas tran charge09 integ i(vint) from=15.1n to=21.7667n > /dev/null
let q09 = abs(1e15 * charge09)
set q09 = "$&q09"
alter vint dc = 0.6
tran 2p 22n 0 10p
meas tran charge06 integ i(vint) from=15.1n to=21.7667n > /dev/null
meas tran isupply avg i(vdd_dut) from=2n to=22n > /dev/null
let net_charge_fc = 1e15 * charge06
let power_mw = -1e3 * isupply * $vs
let q06 = abs(net_charge_fc)
let q_high = ($q03 + $q09 + abs($q03 - $q09)) / 2
let net_charge_max_fc = (q06 + q_high + abs(q06 - q_high)) / 2

echo "power_mw = $&power_mw"
echo "net_charge_fc = $&net_charge_fc"
echo "net_charge_max_fc = $&net_charge_max_fc"

* drive both pumps from the detector at zero error, then with the reference 20 ps late and 20 ps early
* The charge through vdet_int over whole reference cycles is the net charge into the vint load.
alterparam lead=0
reset
tran 1p 22n 0 3p
let det_charge = 1
meas tran det_charge integ i(vdet_int) from=15.1n to=21.7667n > /dev/null
let pfd_charge_0_fc = 1e15 * det_charge
set pfd_charge_0 = "$&pfd_charge_0_fc"
alterparam lead=-20p
reset
tran 1p 22n 0 3p
let det_charge = 1
meas tran det_charge integ i(vdet_int) from=15.1n to=21.7667n > /dev/null
let pfd_charge_lag_fc = 1e15 * det_charge
set pfd_charge_lag = "$&pfd_charge_lag_fc"
alterparam lead=20p
reset
tran 1p 22n 0 3p
let det_charge = 1
meas tran det_charge integ i(vdet_int) from=15.1n to=21.7667n > /dev/null
let pfd_charge_lead_fc = 1e15 * det_charge
set pfd_charge_lead = "$&pfd_charge_lead_fc"

echo "pfd_charge_0_fc = $pfd_charge_0"
echo "pfd_charge_lag_fc = $pfd_charge_lag"
echo "pfd_charge_lead_fc = $pfd_charge_lead"
.endc
.end
