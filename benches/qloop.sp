qpll_qloop bench: spacing detectors, averaging and integrators on 2.4 GHz spine edges

* supplies, one for the cell under test
vdd_dut vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* Phase spacings in degrees, ck0 to ck90, ck90 to ck180 and ck180 to ck270; the fourth closes the period.
* The control block sets them per case.
.param period = 416.6667p
.param spacing0 = 90 spacing1 = 90 spacing2 = 90
.param edge = 20p
.param delay90 = {period * spacing0 / 360}
.param delay180 = {period * (spacing0 + spacing1) / 360}
.param delay270 = {period * (spacing0 + spacing1 + spacing2) / 360}
.param high = {period / 2 - edge}

* Averaging and integrator nodes for the operating points; the cases set them by alterparam
.param avg_cm = {vdd / 4}
.param avg_0 = {avg_cm} avg_1 = {avg_cm} avg_2 = {avg_cm} avg_3 = {avg_cm}
.param hold90 = {vdd / 2} hold180 = {vdd / 2} hold270 = {vdd / 2}

* phase sources through 50 ohm, about 35 ps edges into each spine
vph0 src0 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
vph90 src90 0 pulse(0 {vdd} {delay90} {edge} {edge} {high} {period})
vph180 src180 0 pulse(0 {vdd} {delay180} {edge} {edge} {high} {period})
vph270 src270 0 pulse(0 {vdd} {delay270} {edge} {edge} {high} {period})
rph0 src0 ck0 50
rph90 src90 ck90 50
rph180 src180 ck180 50
rph270 src270 ck270 50

* 1 mm spines (200 fF estimate) with four lanes on each phase
cspine0 ck0 0 200f
cspine90 ck90 0 200f
cspine180 ck180 0 200f
cspine270 ck270 0 200f
xlane0a vdd_load 0 ck0 qpll_laneload
xlane0b vdd_load 0 ck0 qpll_laneload
xlane0c vdd_load 0 ck0 qpll_laneload
xlane0d vdd_load 0 ck0 qpll_laneload
xlane90a vdd_load 0 ck90 qpll_laneload
xlane90b vdd_load 0 ck90 qpll_laneload
xlane90c vdd_load 0 ck90 qpll_laneload
xlane90d vdd_load 0 ck90 qpll_laneload
xlane180a vdd_load 0 ck180 qpll_laneload
xlane180b vdd_load 0 ck180 qpll_laneload
xlane180c vdd_load 0 ck180 qpll_laneload
xlane180d vdd_load 0 ck180 qpll_laneload
xlane270a vdd_load 0 ck270 qpll_laneload
xlane270b vdd_load 0 ck270 qpll_laneload
xlane270c vdd_load 0 ck270 qpll_laneload
xlane270d vdd_load 0 ck270 qpll_laneload

* reference spine without the cell, for the load that the detectors add
vphref srcref 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
rphref srcref ckref 50
cspineref ckref 0 200f
xlaneref_a vdd_load 0 ckref qpll_laneload
xlaneref_b vdd_load 0 ckref qpll_laneload
xlaneref_c vdd_load 0 ckref qpll_laneload
xlaneref_d vdd_load 0 ckref qpll_laneload

* cell under test
xdut vdd 0 ck0 ck90 ck180 ck270 dly0 dly90 dly180 dly270 qpll_qloop

* Load each actuator input with 100 fF behind a 0 V ammeter, and hold the integrators' outputs through
* 1 ohm so that each operating point gives the output current at the held voltage. The holds are
* conductances scaled by hold_on, so that the clamp transient can hold the lines through 1 kohm, which
* keeps the time steps long, and let them go at {release}.
vout0 dly0 dly0_load 0
vout90 dly90 dly90_load 0
vout180 dly180 dly180_load 0
vout270 dly270 dly270_load 0
cload0 dly0_load 0 100f
cload90 dly90_load 0 100f
cload180 dly180_load 0 100f
cload270 dly270_load 0 100f
vhold90 hold90_src 0 {hold90}
vhold180 hold180_src 0 {hold180}
vhold270 hold270_src 0 {hold270}
.param release = 1 hold_gain = 1
vhold_on hold_on 0 pwl(0 {hold_gain} {release} {hold_gain} {release + 10n} 0)
bhold90 dly90_load hold90_src i = v(dly90_load, hold90_src) * v(hold_on)
bhold180 dly180_load hold180_src i = v(dly180_load, hold180_src) * v(hold_on)
bhold270 dly270_load hold270_src i = v(dly270_load, hold270_src) * v(hold_on)

