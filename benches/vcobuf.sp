qpll_vcobuf bench: tank drive at 4.45, 4.8 and 5.15 GHz into the buffer, divider load

.param fin=4.8g

* supplies and bias
vdd_dut vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_buf vdd_load ibias_buf 50u
ibias_div vdd_load ibias_div 50u

* tank drive, 0.8 V peak differential around 0.6 V, 50 ohm
vtank_p src_p 0 sin(0.6 0.4 {fin} 0 0 0)
vtank_n src_n 0 sin(0.6 0.4 {fin} 0 0 180)
rtank_p src_p tank_p 50
rtank_n src_n tank_n 50

* buffer under test and its divider load
xbuf vdd 0 tank_p tank_n ibias_buf clk_p clk_n qpll_vcobuf
xdiv vdd_load 0 clk_p clk_n ibias_div i_p i_n q_p q_n qpll_qdiv

.control
set num_threads=1
let start = 2n
let stop = 4n

foreach freq 4.45g 4.8g 5.15g
  alterparam fin=$freq
  reset
  tran 1p 4n 0 1p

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
  meas tran in_max max vin from=$&start to=$&stop > /dev/null
  meas tran in_min min vin from=$&start to=$&stop > /dev/null
  meas tran out_max max vout from=$&start to=$&stop > /dev/null
  meas tran out_min min vout from=$&start to=$&stop > /dev/null
  meas tran rise1 when vout=0 rise=1 td=$&start > /dev/null
  meas tran fall1 when vout=0 fall=1 td=$&rise1 > /dev/null
  meas tran rise2 when vout=0 rise=5 td=$&start > /dev/null
  meas tran supply avg power from=$&start to=$&stop > /dev/null

  if (in_max <= in_min) | (out_max <= out_min) | (rise1 < 0) | (fall1 < 0) | (rise2 < 0) | (supply <= 0)
    echo "vcobuf measure failed at $freq"
    quit 1
  end

  let swing = 500 * (out_max - out_min)
  let gain = 20 * log10((out_max - out_min) / (in_max - in_min))
  let duty = 100 * (fall1 - rise1) / ((rise2 - rise1) / 4)
  let mw = 1000 * supply
  if $freq eq 4.8g
    echo "swing_mv = $&swing"
    echo "gain_db = $&gain"
    echo "duty_pct = $&duty"
    echo "power_mw = $&mw"
  end
  if $freq eq 4.45g
    echo "swing_low_mv = $&swing"
    echo "duty_low_pct = $&duty"
  end
  if $freq eq 5.15g
    echo "swing_high_mv = $&swing"
    echo "duty_high_pct = $&duty"
  end
end
.endc

.end
