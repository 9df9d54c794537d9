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
xqbuf vdd 0 i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates

* spacing loops at the spine ends
xloop vdd 0 ck0 ck90 ck180 ck270 dly0 dly90 dly180 dly270 qpll_qloop
* control lines back to the actuators, 100 um
cwdly0 dly0 0 20f
cwdly90 dly90 0 20f
cwdly180 dly180 0 20f
cwdly270 dly270 0 20f

* Bench holds and charges on the loops' slow nodes. Each hold is a transconductance to a bench source whose gain
* is zero except in the integrators' operating points, the first picosecond and the search for the loops'
* equilibrium, and each charge source is zero except for 0.1 ns between windows, so that no source stands in
* the loops while the row's window is measured. The averaging nodes start from .ic.
.param hold_gain=1e-3 preset_gain=0
.param hold90_v={vdd/2} hold180_v={vdd/2} hold270_v={vdd/2}
.param avg0_ic={vdd/4} avg1_ic={vdd/4} avg2_ic={vdd/4} avg3_ic={vdd/4}
vhold90 hold90 0 dc {hold90_v}
vhold180 hold180 0 dc {hold180_v}
vhold270 hold270 0 dc {hold270_v}

* time the closed loops run on after the row's window, to show the method (zero in sign-off)
.param run_on=0
vrun_on run_on_level 0 dc {run_on}
ghold90 dly90 0 dly90 hold90 {hold_gain}
ghold180 dly180 0 dly180 hold180 {hold_gain}
ghold270 dly270 0 dly270 hold270 {hold_gain}
iset90 0 dly90 dc 0
iset180 0 dly180 dc 0
iset270 0 dly270 dc 0
vavg0 avghold0 0 dc {vdd/4}
vavg1 avghold1 0 dc {vdd/4}
vavg2 avghold2 0 dc {vdd/4}
vavg3 avghold3 0 dc {vdd/4}
gavg0 xloop.avg0 0 xloop.avg0 avghold0 {preset_gain}
gavg1 xloop.avg1 0 xloop.avg1 avghold1 {preset_gain}
gavg2 xloop.avg2 0 xloop.avg2 avghold2 {preset_gain}
gavg3 xloop.avg3 0 xloop.avg3 avghold3 {preset_gain}
.ic v(xloop.avg0)={avg0_ic} v(xloop.avg1)={avg1_ic} v(xloop.avg2)={avg2_ic} v(xloop.avg3)={avg3_ic}

* spines, lanes and taps as in the IP
.include spice/quad_loads.spice

.control
set num_threads=1
option noinit

* windows
* With the loops open, two cycles of ck0 from 4 ns gave the spacing error of 24 cycles from 16 ns within 0.041 deg
* on seeds 1 to 3 at tt and slow, and from 3 ns one slow sample was 0.069 deg off (doc/quad_cycles.md). The first
* measured window starts at 4.2 ns, after two early windows, and each later one follows a 0.1 ns preset of the
* loops' outputs and 0.2 ns. A window starts at any phase of ck0, so it spans three periods at 2.4 GHz and a
* little more, for two whole periods from the first ck0 edge and an eighth of a period after them.
let start = 4.2n
let probe = 20m
let span = 1.5n
let cycles = 2
let preset_time = 0.1n
let settle = 0.2n
let last_stop = 40n
* Integrators' input error: at most 0.05 deg at the row's operating point, 0.04 deg in the row's window, and 0.02
* deg while the averaging nodes are held, because their release moves it by 0.01 to 0.03 deg
let tolerance = 0.05
let release_tolerance = 0.04
let search_tolerance = 0.02
* In CI run U every tt sample reached its equilibrium in 3 or 4 steps and every fast one in 3 to 6, and no slow
* sample in 8, so a search that has not converged in 6 steps is stopped
let most_steps = 6

* actuators' gain near mid in degrees a volt, for the first Jacobian
let gain_guess = 90