* Each clamp's follower current, read in the model's own instance because a branch current into the
* held line cannot tell the clamp from the integrator
.save all @n.xdut.xmclamp1_follow.nsg13_lv_nmos[ids] @n.xdut.xmclamp2_follow.nsg13_lv_nmos[ids]
+ @n.xdut.xmclamp3_follow.nsg13_lv_nmos[ids]

* replica of the integrating capacitor for its value at this corner and draw
xcref cref_top 0 cap_cmim w=91.6u l=91.6u
vcref cref_top 0 dc 0 ac 1

.ic v(xdut.avg0)={avg_0} v(xdut.avg1)={avg_1} v(xdut.avg2)={avg_2} v(xdut.avg3)={avg_3}

.control
set num_threads=1

* Keep every result in the constants plot, which outlives each analysis's own plot
let vsupply = 0
let cm = 0
let mid = 0
let c_int = 0
let now = vector(3) * 0
let reference = vector(3) * 0
let previous = vector(3) * 0
let previous_v = 0
let found = vector(3) * 0
let averages = vector(4) * 0
let early = vector(4) * 0
let late = vector(4) * 0
let tau = vector(4) * 0
let pole_min = 0
let ripple = vector(4) * 0
let input_ripple = vector(3) * 0
let share = 0
let k = 0
let vhold = 0
let a0 = 0
let a2 = 0
let a3 = 0
let start_v = 0
let s0 = 0
let s1 = 0
let points = 0
let value = 0
let follower = vector(3) * 0
let clamp_mid = vector(3) * 0
let clamp_low = vector(3) * 0
let clamp_level = vector(3) * 0
let clamp_min = vector(3) * 0
let clamp_ring = vector(3) * 0
let clamp_settle = vector(3) * 0

op
let vsupply = v(vdd)
let cm = vsupply / 4
let mid = vsupply / 2
destroy all

* measure the replica integrating capacitor at 1 MHz
ac lin 1 1meg 1meg
let c_int = abs(imag(i(vcref))) / (2 * pi * 1e6)
let c_int_pf = 1e12 * c_int
echo "c_int_pf = $&c_int_pf"
destroy all

