qpll_qbuf bench: quadrature buffers driven by the divider, four loaded spines

* supplies and bias
vdd_dut vdd 0 {vdd}
vdd_lane vdd_lane 0 {vdd}
ibias_buf vdd_lane ibias_buf 50u
ibias_div vdd_lane ibias_div 50u
ibias_qbuf vdd_lane ibias_qbuf 50u

* tank at 4.8 GHz, 0.8 V peak differential around 0.6 V, through the tank's half resistance
vtank_p src_p 0 sin(0.6 0.4 4.8g 0 0 0)
vtank_n src_n 0 sin(0.6 0.4 4.8g 0 0 180)
rtank_p src_p tank_p 150
rtank_n src_n tank_n 150

* VCO buffer and divider drive the buffers under test
xbuf vdd_lane 0 tank_p tank_n ibias_buf clk_p clk_n qpll_vcobuf
xdiv vdd_lane 0 clk_p clk_n ibias_div i_p i_n q_p q_n qpll_qdiv
xqbuf vdd 0 i_p i_n q_p q_n ibias_qbuf ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf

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

* divider taps: div16 and prescaler inputs
ctap_fb fb_tap 0 10f
ctap_mon mon_tap 0 10f

* start the ring off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

.control
set num_threads=1
tran 1p 10n 0 1p

let start = 6n
let cycles = 8
let threshold = v(vdd)[0] / 2
let power = -v(vdd) * i(vdd_dut)

* average the four spacings over eight cycles of ck0
let spacing = vector(4) * 0
let period_sum = 0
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
  let spacing[0] = spacing[0] + t90 - t0
  let spacing[1] = spacing[1] + t180 - t90
  let spacing[2] = spacing[2] + t270 - t180
  let spacing[3] = spacing[3] + t360 - t270
  let period_sum = period_sum + tnext - t0
  let k = k + 1
end

let supply = 0
meas tran supply avg power from=$&start to=10n > /dev/null
if supply <= 0
  echo "quad: supply measure failed"
  quit 1
end

let degrees = 360 * spacing / period_sum
let error = vecmax(abs(degrees - 90))
let frequency = cycles / period_sum / 1e9
let mw = 1000 * supply
echo "spacing_error_deg = $&error"
echo "output_ghz = $&frequency"

* measure duty cycle and 20 to 80 % rise time of every phase
let rise_worst = 0
foreach phase ck0 ck90 ck180 ck270
  let up = -1
  let down = -1
  let again = -1
  let low = -1
  let high = -1
  meas tran up when v($phase)=$&threshold rise=2 td=$&start > /dev/null
  meas tran down when v($phase)=$&threshold fall=1 td=$&up > /dev/null
  meas tran again when v($phase)=$&threshold rise=7 td=$&start > /dev/null
  meas tran low when v($phase)='0.2*v(vdd)[0]' rise=1 td='up-50p' > /dev/null
  meas tran high when v($phase)='0.8*v(vdd)[0]' rise=1 td=$&low > /dev/null
  if (up < 0) | (down < 0) | (again < 0) | (low < 0) | (high < 0)
    echo "qbuf: duty or rise measure failed on $phase"
    quit 1
  end
  let duty = 100 * (down - up) / ((again - up) / 5)
  let rise = (high - low) / 1p
  echo "duty_{$phase}_pct = $&duty"
  if rise > rise_worst
    let rise_worst = rise
  end
end
echo "rise_ps = $&rise_worst"
echo "power_mw = $&mw"
.endc

.end
