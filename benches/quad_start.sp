qpll quadrature start: spacing loops' initial slope with every line at a rail and the clock from ideal sources

.param fclk=4.8e9 rail=0
.param line_start={rail > 0.5 ? vdd - 0.15 : 0.40}

* Differential tank peak of the oscillator model at each corner (doc/vco_sizing.md), for coil_q 11, 10 and 12
.param tank_peak={coil_q < 10.5 ? 0.52 : (coil_q > 11.5 ? 0.66 : 0.61)}
.csparam clock = {fclk}
.csparam rail_case = {rail}
.csparam line_set = {line_start}

* supplies: clock path under test, bias, lanes and tap receivers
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

* Ideal tank at fclk in place of the oscillator. qpll_vcobuf takes the tank through its coupling MIMs,
* so the common mode is only a choice.
vtank_p tank_p 0 sin({vdd/2} {tank_peak/2} {fclk})
vtank_n tank_n 0 sin({vdd/2} {-tank_peak/2} {fclk})

* clock path
xbuf vdd 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xdiv vdd 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xqbuf vdd 0 i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf

* start the divider off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

* spacing loops at the spine ends
xloop vdd 0 ck0 ck90 ck180 ck270 dly0 dly90 dly180 dly270 qpll_qloop
* control lines back to the actuators, 100 um
cwdly0 dly0 0 20f
cwdly90 dly90 0 20f
cwdly180 dly180 0 20f
cwdly270 dly270 0 20f

* Bench holds on the loops' slow nodes. The line holds are 1 kohm to line_start in the operating points and
* the first picosecond. The averaging nodes are held throughout, because their own pole (about 26 ns) is
* longer than the run, and each hold is moved between windows to where the node equals its detector's average.
.param hold_gain=1e-3 preset_gain=1
.param avg0_ic={vdd/4} avg1_ic={vdd/4} avg2_ic={vdd/4} avg3_ic={vdd/4}
vhold90 hold90 0 dc {line_start}
vhold180 hold180 0 dc {line_start}
vhold270 hold270 0 dc {line_start}
ghold90 dly90 0 dly90 hold90 {hold_gain}
ghold180 dly180 0 dly180 hold180 {hold_gain}
ghold270 dly270 0 dly270 hold270 {hold_gain}
vavg0 avghold0 0 dc {avg0_ic}
vavg1 avghold1 0 dc {avg1_ic}
vavg2 avghold2 0 dc {avg2_ic}
vavg3 avghold3 0 dc {avg3_ic}
gavg0 xloop.avg0 0 xloop.avg0 avghold0 {preset_gain}
gavg1 xloop.avg1 0 xloop.avg1 avghold1 {preset_gain}
gavg2 xloop.avg2 0 xloop.avg2 avghold2 {preset_gain}
gavg3 xloop.avg3 0 xloop.avg3 avghold3 {preset_gain}
.ic v(xloop.avg0)={avg0_ic} v(xloop.avg1)={avg1_ic} v(xloop.avg2)={avg2_ic} v(xloop.avg3)={avg3_ic}

* clamp followers' currents, which the held lines' currents include
.save all @n.xloop.xmclamp1_follow.nsg13_lv_nmos[ids] @n.xloop.xmclamp2_follow.nsg13_lv_nmos[ids]
+ @n.xloop.xmclamp3_follow.nsg13_lv_nmos[ids]

* spines, lanes and taps as in the IP
.include spice/quad_loads.spice

.control
set num_threads=1
option noinit

* run and windows
let stop_time = 12n
let first_window = 3.5n
let cycles = 2
let settle = 0.2n
let count_span = 4n
let probe = 10m

* Direction rules. A line holds while its integrator's current would move it by less than 1 mV/us, and a
* phase within near_deg of its place needs no direction. line_capacitance is the integrating capacitor and
* the actuators at nominal.
let hold_slope = 1e3
let near_deg = 0.5
let line_capacitance = 12.8p

* results kept across the runs, made in the constants' plot before the first run
let vdd_now = 0
let toggles = 0
let edges = vector(4) * 0
let degrees = vector(4) * 0
let detector = vector(4) * 0
let node = vector(4) * 0
let control = vector(3) * 0
let node_error = 0
let frequency = 0