* Integrators' output swing. The high end lies inside the limit that the qloop bench measures at every
* corner (1.01 V at slow), and the low end at the clamp's level at slow (0.41 V), the highest of the corners.
let swing_low = 0.42
let swing_margin = 0.15
let largest_move = 0.15
let delta = 2m
* integrating capacitor of each loop and the actuators on its line, at nominal
let line_capacitance = 12.8p
let out_step = 0.1

* results kept across the runs, made in the constants' plot before the first run
let current_nominal = vector(3) * 0
let current_input = vector(3) * 0
let current_output = vector(3) * 0
let gm = vector(3) * 0
let go = vector(3) * 0
let offset = vector(3) * 0
let control = vector(3) * 0
let estimate = vector(3) * 0
let detector = vector(4) * 0
let free = vector(3) * 0
let closed = vector(4) * 0
let duties = vector(4) * 0
let open = vector(4) * 0
let open_duties = vector(4) * 0
let vdd_now = 0
let avg_nominal = 0
let mid = 0
let raised = 0
let lowered = 0
let lowered2 = 0
let out_high = 0
let open_error = 0
let error = 0
let steps = 0
let at_limit = 0
let frequency = 0
let mw = 0
let line_ua = 0
let detector_gain = 0
let run_on_time = 0

* integrators' currents at three held operating points
echo "quad: integrators' operating points"
tran 1p 1p
let const.vdd_now = v(vdd)[0]
let const.avg_nominal = const.vdd_now / 4
let const.mid = const.vdd_now / 2
let const.raised = const.avg_nominal + delta
let const.lowered = const.avg_nominal - delta
let const.lowered2 = const.avg_nominal - 2 * delta
let const.out_high = const.mid + out_step
let const.current_nominal[0] = 1e-3 * (v(dly90)[0] - v(hold90)[0])
let const.current_nominal[1] = 1e-3 * (v(dly180)[0] - v(hold180)[0])
let const.current_nominal[2] = 1e-3 * (v(dly270)[0] - v(hold270)[0])

* raise each integrator's input by delta
alterparam avg0_ic = $&raised
alterparam avg2_ic = $&lowered
alterparam avg3_ic = $&lowered2
reset
tran 1p 1p
let const.current_input[0] = 1e-3 * (v(dly90)[0] - v(hold90)[0])
let const.current_input[1] = 1e-3 * (v(dly180)[0] - v(hold180)[0])
let const.current_input[2] = 1e-3 * (v(dly270)[0] - v(hold270)[0])

* raise each output by out_step
alterparam avg0_ic = $&avg_nominal
alterparam avg2_ic = $&avg_nominal
alterparam avg3_ic = $&avg_nominal
alterparam hold90_v = $&out_high
alterparam hold180_v = $&out_high
alterparam hold270_v = $&out_high
reset
tran 1p 1p
let const.current_output[0] = 1e-3 * (v(dly90)[0] - v(hold90)[0])
let const.current_output[1] = 1e-3 * (v(dly180)[0] - v(hold180)[0])
let const.current_output[2] = 1e-3 * (v(dly270)[0] - v(hold270)[0])
alterparam hold90_v = $&mid
alterparam hold180_v = $&mid
alterparam hold270_v = $&mid
reset

* transconductance, input offset and output conductance of each integrator
let gm = (const.current_input - const.current_nominal) / delta
let go = -(const.current_output - const.current_nominal) / out_step
if (gm[0] <= 0) | (gm[1] <= 0) | (gm[2] <= 0)
  echo "quad: an integrator's transconductance is not positive"
  quit 1
end
let const.gm = gm
let const.go = go
let const.offset = const.current_nominal / gm

* release the output holds after the first picosecond
let const.run_on_time = v(run_on_level)[0]
let last_stop = last_stop + const.run_on_time
echo "quad: transient from the preset"
stop when time ge 1p
* Steps of at most 4 ps, 52 a tank cycle and 104 a ck0 cycle. On seeds 2 and 3 at tt and 1 and 7 at fast they
* gave a spacing error within 0.008 deg of steps of at most 2 ps, inside the search's own tolerance, and seed 3
* at tt took 217 s against 262 s.
tran 2p $&last_stop 0 4p
alter ghold90 gain = 0
alter ghold180 gain = 0
alter ghold270 gain = 0