* Detector averages over eight whole periods, at equal spacings and at 84, 96, 84 and 96 degrees. The
* averaging nodes start 10 mV above the ideal average, so that their relaxation gives the pole.
echo "qloop: detector transients"
let period = 416.6667e-12
let settle = 2e-9
let t_end = settle + 8 * period
let det_equal = vector(4) * 0
let det_unequal = vector(4) * 0
foreach case 0 1
  let s0 = 90 - 6 * $case
  let s1 = 90 + 6 * $case
  alterparam spacing0 = $&s0
  alterparam spacing1 = $&s1
  alterparam spacing2 = $&s0
  let start_v = cm + 10e-3
  alterparam avg_0 = $&start_v
  alterparam avg_1 = $&start_v
  alterparam avg_2 = $&start_v
  alterparam avg_3 = $&start_v
  alterparam hold90 = $&mid
  alterparam hold180 = $&mid
  alterparam hold270 = $&mid
  reset
  tran 1p $&t_end 0 1p
  let points = length(time)
  if points < 100
    echo "qloop: the transient of case $case failed"
    quit 1
  end
  meas tran det_avg0 avg v(xdut.d0) from=$&settle to=$&t_end > /dev/null
  meas tran det_avg1 avg v(xdut.d1) from=$&settle to=$&t_end > /dev/null
  meas tran det_avg2 avg v(xdut.d2) from=$&settle to=$&t_end > /dev/null
  meas tran det_avg3 avg v(xdut.d3) from=$&settle to=$&t_end > /dev/null
  let averages[0] = det_avg0
  let averages[1] = det_avg1
  let averages[2] = det_avg2
  let averages[3] = det_avg3
  if $case = 1
    let det_unequal = averages
  else
    let det_equal = averages

    * spine edges, and the load that the detectors add against the bare reference spine
    let lo = 0.1 * vsupply
    let hi = 0.9 * vsupply
    let half = 0.5 * vsupply
    meas tran rise_lo when v(ck0)=$&lo rise=3 > /dev/null
    meas tran rise_hi when v(ck0)=$&hi rise=3 > /dev/null
    meas tran t_dut when v(ck0)=$&half rise=3 > /dev/null
    meas tran t_ref when v(ckref)=$&half rise=3 > /dev/null
    let spine_rise_ps = 1e12 * (rise_hi - rise_lo)
    let spine_added_ff = 1e15 * (t_dut - t_ref) / (0.693 * 50)
    echo "spine_rise_ps = $&spine_rise_ps"
    echo "spine_added_ff = $&spine_added_ff"

    * averaging nodes over the first and the last two periods, against the detectors' own averages
    let w_early_end = settle + 2 * period
    let w_late = t_end - 2 * period
    meas tran early0 avg v(xdut.avg0) from=$&settle to=$&w_early_end > /dev/null
    meas tran early1 avg v(xdut.avg1) from=$&settle to=$&w_early_end > /dev/null
    meas tran early2 avg v(xdut.avg2) from=$&settle to=$&w_early_end > /dev/null
    meas tran early3 avg v(xdut.avg3) from=$&settle to=$&w_early_end > /dev/null
    meas tran late0 avg v(xdut.avg0) from=$&w_late to=$&t_end > /dev/null
    meas tran late1 avg v(xdut.avg1) from=$&w_late to=$&t_end > /dev/null
    meas tran late2 avg v(xdut.avg2) from=$&w_late to=$&t_end > /dev/null
    meas tran late3 avg v(xdut.avg3) from=$&w_late to=$&t_end > /dev/null
    let early[0] = early0
    let early[1] = early1
    let early[2] = early2
    let early[3] = early3
    let late[0] = late0
    let late[1] = late1
    let late[2] = late2
    let late[3] = late3
    let tau = (w_late - settle) / ln((early - averages) / (late - averages))
    let pole_mhz = 1e-6 / (2 * pi * tau)
    let pole_min = vecmin(pole_mhz)
    let pole_max = vecmax(pole_mhz)
    echo "avg_pole_min_mhz = $&pole_min"
    echo "avg_pole_max_mhz = $&pole_max"

    * peak-to-peak over the last period, less the relaxation across it
    let last = time ge (t_end - period)
    let k = 0
    foreach node avg0 avg1 avg2 avg3
      let wave = v(xdut.$node)
      let ripple[k] = vecmax(wave * last - 10 * (1 - last)) - vecmin(wave * last + 10 * (1 - last))
      let k = k + 1
    end
    let relax = vecmax(abs(late - averages)) * period / vecmin(tau)
    let avg_ripple_mv = 1e3 * (vecmax(ripple) - relax)
    let k = 0
    foreach pair 0 1 2
      let next = $pair + 1
      let wave = v(xdut.avg$pair) - v(xdut.avg$&next)
      let input_ripple[k] = vecmax(wave * last - 10 * (1 - last)) - vecmin(wave * last + 10 * (1 - last))
      let k = k + 1
    end
    let input_ripple_mv = 1e3 * vecmax(input_ripple)
    echo "avg_ripple_mv = $&avg_ripple_mv"
    echo "int_input_ripple_mv = $&input_ripple_mv"

    * Add to the supply's power what the detectors draw from the spines, the four sources' power
    * less four times the bare reference spine's
    meas tran supply_current avg i(vdd_dut) from=$&settle to=$&t_end > /dev/null
    let spine_power = -(v(src0) * i(vph0) + v(src90) * i(vph90) + v(src180) * i(vph180) + v(src270) * i(vph270) - 4 * v(srcref) * i(vphref))
    meas tran spine_watts avg spine_power from=$&settle to=$&t_end > /dev/null
    let power_supply_mw = -1e3 * supply_current * vsupply
    let power_spines_mw = 1e3 * spine_watts
    let power_mw = power_supply_mw + power_spines_mw
    echo "power_supply_mw = $&power_supply_mw"
    echo "power_spines_mw = $&power_spines_mw"
    echo "power_mw = $&power_mw"
  end
  destroy all
end

* Set the common mode of the operating points at the detectors' mean average
let cm = mean(det_equal)

