qpll bias bench

.include spice/qpll_vco_sizes.spice
.param tpd=0.1u tfast=1u tstep=20u tend=60u tramp=1u thold=20u tail_vds=0.3

* Load one bias cell with the consumers of its current outputs
.subckt bias_loads vdd_vco ibias_cp ibias_cml ibias_vco
* three pump and comparator diodes
xcp1 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp3 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
* three CML diodes
xcml1 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml3 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
* VCO tail at the generated size, its drain held where the oscillating core leaves it
xtail top ibias_vco vdd_vco vdd_vco sg13_lv_pmos w='vco_wt' l='vco_lt' ng='vco_ngt'
vtop vdd_vco top {tail_vds}
cwire ibias_vco 0 80f
* Replica of the cell's tail diode with its drain held at its gate, which reads the diode's own current
xreplica replica ibias_vco vdd_vco vdd_vco sg13_lv_pmos w='vco_wd' l='vco_ld' ng='vco_ngd'
ereplica replica 0 ibias_vco 0 1
.ends

* Power the cell, the oscillator tail and the second copy separately
vdd_dut vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* Release pd at tpd and hold fast_start high for tfast after it, low before it as qpll_ctrl drives it
vpd pd_src 0 dc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd pd_src pd 1k
vfs fs_src 0 dc 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd} {tpd+tfast} {vdd} {tpd+tfast+50p} 0)
rfs fs_src fast_start 1k

* Measure the current outputs through ammeters
xdut vdd 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias
vcp ibias_cp cp_load 0
vcml ibias_cml cml_load 0
xloads vdd_vco cp_load cml_load ibias_vco bias_loads

* Load vrest and vmid with wire capacitance and the pump's return current (dc sweep, ac injection and
* steps of plus and minus 160 uA)
* vvar carries the oscillator's varactor bias network, 7 pF in a small-signal run of qpll_vco at tt
crest vrest 0 3p
cmid vmid 0 3p
cvar vvar 0 7p
itest 0 itest_out dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep+1n} 160u {tstep+1u} 160u {tstep+1u+1n} -160u
+ {tstep+2u} -160u {tstep+2u+1n} 0)
vitest itest_out vrest 0
imid 0 vmid dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+1n} 160u {tstep+1u} 160u {tstep+1u+1n} -160u
+ {tstep+2u} -160u {tstep+2u+1n} 0)

* Start a second copy without fast start
xslow vdd_aux 0 pd 0 ibias_cp2 ibias_vco2 ibias_cml2 vrest2 vmid2 vvar2 vwin_lo2 vwin_hi2 qpll_bias
xloads2 vdd_vco ibias_cp2 ibias_cml2 ibias_vco2 bias_loads
crest2 vrest2 0 3p
cmid2 vmid2 0 3p

* Ramp the supply of a third copy over 20 us with pd held low
vdd_ramp vdd_ramp 0 pwl(0 0 20u {vdd})
xramp vdd_ramp 0 0 0 ibias_cp3 ibias_vco3 ibias_cml3 vrest3 vmid3 vvar3 vwin_lo3 vwin_hi3 qpll_bias
vcp3 ibias_cp3 cp_load3 0
xloads3 vdd_vco cp_load3 ibias_cml3 ibias_vco3 bias_loads
crest3 vrest3 0 3p