* check the start against the preset
* The preset starts the tank at a peak of the coil current, so the first peak of the transient comes half a tank
* period later with the other sign. Its size is taken as the preset's generator takes it, from the largest sample
* and a parabola through its neighbours. A preset written before a cell changed leaves it more than 2 % off.
let peak_stop = 0.5n
delete all
stop when time ge $&peak_stop
resume
echo "quad: first coil current peak"
let peak_error = 1000
let preset_current = preset_coil_current
if preset_current = 0
  echo "quad: kicked start, no preset to check"
  let peak_error = 0
else
  let swing = -i(l.xcoil.l1) * preset_current / abs(preset_current)
  let peak_span = 1.2 / 4.8e9
  let best = 1
  let k = 1
  while time[k] < peak_span
    if swing[k] > swing[best]
      let best = k
    end
    let k = k + 1
  end
  if (best = 1) | (best = k - 1)
    echo "quad: no coil current peak inside the first tank period"
    quit 1
  end
  let before = best - 1
  let after = best + 1
  let h0 = time[before] - time[best]
  let h2 = time[after] - time[best]
  let d0 = (swing[before] - swing[best]) / h0
  let d2 = (swing[after] - swing[best]) / h2
  let curve = (d2 - d0) / (h2 - h0)
  let slope = d0 - curve * h0
  let first_peak = swing[best] - slope * slope / (4 * curve)
  let first_peak_ma = 1000 * first_peak
  let peak_error = 100 * (first_peak / abs(preset_current) - 1)
  echo "first_peak_ma = $&first_peak_ma"
  echo "preset_peak_error_pct = $&peak_error"
end
if abs(peak_error) > 2
  echo "quad: first coil current peak is $&peak_error % off the preset's, so write the preset again"
  quit 1
end

let kd = const.vdd_now / 360
let threshold = const.vdd_now / 2
let swing_high = const.vdd_now - swing_margin
let last_control = vector(3) * 0
let last_residual = vector(3) * 0
let jacobian = vector(9) * 0
let gain_ratio = 1
let open_spacing = vector(4) * 0
let open_duties = vector(4) * 0
let open_error = 0
let at_limit = 0
let converged = 0
let released = 0

