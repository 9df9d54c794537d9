loop filter, impedances from an AC run

* supply the power figure, although the filter draws none
vdd_dut vdd 0 {vdd}

* hold vrest at 0.6 V
xfilter vdd 0 vfine vint vrest qpll_filter
vrest vrest 0 0.6

* drive unit AC currents into both control nodes, with 1 Gohm to set the DC level of vint
ifine 0 vfine dc 0 ac 1
iint 0 vint dc 0 ac 1
rleak vint vrest 1g

.control
set num_threads=1
op
let power_mw = abs(1e3 * i(vdd_dut) * v(vdd))
set power_mw = "$&power_mw"
ac lin 3 10k 100meg
let yfine = 1 / v(vfine)
let yint = 1 / v(vint)
let w = 2 * pi * frequency
let r_fine_ohm = 1 / real(yfine[0])
let cp_pf = 1e12 * imag(yfine[2]) / real(w[2])
let c_int_pf = 1e12 * imag(yint[1]) / real(w[1])
let pole_mhz = 1e-6 / (2 * pi * r_fine_ohm * cp_pf * 1e-12)

* estimate the zero Ii Ki / (2 pi C Kp Ip R) of the dual path, with Ii = Ip and the nominal Ki / Kp of 0.2
let zero_khz = 1e-3 * 0.2 / (2 * pi * r_fine_ohm * c_int_pf * 1e-12)

echo "power_mw = $power_mw"
echo "r_fine_ohm = $&r_fine_ohm"
echo "cp_pf = $&cp_pf"
echo "c_int_pf = $&c_int_pf"
echo "pole_mhz = $&pole_mhz"
echo "zero_khz = $&zero_khz"
.endc
.end