* Integrator output currents at loop inputs of +1 and -1 mV, outputs held at mid. Loop i's input is
* avg(i-1) minus avg(i), set with avg1 at the common mode.
echo "qloop: integrator operating points"
let step_v = 1e-3
let current_plus = vector(3) * 0
let current_minus = vector(3) * 0
foreach sign 1 -1
  let a0 = cm + $sign * step_v
  let a2 = cm - $sign * step_v
  let a3 = cm - 2 * $sign * step_v
  alterparam avg_1 = $&cm
  alterparam avg_0 = $&a0
  alterparam avg_2 = $&a2
  alterparam avg_3 = $&a3
  alterparam hold90 = $&mid
  alterparam hold180 = $&mid
  alterparam hold270 = $&mid
  reset
  tran 1p 2p
  let now[0] = i(vout90)[0]
  let now[1] = i(vout180)[0]
  let now[2] = i(vout270)[0]
  let follower[0] = @n.xdut.xmclamp1_follow.nsg13_lv_nmos[ids][0]
  let follower[1] = @n.xdut.xmclamp2_follow.nsg13_lv_nmos[ids][0]
  let follower[2] = @n.xdut.xmclamp3_follow.nsg13_lv_nmos[ids][0]
  let clamp_mid = clamp_mid + follower / 2
  destroy all
  if $sign > 0
    let current_plus = now
  else
    let current_minus = now
  end
end
let gm = (current_plus - current_minus) / (2 * step_v)
let offset = -(current_plus + current_minus) / 2 / gm
let value = 1e6 * gm[0]
echo "int90_gm_us = $&value"
let value = 1e6 * gm[1]
echo "int180_gm_us = $&value"
let value = 1e6 * gm[2]
echo "int270_gm_us = $&value"
let value = 1e3 * offset[0]
echo "int90_offset_mv = $&value"
let value = 1e3 * offset[1]
echo "int180_offset_mv = $&value"
let value = 1e3 * offset[2]
echo "int270_offset_mv = $&value"

* Step the held outputs towards each rail with 100 mV of input, and interpolate where each current
* falls to half of its value at mid. The clamp's follower current is taken off, so that these are the
* integrators' own limits.
echo "qloop: output swing"
let full_v = 100e-3
let held = vector(7) * 0.05 + 0.05
let swing = vector(6) * 0
let full_current = vector(6) * 0
foreach side 0 1
  let sign = 2 * $side - 1
  let a0 = cm + sign * full_v
  let a2 = cm - sign * full_v
  let a3 = cm - 2 * sign * full_v
  alterparam avg_1 = $&cm
  alterparam avg_0 = $&a0
  alterparam avg_2 = $&a2
  alterparam avg_3 = $&a3
  let reference = vector(3) * 0
  let previous = vector(3) * 0
  let found = vector(3) * 0
  let previous_v = mid
  foreach step 7 6 5 4 3 2 1 0
    let vhold = mid
    if $step < 7
      let vhold = held[$step]
      if $side > 0
        let vhold = vsupply - held[$step]
      end
    end
    alterparam hold90 = $&vhold
    alterparam hold180 = $&vhold
    alterparam hold270 = $&vhold
    reset
    tran 1p 2p
    let now[0] = abs(i(vout90)[0] - @n.xdut.xmclamp1_follow.nsg13_lv_nmos[ids][0])
    let now[1] = abs(i(vout180)[0] - @n.xdut.xmclamp2_follow.nsg13_lv_nmos[ids][0])
    let now[2] = abs(i(vout270)[0] - @n.xdut.xmclamp3_follow.nsg13_lv_nmos[ids][0])
    destroy all
    if $step = 7
      let reference = now
    end
    let k = 0
    while k < 3
      if found[k] = 0
        if now[k] < reference[k] / 2
          let share = (previous[k] - reference[k] / 2) / (previous[k] - now[k])
          let swing[3 * $side + k] = previous_v + share * (vhold - previous_v)
          let found[k] = 1
        end
      end
      let k = k + 1
    end
    let previous = now
    let previous_v = vhold
  end
  * a current that never halved leaves the limit at the last held point
  let k = 0
  while k < 3
    let full_current[3 * $side + k] = reference[k]
    if found[k] = 0
      let swing[3 * $side + k] = previous_v
    end
    let k = k + 1
  end
end
let value = swing[0]
echo "int90_swing_low_v = $&value"
let value = swing[1]
echo "int180_swing_low_v = $&value"
let value = swing[2]
echo "int270_swing_low_v = $&value"
let value = swing[3]
echo "int90_swing_high_v = $&value"
let value = swing[4]
echo "int180_swing_high_v = $&value"
let value = swing[5]
echo "int270_swing_high_v = $&value"
let slew = vecmin(full_current) / (c_int + 100e-15)
let slew_v_per_us = 1e-6 * slew
echo "int_slew_v_per_us = $&slew_v_per_us"