* The two early windows before start only preset the averaging nodes, because the detectors' outputs sag with
* the load of their averaging nodes, whose .ic value is only a guess
let early_detector = vector(4) * 0
let early_averaged = vector(4) * 0
let window = start - 2 * (span + preset_time + settle)
let step = -2
while step <= most_steps
  let window_end = window + span
  delete all
  stop when time ge $&window_end
  resume
  let now = time[length(time) - 1]
  if (now < window_end - 1p) | (now > window_end + 5p)
    echo "quad: the transient stopped at $&now s, not at window_end $&window_end s"
    quit 1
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
    if (t0 < 0) | (t90 < 0) | (t180 < 0) | (t270 < 0) | (t360 < 0) | (tnext < 0)
      echo "quad: a phase has no rising edge in cycle $&k of the window from $&window"
      quit 1
    end

    * check that the chain ck0, ck90, ck180, ck270 closes on the next ck0 edge
    if abs(t360 - tnext) > 1p
      echo "quad: phases out of order in cycle $&k of the window from $&window"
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
  let degrees = 360 * spacing / period_sum

  * each phase's first pulse over its mean period
  let duties = vector(4) * 0
  let index = 0
  let again_rise = cycles + 1
  foreach phase ck0 ck90 ck180 ck270
    let up = -1
    let down = -1
    let again = -1
    meas tran up when v($phase)=$&threshold rise=1 td=$&window > /dev/null
    meas tran down when v($phase)=$&threshold fall=1 td=$&up > /dev/null
    meas tran again when v($phase)=$&threshold rise=$&again_rise td=$&window > /dev/null
    if (up < 0) | (down < 0) | (again < 0)
      echo "quad: duty measure failed on $phase"
      quit 1
    end
    let duties[index] = 100 * (down - up) / ((again - up) / cycles)
    let index = index + 1
  end

  * Each detector's output and each control line averaged directly over the measured periods of ck0, from an
  * eighth of a period after its edges, by the trapezoid rule with the ends interpolated. meas avg runs one
  * time point past its end, which on a detector's high level reads up to 3 mV off.
  let quiet_from = first + period_sum / cycles / 8
  let quiet_to = last + period_sum / cycles / 8
  let points = length(time)
  let n1 = mean(time lt quiet_from) * points
  let n2 = mean(time le quiet_to) * points - 1
  let m = n2 - n1
  if (n1 < 1) | (m < 2) | (n2 > points - 2)
    echo "quad: the window from $&window holds too few time points"
    quit 1
  end
  let tt = time[n1,n2]
  let ta = time[n1 - 1]
  let tb = time[n2 + 1]
  let averages = vector(11) * 0
  let index = 0
  foreach node xloop.d0 xloop.d1 xloop.d2 xloop.d3 dly90 dly180 dly270 xloop.avg0 xloop.avg1 xloop.avg2 xloop.avg3
    let vv = v($node)[n1,n2]
    let va = v($node)[n1 - 1]
    let vb = v($node)[n2 + 1]
    let v_from = va + (vv[0] - va) * (quiet_from - ta) / (tt[0] - ta)
    let v_to = vv[m] + (vb - vv[m]) * (quiet_to - tt[m]) / (tb - tt[m])
    let area = mean((vv[1,m] + vv[0,m-1]) * (tt[1,m] - tt[0,m-1])) * m / 2
    let area = area + (tt[0] - quiet_from) * (v_from + vv[0]) / 2 + (quiet_to - tt[m]) * (vv[m] + v_to) / 2
    let averages[index] = area / (quiet_to - quiet_from)
    let index = index + 1
  end
  let detector = averages[0,3]
  let control = averages[4,6]
  let averaged = averages[7,10]
  if vecmin(detector) <= 0
    echo "quad: a detector's average is not positive in the window from $&window"
    quit 1
  end

  * Preset the averaging nodes in two early windows before the first, and hold them from then on. The first
  * window's detector averages set them once, and the second moves them 20 mV higher for the first window, so
  * that the second and the first window give each detector's sag against its node.
  if step < 0
    let node_preset = detector * 1
    if step = -1
      let node_preset = averaged + probe
    end
    let early_detector = detector
    let early_averaged = averaged
    let value = node_preset[0]
    alter vavg0 dc = $&value
    let value = node_preset[1]
    alter vavg1 dc = $&value
    let value = node_preset[2]
    alter vavg2 dc = $&value
    let value = node_preset[3]
    alter vavg3 dc = $&value
    alter gavg0 gain = 1
    alter gavg1 gain = 1
    alter gavg2 gain = 1
    alter gavg3 gain = 1
    let preset_end = window_end + preset_time
    let window = preset_end + settle
    let step = step + 1
    continue
  end
  if step = 0
    let sag = (detector - early_detector) / (averaged - early_averaged + 1e-9)
    let index = 0
    while index < 4
      if (abs(averaged[index] - early_averaged[index]) < 1m) | (sag[index] < 0)
        let sag[index] = 0
      end
      if sag[index] > 0.9
        let sag[index] = 0.9
      end
      let index = index + 1
    end
    echo "quad: detectors' sag against their averaging nodes $&sag"
  end

  * read each detector where its averaging node would equal it
  let detector = (detector - sag * averaged) / (1 - sag)

  * each integrator's input error in degrees at its output
  let input = vector(3) * 0
  let input[0] = detector[0] - detector[1]
  let input[1] = detector[1] - detector[2]
  let input[2] = detector[2] - detector[3]
  let needed = -const.offset + const.go * (control - mid) / const.gm
  let residual = (input - needed) / kd
  let worst = vecmax(abs(residual))
  let error = vecmax(abs(degrees - 90))
  echo "quad: window $&step from $&window: spacing error $&error deg, residual $&worst deg"
  echo "quad:   spacings $&degrees deg, detectors $&detector V"
  echo "quad:   residuals $&residual deg, controls $&control V"

  if step = 0
    let open_spacing = degrees
    let open_duties = duties
    let open_error = error

    * Take the detectors' gain from the open spacings themselves, where their spread stands above the
    * detectors' offsets. At slow the detectors read about 1.7 times vdd/360, and a first step taken at vdd/360
    * overshoots into the low end of the actuators.
    let spread = degrees - 90
    let detector_spread = detector - mean(detector)
    if mean(spread * spread) > 4
      let gain_ratio = mean(detector_spread * spread) / mean(spread * spread) / kd
      if gain_ratio < 0.5
        let gain_ratio = 0.5
      end
      if gain_ratio > 2.5
        let gain_ratio = 2.5
      end
    end

    * first Jacobian of the residuals against the controls, from the gain matrix [[2,-1,0],[-1,2,-1],[0,-1,2]]
    let loop_gain = gain_guess * gain_ratio
    let jacobian = vector(9) * 0
    let jacobian[0] = -2 * loop_gain
    let jacobian[1] = loop_gain
    let jacobian[3] = loop_gain
    let jacobian[4] = -2 * loop_gain
    let jacobian[5] = loop_gain
    let jacobian[7] = loop_gain
    let jacobian[8] = -2 * loop_gain
  else
    * Correct the Jacobian by Broyden's update from the last move. A move under about 0.3 mV is lost in the
    * windows' scatter, and an update that would leave a loop pushing the wrong way on its own residual is
    * dropped. The actuators flatten towards the top of their swing and, at slow, a detector loses gain on a
    * phase whose line is low, so a fixed gain misses by several times there.
    let change = control - last_control
    let size = 3 * mean(change * change)
    if size > 1e-7
      let miss = residual - last_residual
      let miss[0] = miss[0] - jacobian[0] * change[0] - jacobian[1] * change[1] - jacobian[2] * change[2]
      let miss[1] = miss[1] - jacobian[3] * change[0] - jacobian[4] * change[1] - jacobian[5] * change[2]
      let miss[2] = miss[2] - jacobian[6] * change[0] - jacobian[7] * change[1] - jacobian[8] * change[2]
      let updated = jacobian * 1
      let row = 0
      while row < 3
        let column = 0
        while column < 3
          let entry = 3 * row + column
          let updated[entry] = jacobian[entry] + miss[row] * change[column] / size
          let column = column + 1
        end
        let row = row + 1
      end
      if (updated[0] < -20) & (updated[4] < -20) & (updated[8] < -20)
        let jacobian = updated
      end
    end
  end
  let loop_gains = vector(3) * 0
  let loop_gains[0] = -jacobian[0]
  let loop_gains[1] = -jacobian[4]
  let loop_gains[2] = -jacobian[8]
  echo "quad:   own gains $&loop_gains deg/V, detector gain $&gain_ratio of vdd/360"

  * Solve the Newton step of the three loops. A loop whose output sits at its swing limit and would go further
  * stays there, as the integrator would, and the others are solved without it.
  let free = vector(3) * 0 + 1
  let pass = 0
  while pass < 2
    let system = jacobian * 1
    let right = -residual
    let index = 0
    while index < 3
      if free[index] = 0
        let column = 0
        while column < 3
          let entry = 3 * index + column
          let system[entry] = 0
          let column = column + 1
        end
        let entry = 4 * index
        let system[entry] = 1
        let right[index] = 0
      end
      let index = index + 1
    end
    let minor0 = system[4] * system[8] - system[5] * system[7]
    let minor1 = system[3] * system[8] - system[5] * system[6]
    let minor2 = system[3] * system[7] - system[4] * system[6]
    let determinant = system[0] * minor0 - system[1] * minor1 + system[2] * minor2
    if abs(determinant) < 1
      echo "quad: the loops' Jacobian is singular in the window from $&window"
      quit 1
    end
    let move = vector(3) * 0
    let move[0] = (right[0] * minor0 - system[1] * (right[1] * system[8] - system[5] * right[2]) + system[2] * (right[1] * system[7] - system[4] * right[2])) / determinant
    let move[1] = (system[0] * (right[1] * system[8] - system[5] * right[2]) - right[0] * minor1 + system[2] * (system[3] * right[2] - right[1] * system[6])) / determinant
    let move[2] = (system[0] * (system[4] * right[2] - right[1] * system[7]) - system[1] * (system[3] * right[2] - right[1] * system[6]) + right[0] * minor2) / determinant
    let target = control + move
    let index = 0
    while index < 3
      if (target[index] > swing_high) & (control[index] > swing_high - 5m)
        let free[index] = 0
      end
      if (target[index] < swing_low) & (control[index] < swing_low + 5m)
        let free[index] = 0
      end
      let index = index + 1
    end
    let pass = pass + 1
  end

  * hold each output inside the integrator's swing, and each move within largest_move
  let index = 0
  while index < 3
    if target[index] > control[index] + largest_move
      let target[index] = control[index] + largest_move
    end
    if target[index] < control[index] - largest_move
      let target[index] = control[index] - largest_move
    end
    if target[index] < swing_low
      let target[index] = swing_low
    end
    if target[index] > swing_high
      let target[index] = swing_high
    end
    let index = index + 1
  end
  echo "quad:   targets $&target V, free $&free"
  let at_limit = 3 - mean(free) * 3
  let worst_free = vecmax(abs(residual) * free)
  if (released = 1) & (worst_free <= release_tolerance)
    let converged = 1
    break
  end
  if (step > 0) & (released = 0) & (worst_free <= search_tolerance)

    * release the averaging nodes for one more window at the same controls, which is the row's window
    let released = 1
    let target = control * 1
  else
    let released = 0
  end
  if step = most_steps
    break
  end
  let last_control = control
  let last_residual = residual

  * move each output there by a charge into its integrating capacitor
  * A charge keeps each line's ripple, which the actuators' channel charge sets at a few millivolts a cycle,
  * where a held value would restart it at the release's phase. The capacitor's own spread over the corners
  * is left to the next window's gains.
  let charge = (target - control) * line_capacitance / preset_time
  let value = charge[0]
  alter iset90 dc = $&value
  let value = charge[1]
  alter iset180 dc = $&value
  let value = charge[2]
  alter iset270 dc = $&value

  * Hold each averaging node at its detector's average after the move, because a detector's output sags with
  * its node's error and the node itself, with the sag, takes some 30 ns to follow. The holds stay on while
  * the equilibrium is searched and end on a ck0 edge before the row's window, so that each node's ripple
  * starts at the same phase. The Jacobian gives the three differences of the detectors' moves, and their sum
  * is zero because the four spacings close the period.
  let step_move = target - control
  let differences = vector(3) * 0
  let differences[0] = kd * (jacobian[0] * step_move[0] + jacobian[1] * step_move[1] + jacobian[2] * step_move[2])
  let differences[1] = kd * (jacobian[3] * step_move[0] + jacobian[4] * step_move[1] + jacobian[5] * step_move[2])
  let differences[2] = kd * (jacobian[6] * step_move[0] + jacobian[7] * step_move[1] + jacobian[8] * step_move[2])
  let last_move = -(differences[0] + 2 * differences[1] + 3 * differences[2]) / 4
  let predicted = detector * 1
  let predicted[3] = detector[3] + last_move
  let predicted[2] = detector[2] + last_move + differences[2]
  let predicted[1] = detector[1] + last_move + differences[2] + differences[1]
  let predicted[0] = detector[0] + last_move + differences[2] + differences[1] + differences[0]
  let value = predicted[0]
  alter vavg0 dc = $&value
  let value = predicted[1]
  alter vavg1 dc = $&value
  let value = predicted[2]
  alter vavg2 dc = $&value
  let value = predicted[3]
  alter vavg3 dc = $&value
  alter gavg0 gain = 1
  alter gavg1 gain = 1
  alter gavg2 gain = 1
  alter gavg3 gain = 1
  let charge_end = window_end + preset_time
  delete all
  stop when time ge $&charge_end
  resume
  let now = time[length(time) - 1]
  if (now < charge_end - 1p) | (now > charge_end + 5p)
    echo "quad: the transient stopped at $&now s, not at charge_end $&charge_end s"
    quit 1
  end
  alter iset90 dc = 0
  alter iset180 dc = 0
  alter iset270 dc = 0
  let preset_end = charge_end
  if released = 1
    let period = period_sum / cycles
    let preset_end = last + period * ceil((charge_end + 0.05n - last) / period)
    delete all
    stop when time ge $&preset_end
    resume
    let now = time[length(time) - 1]
    if (now < preset_end - 1p) | (now > preset_end + 5p)
      echo "quad: the transient stopped at $&now s, not at preset_end $&preset_end s"
      quit 1
    end
    alter gavg0 gain = 0
    alter gavg1 gain = 0
    alter gavg2 gain = 0
    alter gavg3 gain = 0
  end
  let window = preset_end + settle
  let step = step + 1