* Ramp the supply of a fourth copy over tramp and hold pd high for thold after it, the least time that rst_n is
* low with the supply in range (datasheet, Start-up). Drive fast_start as qpll_ctrl does: low while pd is high,
* high for BIAS_FAST_CYCLES (tfast at 150 MHz) from pd's fall. In power-down vfilt charges only through RF, so
* the hold sets where it starts.
vdd_up vdd_up 0 pwl(0 0 {tramp} {vdd})
vpd_up pd_up_src 0 pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {tramp+thold+50p} 0)
rpd_up pd_up_src pd_up 1k
vfs_up fs_up_src 0 pwl(0 0 {tramp+thold} 0 {tramp+thold+50p} {vdd} {tramp+thold+tfast} {vdd}
+ {tramp+thold+tfast+50p} 0)
rfs_up fs_up_src fast_start_up 1k
xup vdd_up 0 pd_up fast_start_up ibias_cp4 ibias_vco4 ibias_cml4 vrest4 vmid4 vvar4 vwin_lo4 vwin_hi4 qpll_bias
vcp4 ibias_cp4 cp_load4 0
vcml4 ibias_cml4 cml_load4 0
xloads4 vdd_up cp_load4 cml_load4 ibias_vco4 bias_loads
crest4 vrest4 0 3p
cmid4 vmid4 0 3p
cvar4 vvar4 0 7p

* A fifth copy as the fourth with pd released tpd after the ramp, shorter than the least hold, for the record
vpd_br pd_br_src 0 pwl(0 0 {tramp} {vdd} {tramp+tpd} {vdd} {tramp+tpd+50p} 0)
rpd_br pd_br_src pd_br 1k
vfs_br fs_br_src 0 pwl(0 0 {tramp+tpd} 0 {tramp+tpd+50p} {vdd} {tramp+tpd+tfast} {vdd} {tramp+tpd+tfast+50p} 0)
rfs_br fs_br_src fast_start_br 1k
xbr vdd_up 0 pd_br fast_start_br ibias_cp5 ibias_vco5 ibias_cml5 vrest5 vmid5 vvar5 vwin_lo5 vwin_hi5 qpll_bias
vcp5 ibias_cp5 cp_load5 0
vcml5 ibias_cml5 cml_load5 0
xloads5 vdd_up cp_load5 cml_load5 ibias_vco5 bias_loads
crest5 vrest5 0 3p
cmid5 vmid5 0 3p
cvar5 vvar5 0 7p

* Filter resistor of the loop, RFINE's size, for ibias_cp times R over temperature
xrfine rfine_top 0 0 rppd w=2u l=30.7u b=0
vrfine rfine_top 0 1

.csparam tpd={tpd} tfast={tfast} tstep={tstep} tend={tend} tramp={tramp} thold={thold}
.csparam tail_ratio={vco_wt/vco_wd}

.control
set num_threads=1

* Compute every figure from vectors of a fresh plot and hold it in a variable, never in a .meas result.
* Destroy the old plots before each analysis, so that a failed analysis or search leaves an empty figure
* instead of a stale one.

* Find the operating point with pd low
echo "operating point"
destroy all
op
let ibias_cp_v = i(vcp) * 1e6
set ibias_cp = $&ibias_cp_v
let ibias_cml_v = i(vcml) * 1e6
set ibias_cml = $&ibias_cml_v
let ibias_vco_v = i(e.xloads.ereplica) * 1e6
set ibias_vco = $&ibias_vco_v
let itail_v = -i(v.xloads.vtop) * 1e3
set itail = $&itail_v
let vrest_v = v(vrest)
set vrest = $&vrest_v
let vmid_v = v(vmid)
set vmid = $&vmid_v
let vvar_v = v(vvar)
set vvar = $&vvar_v
let vwin_lo_v = v(vwin_lo)
set vwin_lo = $&vwin_lo_v
let vwin_hi_v = v(vwin_hi)
set vwin_hi = $&vwin_hi_v
let vrest2_v = v(vrest2)
set vrest2 = $&vrest2_v
let vsup_v = v(vdd)
set vsup = $&vsup_v
if i(vcp) < 1u
  echo "error: the bias did not start in the operating point"
end

