qpll_qdiv bench: divider clocked from the oscillator's own tank through the VCO buffer, quadrature buffer load

.param band_code=8 vint_set=0.6 line_extra=0

* supplies: divider under test, oscillator with its bias, the other clock blocks
vdd_dut vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vdd_load vdd_load 0 {vdd}

* bias cell enabled, fast start off
vpd pd_src 0 0
rpd pd_src pd 1k
vfs fs_src 0 0
rfs fs_src fast_start 1k
xbias vdd_osc 0 pd fast_start ibias_cp ibias_vco ibias_cml_out vrest vmid vvar vwin_lo vwin_hi qpll_bias

* ammeter on the ibias_cml line, and a current that moves the line off nominal (positive draws from it)
vcml_meter ibias_cml_out ibias_cml 0
iline ibias_cml 0 {line_extra}

* receivers of the other bias outputs: pump and comparator diodes, wire estimates
xcp1 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp3 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
cwicp ibias_cp 0 80f
cwicml ibias_cml 0 80f
cwivco ibias_vco 0 80f
cwrest vrest 0 60f
cwmid vmid 0 60f
cwvar vvar 0 60f

* oscillator and coil; the band code and vint come from bench sources, vint and vfine through the filter's
* resistance and capacitance
vband0 band0 0 {vdd*(floor(band_code/1)-2*floor(band_code/2))}
vband1 band1 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vband2 band2 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vband3 band3 0 {vdd*(floor(band_code/8)-2*floor(band_code/16))}
vint_src vint_in 0 {vint_set}
rint vint_in vint 4k
cint vint 0 20p
vfine_src vfine_in 0 0.6
rfine vfine_in vfine 4k
cfine vfine 0 3.3p
xvco vdd_osc 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil

* kick the tank once so that start-up does not wait on numerical noise
ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)

* VCO buffer, divider under test, quadrature buffers with their spines
xbuf vdd_load 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xdiv vdd 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf vdd_load 0 i_p i_n q_p q_n ibias_cml dly_mid dly_mid dly_mid dly_mid ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
* qbuf's actuators at mid, where the spacing loops hold them on average
vdly dly_src 0 {vdd/2}
rdly dly_src dly_mid 10k
cdly dly_mid 0 100f
cspine0 ck0 0 280f
cspine90 ck90 0 280f
cspine180 ck180 0 280f
cspine270 ck270 0 280f
ctap_fb fb_tap 0 10f
ctap_mon mon_tap 0 10f
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates

* start the ring off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

.control
set num_threads=1
let start = 5n
let stop = 8n
let line_nominal = 0
let extra = 0

* run the nominal line in band 8, then at the ends of the oscillator's span (band 0 at vint 0.3 V, band 15 at
* 0.9 V), then band 8 with the line at 70 % and 150 % of the nominal current, which case 1 measures as the
* ammeter's mean over the window
foreach case 1 2 3 4 5
  if $case = 1
    alterparam band_code=8
    alterparam vint_set=0.6
    alterparam line_extra=0
  end
  if $case = 2
    alterparam band_code=0
    alterparam vint_set=0.3
  end
  if $case = 3
    alterparam band_code=15
    alterparam vint_set=0.9
  end
  if $case = 4
    let extra = 0.3 * line_nominal
    alterparam band_code=8
    alterparam vint_set=0.6
    alterparam line_extra=$&extra
  end
  if $case = 5
    let extra = -0.5 * line_nominal
    alterparam line_extra=$&extra
  end
  reset
  echo "qdiv: case $case"
  tran 1p $&stop 0 1p

  let vin = v(tank_p) - v(tank_n)
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let power = -v(vdd) * i(vdd_dut)

  * preset each measure so that a failed one cannot pass on a stale value
  let tank_first = -1
  let tank_last = -1
  let i_max = 0
  let i_min = 0
  let i_first = -1
  let i_last = -1
  let supply = 0
  let line_current = 0
  meas tran tank_first when vin=0 rise=1 td=$&start > /dev/null
  meas tran tank_last when vin=0 rise=9 td=$&start > /dev/null
  meas tran i_max max vi from=$&start to=$&stop > /dev/null
  meas tran i_min min vi from=$&start to=$&stop > /dev/null
  meas tran i_first when vi=0 rise=1 td=$&start > /dev/null
  meas tran i_last when vi=0 rise=4 td=$&start > /dev/null
  meas tran supply avg power from=$&start to=$&stop > /dev/null
  meas tran line_current avg i(vcml_meter) from=$&start to=$&stop > /dev/null
  if (tank_first < 0) | (tank_last < 0) | (supply <= 0) | (line_current <= 0)
    echo "qdiv: tank, supply or line measure failed in case $case"
    quit 1
  end
  let tank_period = (tank_last - tank_first) / 8
  let tank = 1e-9 / tank_period

  * a divider counts as working when I swings at least 100 mV, runs at half the tank frequency and Q lags it
  * by 45 to 135 degrees; the swing is needed because the clock's feedthrough alone gives a stalled divider's
  * outputs crossings at the right period
  let swing = 500 * (i_max - i_min)
  let period = 0
  let skew_found = 0
  let divides = 0
  if (i_first < 0) | (i_last < 0) | (i_max <= i_min)
    echo "qdiv gives no output in case $case"
  else
    let period = (i_last - i_first) / 3
    let lag = 0
    let lag_found = 1
    foreach k 1 2 3
      let i_edge = -1
      let q_edge = -1
      meas tran i_edge when vi=0 rise=$k td=$&start > /dev/null
      meas tran q_edge when vq=0 rise=1 td=$&i_edge > /dev/null
      if (i_edge < 0) | (q_edge < 0)
        let lag_found = 0
      end
      let lag = lag + (q_edge - i_edge) / 3
    end
    if lag_found = 0
      echo "qdiv: no Q edge after an I edge in case $case"
    else
      let skew = 360 * lag / period - 90
      let skew_found = 1
      let divides = (abs(period / (2 * tank_period) - 1) lt 0.01) & (abs(skew) lt 45) & (swing ge 100)
    end
  end
  let mw = 1000 * supply

  if $case = 1
    if divides = 0
      echo "qdiv does not divide in quadrature in band 8"
      quit 1
    end
    let line_nominal = line_current
    let line_ua = 1e6 * line_current
    echo "ibias_cml_ua = $&line_ua"
    echo "tank_ghz = $&tank"
    echo "i_q_skew_deg = $&skew"
    echo "swing_mv = $&swing"
    echo "power_mw = $&mw"
  end
  if $case = 2
    echo "tank_low_ghz = $&tank"
    echo "f_in_min_ok = $&divides"
  end
  if $case = 3
    echo "tank_high_ghz = $&tank"
    echo "f_in_max_ok = $&divides"
  end

  * the bias cell's own current moves a little with the line voltage, so the line's share is measured, and a
  * skew that could not be measured is left out rather than printed as zero
  if $case > 3
    let share = 100 * (line_current - extra) / line_nominal
    if $case = 4
      set label = bias70
    else
      set label = bias150
    end
    echo "line_{$label}_pct = $&share"
    echo "divides_{$label}_ok = $&divides"
    if skew_found = 1
      echo "i_q_skew_{$label}_deg = $&skew"
    end
    echo "swing_{$label}_mv = $&swing"
  end
end
.endc

.end