end
if converged = 0
  echo "quad: the loops' equilibrium was not found in $&most_steps steps (residual $&worst_free deg)"
  quit 1
end

* clock path supply and the ibias_cml line over the last window's periods of ck0
let power = -v(vdd) * i(vdd_dut)
let supply = 0
let line_current = 0
meas tran supply avg power from=$&first to=$&last > /dev/null
meas tran line_current avg i(vcml_meter) from=$&first to=$&last > /dev/null
if (supply <= 0) | (line_current <= 0)
  echo "quad: supply or line measure failed"
  quit 1
end

* Run the closed loops on with no bench source in them, and measure the spacing and the controls over the
* last two ck0 periods
if const.run_on_time > 0
  let run_on_end = last + const.run_on_time
  delete all
  stop when time ge $&run_on_end
  resume
  let run_on_from = run_on_end - span
  let t0 = -1
  let t90 = -1
  let t180 = -1
  let t270 = -1
  let t360 = -1
  meas tran t0 when v(ck0)=$&threshold rise=1 td=$&run_on_from > /dev/null
  meas tran t90 when v(ck90)=$&threshold rise=1 td=$&t0 > /dev/null
  meas tran t180 when v(ck180)=$&threshold rise=1 td=$&t90 > /dev/null
  meas tran t270 when v(ck270)=$&threshold rise=1 td=$&t180 > /dev/null
  meas tran t360 when v(ck0)=$&threshold rise=1 td=$&t270 > /dev/null
  if (t0 < 0) | (t90 < 0) | (t180 < 0) | (t270 < 0) | (t360 < 0)
    echo "quad: a phase has no rising edge after the run on"
    quit 1
  end
  let run_on_spacing = vector(4) * 0
  let run_on_spacing[0] = t90 - t0
  let run_on_spacing[1] = t180 - t90
  let run_on_spacing[2] = t270 - t180
  let run_on_spacing[3] = t360 - t270
  let run_on_spacing = 360 * run_on_spacing / (t360 - t0)
  let run_on_error = vecmax(abs(run_on_spacing - 90))
  let run_on_controls = vector(3) * 0
  let index = 0
  foreach line dly90 dly180 dly270
    let value = 0
    meas tran value avg v($line) from=$&t0 to=$&t360 > /dev/null
    let run_on_controls[index] = value
    let index = index + 1
  end
  let run_on_ns = const.run_on_time * 1e9
  echo "run_on_ns = $&run_on_ns"
  echo "run_on_spacing_error_deg = $&run_on_error"
  echo "quad: after the run on, spacings $&run_on_spacing deg, controls $&run_on_controls V"
