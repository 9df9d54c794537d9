qpll quadrature: oscillator tank, VCO buffer, divider and quadrature buffers into four loaded spines

* supplies: clock path under test, oscillator with its bias, lanes and tap receivers
vdd_dut vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vdd_lane vdd_lane 0 {vdd}

* bias cell enabled, fast start off
vpd pd_src 0 0
rpd pd_src pd 1k
vfs fs_src 0 0
rfs fs_src fast_start 1k
xbias vdd_osc 0 pd fast_start ibias_cp ibias_vco ibias_cml_out vrest vmid vvar vwin_lo vwin_hi qpll_bias
vcml_meter ibias_cml_out ibias_cml 0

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

* oscillator and coil in band 8, vint and vfine at 0.6 V through the filter's resistance and capacitance
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vint_src vint_in 0 0.6
rint vint_in vint 4k
cint vint 0 20p
vfine_src vfine_in 0 0.6
rfine vfine_in vfine 4k
cfine vfine 0 3.3p
xvco vdd_osc 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil

* start in steady oscillation from the corner's preset state. Every net of the clock path is held at its value
* at a peak of the coil current in a nominal long start, and two currents that end after 1 ps carry that peak
* through the coil at the operating point, while the bias lines, the tank and the sample's own mismatch come
* from the operating point. The state is a generated include because a run is one mismatch sample and cannot
* make the nominal state itself. An unknown supply or coil Q stops the run at the include's last block.
.include spice/quad_preset.spice

* clock path
xbuf vdd 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xdiv vdd 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf vdd 0 i_p i_n q_p q_n ibias_cml ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates

* 1 mm spines (200 fF estimate) and four lanes on each phase
cspine0 ck0 0 200f
cspine90 ck90 0 200f
cspine180 ck180 0 200f
cspine270 ck270 0 200f
xlane0a vdd_lane 0 ck0 qpll_laneload
xlane0b vdd_lane 0 ck0 qpll_laneload
xlane0c vdd_lane 0 ck0 qpll_laneload
xlane0d vdd_lane 0 ck0 qpll_laneload
xlane90a vdd_lane 0 ck90 qpll_laneload
xlane90b vdd_lane 0 ck90 qpll_laneload
xlane90c vdd_lane 0 ck90 qpll_laneload
xlane90d vdd_lane 0 ck90 qpll_laneload
xlane180a vdd_lane 0 ck180 qpll_laneload
xlane180b vdd_lane 0 ck180 qpll_laneload
xlane180c vdd_lane 0 ck180 qpll_laneload
xlane180d vdd_lane 0 ck180 qpll_laneload
xlane270a vdd_lane 0 ck270 qpll_laneload
xlane270b vdd_lane 0 ck270 qpll_laneload
xlane270c vdd_lane 0 ck270 qpll_laneload
xlane270d vdd_lane 0 ck270 qpll_laneload

* taps into div16 and the prescaler (idle, as in lock), 100 um of wire each. Hold div16 in reset and the
* prescaler cleared at the operating point, because their dynamic nodes leave it without a solution
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src div_rst 1k
ven en_src 0 0
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
rclr clr_src mon_clr 1k
xdiv16 vdd_lane 0 fb_tap div_rst fb_clk qpll_div16
xpresc vdd_lane 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc
cwfbtap fb_tap 0 20f
cwmontap mon_tap 0 20f
cwfb fb_clk 0 50f

.control
set num_threads=1
* measured window
* On seeds 1 to 3 at tt and slow, two cycles of ck0 from 4 ns gave the spacing error of 24 cycles from 16 ns
* within 0.041 deg, from a preset written on the resized oscillator. From 3 ns one slow sample was 0.069 deg off
* (doc/quad_cycles.md). The stop leaves at least 0.25 ns after the third ck0 edge at fast.
let start = 4n
let stop = 5.5n
let cycles = 2
* A 2 ps step is about 200 steps a period of the outputs. 1 ps gave the same spacing within 0.001 deg
* and the same duty within 0.01% at tt without mismatch, at twice the cost.
echo "quad: transient to 5.5 ns"
tran 2p $&stop 0 2p

