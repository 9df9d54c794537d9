integral charge pump, vint held by a source: currents over vint, preset and pump_en off

.include spice/cp_int_bench.spice

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = $&vsup

* read the preset error with up held on the preset pump
alter vup dc = $vs
alter vupb dc = 0
op
let preset_error_mv = 1e3 * (v(vint_preset) - v(vmid))
set preset_error_mv = "$&preset_error_mv"

* sweep vint with up held
dc vint 0.3 0.9 0.05
let iup = i(vint)
set sweep_up = $curplot

* sweep vint with down held, then compare over the whole range
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
dc vint 0.3 0.9 0.05
let idn = -i(vint)
let iupv = {$sweep_up}.iup
let mismatch = 200 * abs(iupv - idn) / (iupv + idn)
let mismatch_pct = vecmax(mismatch)
let iup_ua = 1e6 * iupv[6]
let idn_ua = 1e6 * idn[6]
let up_low = vecmin(iupv)
let dn_low = vecmin(idn)
let lowest = (up_low + dn_low - abs(up_low - dn_low)) / 2
let compliance_pct = 200 * lowest / (iupv[6] + idn[6])
set iup_ua = "$&iup_ua"
set idn_ua = "$&idn_ua"
set mismatch_pct = "$&mismatch_pct"
set compliance_pct = "$&compliance_pct"

* check that pump_en low leaves vint alone
alter ven dc = 0
op
let off_na = 1e9 * abs(i(vint))
set off_na = "$&off_na"

echo "iup_ua = $iup_ua"
echo "idn_ua = $idn_ua"
echo "mismatch_pct = $mismatch_pct"
echo "compliance_pct = $compliance_pct"
echo "off_na = $off_na"
echo "preset_error_mv = $preset_error_mv"
.endc
.end