* Measure the output impedance of vrest at three frequencies, over the band and up to 1 GHz
echo "output impedance"
destroy all
ac lin 1 10k 10k
let zout_10k_v = abs(v(vrest))
set zout_10k = $&zout_10k_v
destroy all
ac lin 1 2Meg 2Meg
let zout_2m_v = abs(v(vrest))
set zout_2m = $&zout_2m_v
destroy all
ac lin 1 20Meg 20Meg
let zout_20m_v = abs(v(vrest))
set zout_20m = $&zout_20m_v
destroy all
ac dec 20 10k 20Meg
let zout_band_v = vecmax(abs(v(vrest)))
set zout_band = $&zout_band_v
destroy all
ac dec 20 1k 1G
let zout_peak_v = vecmax(abs(v(vrest)))
set zout_peak = $&zout_peak_v

* Repeat over the band and up to 1 GHz for vmid
alter @itest[acmag] = 0
alter @imid[acmag] = 1
destroy all
ac dec 20 10k 20Meg
let zout_mid_band_v = vecmax(abs(v(vmid)))
set zout_mid_band = $&zout_mid_band_v
destroy all
ac dec 20 1k 1G
let zout_mid_peak_v = vecmax(abs(v(vmid)))
set zout_mid_peak = $&zout_mid_peak_v
alter @itest[acmag] = 1
alter @imid[acmag] = 0

* Measure the output noise density at 1 MHz. Keep the Sparse solver, because KLU breaks noise, and name an
* input source with an ac value, because the analysis aborts otherwise.
echo "noise"
destroy all
noise v(vrest) itest lin 1 1Meg 1Meg
let noise_1m_v = onoise_spectrum * 1e9
set noise_1m = $&noise_1m_v

* Repeat for the tail gate and vvar, which feed the oscillator directly
destroy all
noise v(ibias_vco, vdd) itest lin 1 1Meg 1Meg
let noise_gate_v = onoise_spectrum * 1e9
set noise_gate = $&noise_gate_v
destroy all
noise v(vvar) itest lin 1 1Meg 1Meg
let noise_vvar_v = onoise_spectrum * 1e9
set noise_vvar = $&noise_vvar_v

* Find the first load current that moves vrest by 10 mV, sinking and sourcing
echo "load sweep"
destroy all
dc itest -600u 600u 2u
let iload = i(vitest)
let outside = abs(v(vrest) - $vrest) gt 10m
let sinking = outside * (iload gt 0)
let sourcing = outside * (iload lt 0)
let isink_v = vecmin(iload * sinking + 600u * (1 - sinking)) * 1e6
set isink = $&isink_v
let isource_v = vecmin(-iload * sourcing + 600u * (1 - sourcing)) * 1e6
set isource = $&isource_v
if $isink > 599
  echo "note: vrest stays within 10 mV up to the sweep limit when sinking"
end
if $isource > 599
  echo "note: vrest stays within 10 mV up to the sweep limit when sourcing"
end

* Start from pd release, then step the load on vrest and vmid
echo "cold start"
destroy all
tran 10n $&tend 0 10n
let err = abs(v(vrest) - $vrest)
let late = vecmax((err gt 1m) * (time lt tstep) * time)
let settle_v = (late - tpd) * 1e6
set settle = $&settle_v
if late > tstep - 100n
  echo "error: vrest did not settle before the load steps"
end
let late = vecmax((abs(v(vrest2) - $vrest2) gt 1m) * time)
let settle_no_fast_v = (late - tpd) * 1e6
set settle_no_fast = $&settle_no_fast_v
if late > tend - 100n
  echo "error: vrest without fast start did not settle within the run"
end
let ramp_cp_v = i(vcp3)[length(time) - 1] * 1e6
set ramp_cp = $&ramp_cp_v
let ramp_rest_v = v(vrest3)[length(time) - 1]
set ramp_rest = $&ramp_rest_v
let down = (time gt 10n) * (time lt tpd)
let pd_supply_v = vecmax(abs(i(vdd_dut)) * down) * 1e6
set pd_supply = $&pd_supply_v
let pd_ibias_v = vecmax((abs(i(vcp)) + abs(i(vcml)) + abs(i(v.xloads.vtop)) / tail_ratio) * down) * 1e6
set pd_ibias = $&pd_ibias_v
let steps = (time gt tstep) * (time lt tstep + 3u)
let step_rest_v = vecmax(err * steps) * 1e3
set step_rest = $&step_rest_v
let step_mid_v = vecmax(abs(v(vmid) - $vmid) * steps) * 1e3
set step_mid = $&step_mid_v

