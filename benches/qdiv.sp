qpll_qdiv bench: divider driven by the VCO buffer and loaded by the quadrature buffers

.param fin=4.8g

* supplies and bias
vdd_dut vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_buf vdd_load ibias_buf 50u
ibias_div vdd_load ibias_div 50u
ibias_qbuf vdd_load ibias_qbuf 50u

* tank drive, 0.8 V peak differential around 0.6 V, 50 ohm
vtank_p src_p 0 sin(0.6 0.4 {fin} 0 0 0)
vtank_n src_n 0 sin(0.6 0.4 {fin} 0 0 180)
rtank_p src_p tank_p 50
rtank_n src_n tank_n 50

* buffer, divider under test, quadrature buffers with their spines
xbuf vdd_load 0 tank_p tank_n ibias_buf clk_p clk_n qpll_vcobuf
xdiv vdd 0 clk_p clk_n ibias_div i_p i_n q_p q_n qpll_qdiv
xqbuf vdd_load 0 i_p i_n q_p q_n ibias_qbuf ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
cspine0 ck0 0 280f
cspine90 ck90 0 280f
cspine180 ck180 0 280f
cspine270 ck270 0 280f
ctap_fb fb_tap 0 10f
ctap_mon mon_tap 0 10f

* start the ring off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

.control
set num_threads=1
let start = 2.5n
let stop = 4.5n

foreach freq 4.45g 5.15g 4.8g
  alterparam fin=$freq
  reset
  tran 1p 4.5n 0 1p

  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let power = -v(vdd) * i(vdd_dut)

  * preset each measure so that a failed one cannot pass on a stale value
  let i_max = 0
  let i_min = 0
  let supply = 0
  let i_first = -1
  let i_last = -1
  meas tran i_max max vi from=$&start to=$&stop > /dev/null
  meas tran i_min min vi from=$&start to=$&stop > /dev/null
  meas tran supply avg power from=$&start to=$&stop > /dev/null
  meas tran i_first when vi=0 rise=1 td=$&start > /dev/null
  meas tran i_last when vi=0 rise=4 td=$&start > /dev/null
  if (i_first < 0) | (i_last < 0) | (i_max <= i_min)
    echo "qdiv gives no output at $freq"
    let period = 0
    let divides = 0
  else
    let period = (i_last - i_first) / 3
    let divides = abs(period * $freq / 2 - 1) lt 0.01
  end

  if $freq eq 4.45g
    echo "f_in_min_ok = $&divides"
  end
  if $freq eq 5.15g
    echo "f_in_max_ok = $&divides"
  end
end

* average the lag of Q behind I over three cycles at 4.8 GHz
if period = 0
  echo "qdiv does not divide at 4.8 GHz"
  quit 1
end
let lag = 0
foreach k 1 2 3
  let i_edge = -1
  let q_edge = -1
  meas tran i_edge when vi=0 rise=$k td=$&start > /dev/null
  meas tran q_edge when vq=0 rise=1 td=$&i_edge > /dev/null
  if (i_edge < 0) | (q_edge < 0)
    echo "qdiv quadrature measure failed"
    quit 1
  end
  let lag = lag + (q_edge - i_edge) / 3
end
let skew = 360 * lag / period - 90
let swing = 500 * (i_max - i_min)
let mw = 1000 * supply
echo "i_q_skew_deg = $&skew"
echo "swing_mv = $&swing"
echo "power_mw = $&mw"
.endc

.end