echo "quad_start: transient from the rail, fclk $&clock Hz, line start $&line_set V"
stop when time ge 1p
tran 2p $&stop_time 0 2p
alter ghold90 gain = 0
alter ghold180 gain = 0
alter ghold270 gain = 0
let const.vdd_now = v(vdd)[0]
let threshold = const.vdd_now / 2
let period = 2 / clock

* Move the averaging nodes' holds in windows of two ck0 periods until the final one. The first window's
* detector averages set the nodes once, the second gives each detector's sag against its node, and later
* windows put each node where it equals its detector's average, as the quad bench does.
let final_window = stop_time - (cycles + 1.25) * period
let window = first_window
let step = 0
let sag = vector(4) * 0
let last_detector = vector(4) * 0
let last_node = vector(4) * 0
let solved = vector(4) * 0
let stopped = 0
let final = 0
while final = 0
  if window + (cycles + 1.25) * period + settle > final_window
    let window = final_window
    let final = 1
  end
  let window_end = window + (cycles + 1.25) * period
  delete all
  if final = 0
    stop when time ge $&window_end
  end
  resume
  let now = time[length(time) - 1]
  if (final = 0) & ((now < window_end - 1p) | (now > window_end + 5p))
    echo "quad_start: the transient stopped at $&now s, not at $&window_end s"
    quit 1
  end

  * Check that every phase toggles in the window. A window early in the start-up can miss an edge at slow
  * and 5.3 GHz, so such a window is passed over with the holds unchanged, and only the final one counts.
  let points = length(time)
  let n1 = mean(time lt window) * points
  let n2 = points - 1
  let index = 0
  foreach phase ck0 ck90 ck180 ck270
    let above = v($phase)[n1,n2] gt threshold
    let m = n2 - n1
    let rising = above[1,m] - above[0,m-1]
    let edges[index] = floor(mean(rising gt 0.5) * m + 0.5)
    let index = index + 1
  end
  if vecmin(edges) < cycles + 1
    echo "quad_start: a phase missed an edge in the window from $&window (rising edges $&edges)"
    if final = 1
      let stopped = 1
      break
    end
    let window = window_end + settle
    continue
  end

  * average the four spacings over the cycles of ck0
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
    meas tran t0 when v(ck0)=$&threshold rise=$&k td=$&window > /dev/null
    meas tran t90 when v(ck90)=$&threshold rise=1 td=$&t0 > /dev/null
    meas tran t180 when v(ck180)=$&threshold rise=1 td=$&t90 > /dev/null
    meas tran t270 when v(ck270)=$&threshold rise=1 td=$&t180 > /dev/null
    meas tran t360 when v(ck0)=$&threshold rise=1 td=$&t270 > /dev/null
    let t0_after = t0 + 10p
    meas tran tnext when v(ck0)=$&threshold rise=1 td=$&t0_after > /dev/null
    if abs(t360 - tnext) > 1p
      echo "quad_start: phases out of order in cycle $&k of the window from $&window"
      let stopped = 1
      break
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
  if stopped = 1
    break
  end
  let degrees = 360 * spacing / period_sum

  * Each detector's output, node and line averaged over the measured periods of ck0, from an eighth of a
  * period after its edges, by the trapezoid rule with the ends interpolated. meas avg runs one time point
  * past its end, which on a detector's high level reads up to 3 mV off.
  let quiet_from = first + period_sum / cycles / 8
  let quiet_to = last + period_sum / cycles / 8
  let points = length(time)
  let n1 = mean(time lt quiet_from) * points
  let n2 = mean(time le quiet_to) * points - 1
  let m = n2 - n1
  let tt = time[n1,n2]
  let ta = time[n1 - 1]
  let tb = time[n2 + 1]
  let averages = vector(11) * 0
  let index = 0
  foreach net xloop.d0 xloop.d1 xloop.d2 xloop.d3 xloop.avg0 xloop.avg1 xloop.avg2 xloop.avg3 dly90 dly180 dly270
    let vv = v($net)[n1,n2]
    let va = v($net)[n1 - 1]
    let vb = v($net)[n2 + 1]
    let v_from = va + (vv[0] - va) * (quiet_from - ta) / (tt[0] - ta)
    let v_to = vv[m] + (vb - vv[m]) * (quiet_to - tt[m]) / (tb - tt[m])
    let area = mean((vv[1,m] + vv[0,m-1]) * (tt[1,m] - tt[0,m-1])) * m / 2
    let area = area + (tt[0] - quiet_from) * (v_from + vv[0]) / 2 + (quiet_to - tt[m]) * (vv[m] + v_to) / 2
    let averages[index] = area / (quiet_to - quiet_from)
    let index = index + 1
  end
  let detector = averages[0,3]
  let averaged = averages[4,7]
  let control = averages[8,10]
  let worst = 1e3 * vecmax(abs(detector - averaged))
  echo "quad_start: window $&step from $&window: spacings $&degrees deg"
  echo "quad_start:   detectors $&detector V, nodes $&averaged V (largest difference $&worst mV)"

  * Find each node where it equals its detector's average. The sag is taken from the last two windows
  * where the node moved by at least 1 mV, and is kept below 0.9 so that the step stays bounded.
  if step > 0
    let index = 0
    while index < 4
      if abs(averaged[index] - last_node[index]) > 1m
        let reading = (detector[index] - last_detector[index]) / (averaged[index] - last_node[index])
        if reading < 0
          let reading = 0
        end
        if reading > 0.9
          let reading = 0.9
        end
        let sag[index] = reading
      end
      let index = index + 1
    end
  end
  let solved = (detector - sag * averaged) / (1 - sag)
  if step = 0
    let solved = detector + probe
  end
  let last_detector = detector
  let last_node = averaged
  if final = 1
    let const.node_error = worst
    break
  end
  let value = solved[0]
  alter vavg0 dc = $&value
  let value = solved[1]
  alter vavg1 dc = $&value
  let value = solved[2]
  alter vavg2 dc = $&value
  let value = solved[3]
  alter vavg3 dc = $&value
  let window = window_end + settle
  let step = step + 1