* Time each output of the powered-up copies from pd release to its last excursion from the end value
let last = length(time) - 1
let release = tramp + thold
let late = vecmax((abs(v(vrest4) - v(vrest4)[last]) gt 1m) * time)
let up_rest_v = (late - release) * 1e6
set up_rest = $&up_rest_v
let late = vecmax((abs(v(vmid4) - v(vmid4)[last]) gt 1m) * time)
let up_mid_v = (late - release) * 1e6
set up_mid = $&up_mid_v
let late = vecmax((abs(v(vvar4) - v(vvar4)[last]) gt 1m) * time)
let up_var_v = (late - release) * 1e6
set up_var = $&up_var_v
let late = vecmax((abs(v(ibias_vco4) - v(ibias_vco4)[last]) gt 1m) * time)
let up_gate_v = (late - release) * 1e6
set up_gate = $&up_gate_v
let late = vecmax((abs(i(vcp4) - i(vcp4)[last]) gt 0.01 * abs(i(vcp4)[last])) * time)
let up_cp_v = (late - release) * 1e6
set up_cp = $&up_cp_v
let late = vecmax((abs(i(vcml4) - i(vcml4)[last]) gt 0.01 * abs(i(vcml4)[last])) * time)
let up_cml_v = (late - release) * 1e6
set up_cml = $&up_cml_v
* vfilt charges only through RF in power-down and rises all the while, so its largest value there is its value at release
let up_filt_v = vecmax(v(xup.vfilt) * (time lt release))
set up_filt = $&up_filt_v
let release = tramp + tpd
let late = vecmax((abs(v(vrest5) - v(vrest5)[last]) gt 1m) * time)
let br_rest_v = (late - release) * 1e6
set br_rest = $&br_rest_v
let late = vecmax((abs(v(vvar5) - v(vvar5)[last]) gt 1m) * time)
let br_var_v = (late - release) * 1e6
set br_var = $&br_var_v
let late = vecmax((abs(v(ibias_vco5) - v(ibias_vco5)[last]) gt 1m) * time)
let br_gate_v = (late - release) * 1e6
set br_gate = $&br_gate_v
let late = vecmax((abs(i(vcp5) - i(vcp5)[last]) gt 0.01 * abs(i(vcp5)[last])) * time)
let br_cp_v = (late - release) * 1e6
set br_cp = $&br_cp_v
let late = vecmax((abs(i(vcml5) - i(vcml5)[last]) gt 0.01 * abs(i(vcml5)[last])) * time)
let br_cml_v = (late - release) * 1e6
set br_cml = $&br_cml_v
let br_filt_v = vecmax(v(xbr.vfilt) * (time lt release))
set br_filt = $&br_filt_v
if br_gate_v > (tend - release - 5u) * 1e6
  echo "error: the tail gate of the copy released early still moves in the last 5 us of the run"
end
let end_move = vecmax(abs(v(vvar4) - v(vvar4)[last]) * (time gt tend - 5u))
if end_move > 1m
  echo "error: vvar of the powered-up copy still moves at the end of the run"
end
if i(vcp4)[last] < 1u
  echo "error: the powered-up copy did not start"
end
if i(vcp5)[last] < 1u
  echo "error: the copy released early did not start"
end

* Average the power over the settled interval before the load steps
linearize
let window = (time gt tstep - 4u) * (time lt tstep)
let power_v = -mean(i(vdd_dut) * window) / mean(window) * $vsup * 1e3
set power = $&power_v