end
let frequency = cycles / period_sum / 1e9
let mw = 1000 * supply
let line_ua = 1e6 * line_current
let const.closed = degrees
let const.duties = duties
let const.open = open_spacing
let const.open_duties = open_duties
let const.open_error = open_error
let const.error = error
let const.steps = step
let const.at_limit = at_limit
let const.free = free
let const.estimate = residual
let const.control = control
let const.detector = detector
let const.frequency = frequency
let const.mw = mw
let const.line_ua = line_ua
let const.detector_gain = gain_ratio

* each integrator's input error at the row's inputs and outputs, from an operating point on the same draw
echo "quad: integrators at the measured inputs"
delete all
let value = const.detector[0]
alterparam avg0_ic = $&value
let value = const.detector[1]
alterparam avg1_ic = $&value
let value = const.detector[2]
alterparam avg2_ic = $&value
let value = const.detector[3]
alterparam avg3_ic = $&value
let value = const.control[0]
alterparam hold90_v = $&value
let value = const.control[1]
alterparam hold180_v = $&value
let value = const.control[2]
alterparam hold270_v = $&value
reset
tran 1p 1p
let current = vector(3) * 0
let current[0] = 1e-3 * (v(dly90)[0] - v(hold90)[0])
let current[1] = 1e-3 * (v(dly180)[0] - v(hold180)[0])
let current[2] = 1e-3 * (v(dly270)[0] - v(hold270)[0])
let residual = current / const.gm / (const.vdd_now / 360)
let worst = vecmax(abs(residual) * const.free)