end

* run on to the end after a stopped phase, and count each phase's rising edges over the last count_span
if time[length(time) - 1] < stop_time - 1p
  delete all
  resume
end
let points = length(time)
let n1 = mean(time lt (stop_time - count_span)) * points
let n2 = points - 1
let m = n2 - n1
let index = 0
foreach phase ck0 ck90 ck180 ck270
  let above = v($phase)[n1,n2] gt threshold
  let rising = above[1,m] - above[0,m-1]
  let const.edges[index] = floor(mean(rising gt 0.5) * m + 0.5)
  let index = index + 1
end
let expected = floor(count_span * clock / 2) - 1
let const.toggles = 1
if (stopped = 1) | (vecmin(const.edges) < expected)
  let const.toggles = 0
end
let const.degrees = degrees
let const.detector = detector
let const.node = solved
let const.control = control
if stopped = 0
  let const.frequency = cycles / period_sum / 1e9
end

* Integrators' currents at the settled inputs. The mirrors inside each integrator take about 0.3 us, far
* longer than the run, so the line's current comes from an operating point with every averaging node where it
* equals its detector's average and the lines held at line_start, on the same draw. The clamp follower's
* current is taken off the held current to give the integrator's own.
echo "quad_start: integrators at the settled inputs"
delete all
let value = const.node[0]
alterparam avg0_ic = $&value
let value = const.node[1]
alterparam avg1_ic = $&value
let value = const.node[2]
alterparam avg2_ic = $&value
let value = const.node[3]
alterparam avg3_ic = $&value
reset
tran 1p 1p
let held = vector(3) * 0
let held[0] = 1e-3 * (v(dly90)[0] - v(hold90)[0])
let held[1] = 1e-3 * (v(dly180)[0] - v(hold180)[0])
let held[2] = 1e-3 * (v(dly270)[0] - v(hold270)[0])
let clamp = vector(3) * 0
let clamp[0] = @n.xloop.xmclamp1_follow.nsg13_lv_nmos[ids][0]
let clamp[1] = @n.xloop.xmclamp2_follow.nsg13_lv_nmos[ids][0]
let clamp[2] = @n.xloop.xmclamp3_follow.nsg13_lv_nmos[ids][0]
let own = held - clamp
let lines = vector(3) * 0
let lines[0] = v(dly90)[0]
let lines[1] = v(dly180)[0]
let lines[2] = v(dly270)[0]