let threshold = v(vdd)[0] / 2
let power = -v(vdd) * i(vdd_dut)

* average the four spacings over the cycles of ck0
echo "quad: phase spacing"
let spacing = vector(4) * 0
let period_sum = 0
let first = -1
let last = -1
let k = 1
while k le cycles
  let t0 = -1
  let t90 = -1
  let t180 = -1
  let t270 = -1
  let t360 = -1
  let tnext = -1
  meas tran t0 when v(ck0)=$&threshold rise=$&k td=$&start > /dev/null
  meas tran t90 when v(ck90)=$&threshold rise=1 td=$&t0 > /dev/null
  meas tran t180 when v(ck180)=$&threshold rise=1 td=$&t90 > /dev/null
  meas tran t270 when v(ck270)=$&threshold rise=1 td=$&t180 > /dev/null
  meas tran t360 when v(ck0)=$&threshold rise=1 td=$&t270 > /dev/null
  let t0_after = t0 + 10p
  meas tran tnext when v(ck0)=$&threshold rise=1 td=$&t0_after > /dev/null
  if (t0 < 0) | (t90 < 0) | (t180 < 0) | (t270 < 0) | (t360 < 0) | (tnext < 0)
    echo "quad: a phase has no rising edge in cycle $&k"
    quit 1
  end

  * check that the chain ck0, ck90, ck180, ck270 closes on the next ck0 edge
  if abs(t360 - tnext) > 1p
    echo "quad: phases out of order in cycle $&k"
    quit 1
  end
  if k = 1
    let first = t0
  end
  let last = tnext
  let spacing[0] = spacing[0] + t90 - t0
  let spacing[1] = spacing[1] + t180 - t90
  let spacing[2] = spacing[2] + t270 - t180
  let spacing[3] = spacing[3] + t360 - t270
  let period_sum = period_sum + tnext - t0
  let k = k + 1
end

* each phase's first pulse over its mean period
echo "quad: duty cycles"
let duties = vector(4) * 0
let index = 0
let again_rise = cycles + 1
foreach phase ck0 ck90 ck180 ck270
  let up = -1
  let down = -1
  let again = -1
  meas tran up when v($phase)=$&threshold rise=1 td=$&start > /dev/null
  meas tran down when v($phase)=$&threshold fall=1 td=$&up > /dev/null
  meas tran again when v($phase)=$&threshold rise=$&again_rise td=$&start > /dev/null
  if (up < 0) | (down < 0) | (again < 0)
    echo "quad: duty measure failed on $phase"
    quit 1
  end
  let duties[index] = 100 * (down - up) / ((again - up) / cycles)
  let index = index + 1
end

* clock path supply and the ibias_cml line
* Both are averaged over the measured periods of ck0, because the short span from start to stop ends
* inside a period.
let supply = 0
let line_current = 0
meas tran supply avg power from=$&first to=$&last > /dev/null
meas tran line_current avg i(vcml_meter) from=$&first to=$&last > /dev/null
if (supply <= 0) | (line_current <= 0)
  echo "quad: supply or line measure failed"
  quit 1
end

let degrees = 360 * spacing / period_sum
let error = vecmax(abs(degrees - 90))
let frequency = cycles / period_sum / 1e9
let mw = 1000 * supply
let line_ua = 1e6 * line_current
let duty0 = duties[0]
let duty90 = duties[1]
let duty180 = duties[2]
let duty270 = duties[3]
echo "spacing_error_deg = $&error"
echo "output_ghz = $&frequency"
echo "duty_ck0_pct = $&duty0"
echo "duty_ck90_pct = $&duty90"
echo "duty_ck180_pct = $&duty180"
echo "duty_ck270_pct = $&duty270"
echo "ibias_cml_ua = $&line_ua"
echo "power_mw = $&mw"
.endc

.end
