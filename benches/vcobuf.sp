qpll_vcobuf bench: buffer on the oscillator's own tank and the shared ibias_cml line, divider load

.param band_code=8 vint_set=0.6 line_extra=0

* supplies: buffer under test, oscillator with its bias, loads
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

* buffer under test, its divider load, and the quadrature buffers' mirror diode on the line
xbuf vdd 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xdiv vdd_load 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
* the extracted divider carries its own wiring on clk_p and clk_n, in place of 10 fF estimates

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
  echo "vcobuf: case $case"
  tran 1p $&stop 0 1p

  let vin = v(tank_p) - v(tank_n)
  let vout = v(clk_p) - v(clk_n)
  let power = -v(vdd) * i(vdd_dut)

  * preset each measure so that a failed one cannot pass on a stale value
  let in_max = 0
  let in_min = 0
  let out_max = 0
  let out_min = 0
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  let supply = 0
  let line_current = 0
  meas tran in_max max vin from=$&start to=$&stop > /dev/null
  meas tran in_min min vin from=$&start to=$&stop > /dev/null
  meas tran out_max max vout from=$&start to=$&stop > /dev/null
  meas tran out_min min vout from=$&start to=$&stop > /dev/null
  meas tran rise1 when vout=0 rise=1 td=$&start > /dev/null
  meas tran fall1 when vout=0 fall=1 td=$&rise1 > /dev/null
  meas tran rise2 when vout=0 rise=5 td=$&start > /dev/null
  meas tran supply avg power from=$&start to=$&stop > /dev/null
  meas tran line_current avg i(vcml_meter) from=$&start to=$&stop > /dev/null

  if (in_max <= in_min) | (out_max <= out_min) | (rise1 < 0) | (fall1 < 0) | (rise2 < 0) | (supply <= 0) | (line_current <= 0)
    echo "vcobuf measure failed in case $case"
    quit 1
  end

  let swing = 500 * (out_max - out_min)
  let gain = 20 * log10((out_max - out_min) / (in_max - in_min))
  let duty = 100 * (fall1 - rise1) / ((rise2 - rise1) / 4)
  let tank = 4 / (rise2 - rise1) / 1e9
  let mw = 1000 * supply
  if $case = 1
    let line_nominal = line_current
    let line_ua = 1e6 * line_current
    echo "ibias_cml_ua = $&line_ua"
    echo "tank_ghz = $&tank"
    echo "swing_mv = $&swing"
    echo "gain_db = $&gain"
    echo "duty_pct = $&duty"
    echo "power_mw = $&mw"
  end
  if $case = 2
    echo "tank_low_ghz = $&tank"
    echo "swing_low_mv = $&swing"
    echo "duty_low_pct = $&duty"
  end
  if $case = 3
    echo "tank_high_ghz = $&tank"
    echo "swing_high_mv = $&swing"
    echo "duty_high_pct = $&duty"
  end

  * the bias cell's own current moves a little with the line voltage, so the line's share is measured
  let share = 100 * (line_current - extra) / line_nominal
  if $case = 4
    echo "line_bias70_pct = $&share"
    echo "swing_bias70_mv = $&swing"
    echo "duty_bias70_pct = $&duty"
  end
  if $case = 5
    echo "line_bias150_pct = $&share"
    echo "swing_bias150_mv = $&swing"
    echo "duty_bias150_pct = $&duty"
  end
end
.endc

.end