* clamp currents with the lines held at 0.46 V, the low end of the range at slow, and at mid
echo "qloop: clamp currents"
alterparam avg_0 = $&cm
alterparam avg_1 = $&cm
alterparam avg_2 = $&cm
alterparam avg_3 = $&cm
alterparam hold90 = 0.46
alterparam hold180 = 0.46
alterparam hold270 = 0.46
reset
tran 1p 2p
let clamp_low[0] = @n.xdut.xmclamp1_follow.nsg13_lv_nmos[ids][0]
let clamp_low[1] = @n.xdut.xmclamp2_follow.nsg13_lv_nmos[ids][0]
let clamp_low[2] = @n.xdut.xmclamp3_follow.nsg13_lv_nmos[ids][0]
destroy all
let value = 1e12 * clamp_low[0]
echo "clamp90_current_low_pa = $&value"
let value = 1e12 * clamp_low[1]
echo "clamp180_current_low_pa = $&value"
let value = 1e12 * clamp_low[2]
echo "clamp270_current_low_pa = $&value"
let value = 1e12 * clamp_mid[0]
echo "clamp90_current_mid_pa = $&value"
let value = 1e12 * clamp_mid[1]
echo "clamp180_current_mid_pa = $&value"
let value = 1e12 * clamp_mid[2]
echo "clamp270_current_mid_pa = $&value"

* detector gain, offset against the ideal pulse average, and mismatch from the four's mean
let step_deg = vector(4) * 0
let step_deg[0] = -6
let step_deg[1] = 6
let step_deg[2] = -6
let step_deg[3] = 6
let det_gain = (det_unequal - det_equal) / step_deg
let gain_mean = mean(det_gain)
let det_offset = (det_equal - vsupply / 4) / gain_mean
let det_mismatch = det_offset - mean(det_offset)
let ideal_gain = 1e3 * vsupply / 360
echo "det_ideal_gain_mv_per_deg = $&ideal_gain"
let value = 1e3 * det_gain[0]
echo "det0_gain_mv_per_deg = $&value"
let value = 1e3 * det_gain[1]
echo "det1_gain_mv_per_deg = $&value"
let value = 1e3 * det_gain[2]
echo "det2_gain_mv_per_deg = $&value"
let value = 1e3 * det_gain[3]
echo "det3_gain_mv_per_deg = $&value"
let value = det_offset[0]
echo "det0_offset_deg = $&value"
let value = det_offset[1]
echo "det1_offset_deg = $&value"
let value = det_offset[2]
echo "det2_offset_deg = $&value"
let value = det_offset[3]
echo "det3_offset_deg = $&value"
let value = det_mismatch[0]
echo "det0_mismatch_deg = $&value"
let value = det_mismatch[1]
echo "det1_mismatch_deg = $&value"
let value = det_mismatch[2]
echo "det2_mismatch_deg = $&value"
let value = det_mismatch[3]
echo "det3_mismatch_deg = $&value"

* integrator offsets in degrees of spacing
let int_offset_deg = offset / gain_mean
let value = int_offset_deg[0]
echo "int90_offset_deg = $&value"
let value = int_offset_deg[1]
echo "int180_offset_deg = $&value"
let value = int_offset_deg[2]
echo "int270_offset_deg = $&value"

* Solve the loops' rest: avg(i-1) - avg(i) equals integrator i's offset, the four spacings close the
* period, and each detector reads its spacing plus its own offset
let os1 = int_offset_deg[0]
let os2 = int_offset_deg[1]
let os3 = int_offset_deg[2]
let rest = (det_offset[0] + det_offset[1] + det_offset[2] + det_offset[3] - 3 * os3 - 2 * os2 - os1) / 4
let reading = vector(4) * 0
let reading[3] = rest
let reading[2] = rest + os3
let reading[1] = rest + os3 + os2
let reading[0] = rest + os3 + os2 + os1
let spacing_error = reading - det_offset
let value = spacing_error[0]
echo "loop_spacing0_error_deg = $&value"
let value = spacing_error[1]
echo "loop_spacing1_error_deg = $&value"
let value = spacing_error[2]
echo "loop_spacing2_error_deg = $&value"
let value = spacing_error[3]
echo "loop_spacing3_error_deg = $&value"
let value = vecmax(abs(spacing_error))
echo "loop_spacing_worst_deg = $&value"