* Each phase's lag behind its place after ck0 (ck0 is held by dly0 at mid). Raising a line advances its
* phase, so the loops' equilibrium lies above a line whose phase lags and below one whose phase leads,
* whatever the actuator's gain. A loop moves towards it when its line's slope has the lag's sign, when its
* phase lies within near_deg of its place, or when it holds at a line whose equilibrium lies beyond the rail.
let lag = vector(3) * 0
let lag[0] = const.degrees[0] - 90
let lag[1] = const.degrees[0] + const.degrees[1] - 180
let lag[2] = 90 - const.degrees[3]
let slope = own / line_capacitance
let direction = vector(3) * 0
let toward = vector(3) * 0
let index = 0
while index < 3
  if slope[index] > hold_slope
    let direction[index] = 1
  end
  if slope[index] < -hold_slope
    let direction[index] = -1
  end
  if direction[index] * lag[index] > 0
    let toward[index] = 1
  end
  if abs(lag[index]) <= near_deg
    let toward[index] = 1
  end
  if (direction[index] = 0) & (rail_case < 0.5) & (lag[index] < 0)
    let toward[index] = 1
  end
  if (direction[index] = 0) & (rail_case > 0.5) & (lag[index] > 0)
    let toward[index] = 1
  end
  let index = index + 1
end
if const.toggles = 0
  let toward = vector(3) * 0
end

* figures
let input = vector(3) * 0
let input[0] = 1e3 * (const.node[0] - const.node[1])
let input[1] = 1e3 * (const.node[1] - const.node[2])
let input[2] = 1e3 * (const.node[2] - const.node[3])
let value = const.frequency
echo "output_ghz = $&value"
let value = const.edges[0]
echo "ck0_edges_last_4ns = $&value"
let value = vecmin(const.edges)
echo "fewest_edges_last_4ns = $&value"
let value = const.toggles
echo "chain_toggles = $&value"
let value = const.degrees[0]
echo "spacing_ck0_deg = $&value"
let value = const.degrees[1]
echo "spacing_ck90_deg = $&value"
let value = const.degrees[2]
echo "spacing_ck180_deg = $&value"
let value = const.degrees[3]
echo "spacing_ck270_deg = $&value"
let value = const.detector[0]
echo "d0_v = $&value"
let value = const.detector[1]
echo "d1_v = $&value"
let value = const.detector[2]
echo "d2_v = $&value"
let value = const.detector[3]
echo "d3_v = $&value"
let value = const.node_error
echo "node_error_mv = $&value"
let value = const.control[0]
echo "dly90_v = $&value"
let value = const.control[1]
echo "dly180_v = $&value"
let value = const.control[2]
echo "dly270_v = $&value"
let value = input[0]
echo "input90_mv = $&value"
let value = lag[0]
echo "lag90_deg = $&value"
let value = 1e9 * own[0]
echo "integrator90_na = $&value"
let value = 1e9 * clamp[0]
echo "clamp90_na = $&value"
let value = 1e-3 * slope[0]
echo "slope90_mv_per_us = $&value"
let value = direction[0]
echo "direction90 = $&value"
let value = toward[0]
echo "toward90 = $&value"
let value = input[1]
echo "input180_mv = $&value"
let value = lag[1]
echo "lag180_deg = $&value"
let value = 1e9 * own[1]
echo "integrator180_na = $&value"
let value = 1e9 * clamp[1]
echo "clamp180_na = $&value"
let value = 1e-3 * slope[1]
echo "slope180_mv_per_us = $&value"
let value = direction[1]
echo "direction180 = $&value"
let value = toward[1]
echo "toward180 = $&value"
let value = input[2]
echo "input270_mv = $&value"
let value = lag[2]
echo "lag270_deg = $&value"
let value = 1e9 * own[2]
echo "integrator270_na = $&value"
let value = 1e9 * clamp[2]
echo "clamp270_na = $&value"
let value = 1e-3 * slope[2]
echo "slope270_mv_per_us = $&value"
let value = direction[2]
echo "direction270 = $&value"
let value = toward[2]
echo "toward270 = $&value"
let value = vecmin(toward)
echo "loops_toward = $&value"
.endc

.end