* figures
let error = const.error
let open_error = const.open_error
let steps = const.steps
let at_limit = const.at_limit
let frequency = const.frequency
let mw = const.mw
let line_ua = const.line_ua
let duty0 = const.duties[0]
let duty90 = const.duties[1]
let duty180 = const.duties[2]
let duty270 = const.duties[3]
let open_duty0 = const.open_duties[0]
let open_duty90 = const.open_duties[1]
let open_duty180 = const.open_duties[2]
let open_duty270 = const.open_duties[3]
let residual90 = residual[0]
let residual180 = residual[1]
let residual270 = residual[2]
let offset90 = 1000 * const.offset[0]
let offset180 = 1000 * const.offset[1]
let offset270 = 1000 * const.offset[2]
let dly90 = const.control[0]
let dly180 = const.control[1]
let dly270 = const.control[2]
let detector_gain = const.detector_gain
echo "spacing_error_deg = $&error"
echo "open_spacing_error_deg = $&open_error"
echo "residual_deg = $&worst"
echo "residual_ck90_deg = $&residual90"
echo "residual_ck180_deg = $&residual180"
echo "residual_ck270_deg = $&residual270"
echo "loop_steps = $&steps"
echo "loops_at_limit = $&at_limit"
echo "detector_gain_ratio = $&detector_gain"
echo "dly90_v = $&dly90"
echo "dly180_v = $&dly180"
echo "dly270_v = $&dly270"
echo "offset_ck90_mv = $&offset90"
echo "offset_ck180_mv = $&offset180"
echo "offset_ck270_mv = $&offset270"
echo "output_ghz = $&frequency"
echo "duty_ck0_pct = $&duty0"
echo "duty_ck90_pct = $&duty90"
echo "duty_ck180_pct = $&duty180"
echo "duty_ck270_pct = $&duty270"
echo "open_duty_ck0_pct = $&open_duty0"
echo "open_duty_ck90_pct = $&open_duty90"
echo "open_duty_ck180_pct = $&open_duty180"
echo "open_duty_ck270_pct = $&open_duty270"
echo "ibias_cml_ua = $&line_ua"
echo "power_mw = $&mw"
if worst > tolerance
  echo "quad: an integrator's input error at the row's operating point is $&worst deg, over $&tolerance"
  quit 1
end
.endc

.end