* one loop's gain from the mean Gm, the replica capacitor and the 100 fF load, with Ka = 90 deg/V, the
* actuator's gain at mid in the quad bench
let ka = 90
let g = gain_mean * ka * mean(gm) / (c_int + 100e-15)
let unity_khz = 1e-3 * g / (2 * pi)
let tau_slowest_us = 1e6 / (0.59 * g)
let pole_over_unity = 1e3 * pole_min / unity_khz
echo "loop_unity_khz = $&unity_khz"
echo "loop_slowest_tau_us = $&tau_slowest_us"
echo "avg_pole_over_unity = $&pole_over_unity"

* Catch each line in turn. The spines, the reference spine too, stand still with one detector high, so
* that the integrator sinks its whole current, and the line is let go from mid at 0.2 us.
echo "qloop: clamp transients"
let t_release = 0.2e-6
let t_stop = 6e-6
let k = 0
foreach line 90 180 270
  alterparam avg_0 = $&cm
  alterparam avg_1 = $&cm
  alterparam avg_2 = $&cm
  alterparam avg_3 = $&cm
  alterparam hold90 = $&mid
  alterparam hold180 = $&mid
  alterparam hold270 = $&mid
  alterparam release = $&t_release
  alterparam hold_gain = 1e-3
  reset
  * Spine levels (ck0, ck90, ck180, ck270) that set the detector after this line's phase high
  let level = vector(4) * 0 + vsupply
  let level[(k + 2) % 4] = 0
  let v0 = level[0]
  let v1 = level[1]
  let v2 = level[2]
  let v3 = level[3]
  alter @vph0[pulse] = [ $&v0 $&v0 0 1e-9 1e-9 1 2 ]
  alter @vph90[pulse] = [ $&v1 $&v1 0 1e-9 1e-9 1 2 ]
  alter @vph180[pulse] = [ $&v2 $&v2 0 1e-9 1e-9 1 2 ]
  alter @vph270[pulse] = [ $&v3 $&v3 0 1e-9 1e-9 1 2 ]
  alter @vphref[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
  tran 1n $&t_stop 0 2n
  let t_tail = t_stop - 1e-6
  let t_ring = t_stop - 2e-6
  meas tran level_end avg v(dly$line) from=$&t_tail to=$&t_stop > /dev/null
  meas tran level_min min v(dly$line) from=$&t_release to=$&t_stop > /dev/null
  meas tran level_pp pp v(dly$line) from=$&t_ring to=$&t_stop > /dev/null
  let clamp_level[k] = level_end
  let clamp_min[k] = level_min
  let clamp_ring[k] = level_pp
  * settled once the line stays within 2 mV of its end, timed from its first pass through 2 mV above
  let band = 2e-3
  let error = abs(v(dly$line) - level_end)
  let top = level_end + band
  meas tran t_arrive when v(dly$line)=$&top fall=1 > /dev/null
  meas tran t_settled when error=$&band cross=last > /dev/null
  let clamp_settle[k] = t_settled - t_arrive
  destroy all
  let k = k + 1
end
let value = clamp_level[0]
echo "clamp90_level_v = $&value"
let value = clamp_min[0]
echo "clamp90_min_v = $&value"
let value = 1e3 * clamp_ring[0]
echo "clamp90_ring_mv = $&value"
let value = 1e6 * clamp_settle[0]
echo "clamp90_settle_us = $&value"
let value = clamp_level[1]
echo "clamp180_level_v = $&value"
let value = clamp_min[1]
echo "clamp180_min_v = $&value"
let value = 1e3 * clamp_ring[1]
echo "clamp180_ring_mv = $&value"
let value = 1e6 * clamp_settle[1]
echo "clamp180_settle_us = $&value"
let value = clamp_level[2]
echo "clamp270_level_v = $&value"
let value = clamp_min[2]
echo "clamp270_min_v = $&value"
let value = 1e3 * clamp_ring[2]
echo "clamp270_ring_mv = $&value"
let value = 1e6 * clamp_settle[2]
echo "clamp270_settle_us = $&value"

* The lines swing from the clamp to the integrators' high limit
let swing_time_us = 1e6 * (vecmin(swing[3,5]) - vecmax(clamp_level)) / slew
echo "int_swing_time_us = $&swing_time_us"
.endc
.end