* Sweep the temperature over the specification's range in one dc analysis, which overrides the corner's
* temperature for this analysis alone, and take ibias_cp times the filter resistor at each end
echo "temperature sweep"
destroy all
dc temp -40 125 5
let ip_r = -i(vcp) / i(vrfine) * 1e3
let tlast = length(ip_r) - 1
let ip_r_cold_v = ip_r[0]
set ip_r_cold = $&ip_r_cold_v
let ip_r_hot_v = ip_r[tlast]
set ip_r_hot = $&ip_r_hot_v
let ip_r_spread_v = (vecmax(ip_r) - vecmin(ip_r)) / mean(ip_r) * 100
set ip_r_spread = $&ip_r_spread_v
let icp_cold_v = i(vcp)[0] * 1e6
set icp_cold = $&icp_cold_v
let icp_hot_v = i(vcp)[tlast] * 1e6
set icp_hot = $&icp_hot_v
if i(vcp)[0] < 1u
  echo "error: the bias did not start at -40 C"
end

* Print the figures
echo "ibias_cp_ua = $ibias_cp"
echo "ibias_cml_ua = $ibias_cml"
echo "ibias_vco_ua = $ibias_vco"
echo "itail_vco_ma = $itail"
echo "vrest_v = $vrest"
echo "vmid_v = $vmid"
echo "vvar_v = $vvar"
echo "vwin_lo_v = $vwin_lo"
echo "vwin_hi_v = $vwin_hi"
echo "zout_vrest_ohm_10khz = $zout_10k"
echo "zout_vrest_ohm_2mhz = $zout_2m"
echo "zout_vrest_ohm_20mhz = $zout_20m"
echo "zout_vrest_ohm_max = $zout_band"
echo "zout_vrest_ohm_peak = $zout_peak"
echo "zout_vmid_ohm_max = $zout_mid_band"
echo "zout_vmid_ohm_peak = $zout_mid_peak"
echo "noise_vrest_nv_1mhz = $noise_1m"
echo "noise_vco_gate_nv_1mhz = $noise_gate"
echo "noise_vvar_nv_1mhz = $noise_vvar"
echo "isource_ua = $isource"
echo "isink_ua = $isink"
echo "vrest_step_mv = $step_rest"
echo "vmid_step_mv = $step_mid"
echo "settle_vrest_us = $settle"
echo "settle_vrest_no_fast_us = $settle_no_fast"
echo "ramp_ibias_cp_ua = $ramp_cp"
echo "ramp_vrest_v = $ramp_rest"
echo "powerup_settle_vrest_us = $up_rest"
echo "powerup_settle_vmid_us = $up_mid"
echo "powerup_settle_vvar_us = $up_var"
echo "powerup_settle_vco_gate_us = $up_gate"
echo "powerup_settle_ibias_cp_us = $up_cp"
echo "powerup_settle_ibias_cml_us = $up_cml"
echo "powerup_vfilt_at_release_v = $up_filt"
echo "powerup_brief_vfilt_at_release_v = $br_filt"
echo "powerup_brief_settle_vrest_us = $br_rest"
echo "powerup_brief_settle_vvar_us = $br_var"
echo "powerup_brief_settle_vco_gate_us = $br_gate"
echo "powerup_brief_settle_ibias_cp_us = $br_cp"
echo "powerup_brief_settle_ibias_cml_us = $br_cml"
echo "ibias_cp_ua_cold = $icp_cold"
echo "ibias_cp_ua_hot = $icp_hot"
echo "ip_r_mv_cold = $ip_r_cold"
echo "ip_r_mv_hot = $ip_r_hot"
echo "ip_r_spread_pct = $ip_r_spread"
echo "pd_supply_ua = $pd_supply"
echo "pd_ibias_ua = $pd_ibias"
echo "power_mw = $power"
.endc
.end
