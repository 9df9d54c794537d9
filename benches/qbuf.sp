qpll_qbuf bench: oscillator chain on the bias cell, ibias_cml at 100, 70 and 150 % of nominal, dly at both ends

* supplies, one for the buffers under test
vdd_dut vdd 0 {vdd}
vdd_chain vdd_chain 0 {vdd}
vdd_load vdd_load 0 {vdd}

* bias cell enabled, fast start off
vpd pd_src 0 0
rpd pd_src pd 1k
vfast fast_src 0 0
rfast fast_src fast_start 1k
xbias vdd_chain 0 pd fast_start ibias_cp ibias_vco ibias_cml_out vrest vmid vvar vwin_lo vwin_hi qpll_bias

* pump and comparator mirror diodes on ibias_cp
xcp1 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp3 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* The ammeter gives the line's nominal current at the operating point. iline then removes 30 % of it
* from the line or adds 50 % to it, shared by the three CML mirror diodes like a bias error would be.
vline ibias_cml_out ibias_cml 0
iline 0 ibias_cml dc 0

* bias wires, 400 um for the currents and 300 um for the voltages
cwicp ibias_cp 0 80f
cwicml ibias_cml 0 80f
cwivco ibias_vco 0 80f
cwrest vrest 0 60f
cwmid vmid 0 60f
cwvar vvar 0 60f
cwlo vwin_lo 0 20f
cwhi vwin_hi 0 20f

* oscillator in band 8, both control voltages held at 0.6 V through the filter resistance
xvco vdd_chain 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vint_src vint_hold 0 0.6
rint vint_hold vint 4k
vfine_src vfine_hold 0 0.6
rfine vfine_hold vfine 4k
cwint vint 0 40f
cwfine vfine 0 40f

* Kick the tank and the divider once, because a noiseless run never leaves the balanced state
ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)
ikick_div i_n i_p pulse(0 500u 2n 20p 20p 100p 1)

* clock chain
xvcobuf vdd_chain 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf
xqdiv vdd_chain 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv
xdut vdd 0 i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf
* the extracted divider carries its own wiring on clk_p, clk_n and its outputs, in place of 10 fF estimates

* delay controls at mid, each through the spacing loop's output resistance and wire (estimates)
vdly0 dly0_src 0 {vdd/2}
vdly90 dly90_src 0 {vdd/2}
vdly180 dly180_src 0 {vdd/2}
vdly270 dly270_src 0 {vdd/2}
rdly0 dly0_src dly0 10k
rdly90 dly90_src dly90 10k
rdly180 dly180_src dly180 10k
rdly270 dly270_src dly270 10k
cdly0 dly0 0 100f
cdly90 dly90 0 100f
cdly180 dly180 0 100f
cdly270 dly270 0 100f

* 1 mm spines (200 fF estimate) and four lanes on each phase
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

* feedback divider on fb_tap, reset for the first 3 ns, into its PFD wire
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrst rst_src div_rst 1k
xdiv16 vdd_load 0 fb_tap div_rst fb_clk qpll_div16
cwfbtap fb_tap 0 20f
cwfb fb_clk 0 50f

* monitor prescaler on mon_tap, cleared for the first 2 ns and then counting
ven en_src 0 {vdd}
ren en_src mon_en 1k
vclr clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rclr clr_src mon_clr 1k
xpresc vdd_load 0 mon_tap mon_en mon_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 qpll_presc
cwmontap mon_tap 0 20f
cwcnt0 cnt0 0 40f
cwcnt1 cnt1 0 40f
cwcnt2 cnt2 0 40f
cwcnt3 cnt3 0 40f
cwcnt4 cnt4 0 40f
cwcnt5 cnt5 0 40f
cwcnt6 cnt6 0 40f

* The whole chain with the bias cell has no operating point that Newton, gmin or source stepping finds at the
* slow_cold crossing without these, as the whole IP in the loop bench; each shunt draws at most 0.1 nA
.options gmin=1e-10 rshunt=1e10

.control
set num_threads=1
set failed = 0

* Find the line's nominal current; a failed operating point leaves it at 0 and stops the run below
op
let supply = v(vdd)
set supply_v = "$&supply"
set mid_ok = 0
let line_ua = 0
let line_ua = i(vline) * 1e6
set line_ua = "$&line_ua"
echo "ibias_cml_line_ua = $line_ua"
if line_ua < 10
  echo "qbuf: the bias cell gives no ibias_cml"
  quit 1
end

foreach case 100 70 150
  echo "case: ibias_cml at $case % of nominal"
  set case_failed = 0

  * Start each case from a fresh operating point, because the search from the end of the previous
  * transient returned NaN at 150 % once the delay varactors were added. The actuator cases below
  * also need the same start as the nominal case, so that the divider's edges fall at the same times.
  reset
  let extra = ($case - 100) / 100 * $line_ua * 1e-6
  alter iline dc = $&extra
  tran 2p 24n 0 2p
  * a failed transient leaves no time axis in the current plot, since each case ends with destroy all
  let tran_points = 0
  let tran_points = length(time)
  if tran_points < 100
    echo "qbuf: the transient of case $case failed"
    set failed = 1
    destroy all
    continue
  end

  * settled window, after the slicers and div16 have started
  let ws = 8e-9
  let we = 24e-9
  let threshold = v(vdd)[0] / 2
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let line_v = v(ibias_cml)[0]
  echo "ibias_cml_v_bias$case = $&line_v"

  * interpolate the rising and falling crossings of every node at vdd/2
  foreach node ck0 ck90 ck180 ck270 fb_tap fb_clk
    let xa = v($node)[0,n-2] - threshold
    let xb = v($node)[1,n-1] - threshold
    let cross = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
    let {$node}_up = (xa lt 0) * (xb ge 0)
    let {$node}_down = (xa ge 0) * (xb lt 0)
    let {$node}_time = cross
  end
  let xa = v(i_p)[0,n-2] - v(i_n)[0,n-2]
  let xb = v(i_p)[1,n-1] - v(i_n)[1,n-1]
  let input_time = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
  let input_up = (xa lt 0) * (xb ge 0)
  let input_down = (xa ge 0) * (xb lt 0)

  * fb_tap swing over the window
  let inside = (time ge ws) * (time le we)
  let fb_max = vecmax(v(fb_tap) * inside)
  let fb_min = vecmin(v(fb_tap) * inside + v(vdd)[0] * (1 - inside))
  echo "fb_tap_max_v_bias$case = $&fb_max"
  echo "fb_tap_min_v_bias$case = $&fb_min"

  * rising edges of ck0 in the window set the cycles that every other figure uses
  let mask = ck0_up * (ck0_time ge ws) * (ck0_time le we - 1n)
  let cycles = mean(mask) * length(mask)
  if cycles < 10
    echo "qbuf: ck0 has only $&cycles rising edges in the window"
    set failed = 1
    destroy all
    continue
  end
  let first0 = vecmin(ck0_time * mask + (1 - mask))
  let last0 = vecmax(ck0_time * mask)
  let period = (last0 - first0) / (cycles - 1)
  let sum0 = mean(ck0_time * mask) * length(mask)
  let ghz = 1e-9 / period
  echo "output_ghz_bias$case = $&ghz"

  * each later phase: the rising edges that follow the counted ck0 edges, in order
  let from = first0
  let sum_previous = sum0
  let error = 0
  let order_ok = 1
  foreach node ck90 ck180 ck270
    let mask = {$node}_up * ({$node}_time gt from) * ({$node}_time le from + cycles * period)
    let count = mean(mask) * length(mask)
    if abs(count - cycles) gt 0.5
      let order_ok = 0
    end
    let sum_node = mean({$node}_time * mask) * length(mask)
    let degrees = 360 * (sum_node - sum_previous) / cycles / period
    if abs(degrees - 90) > error
      let error = abs(degrees - 90)
    end
    let from = vecmin({$node}_time * mask + (1 - mask))
    let sum_previous = sum_node
  end
  let degrees = 360 * (sum0 + cycles * period - sum_previous) / cycles / period
  if abs(degrees - 90) > error
    let error = abs(degrees - 90)
  end
  * print no figure that could not be measured, so that a failed case never reads as a zero
  if order_ok eq 0
    echo "qbuf: phases out of order or missing edges"
    set failed = 1
    set case_failed = 1
  else
    echo "spacing_error_deg_bias$case = $&error"
  end

  * duty cycle: each falling edge against the rising edge before it
  foreach node ck0 ck90 ck180 ck270 fb_tap
    let rises = {$node}_up * ({$node}_time ge ws) * ({$node}_time le we - 1n)
    let count = mean(rises) * length(rises)
    if count < 10
      echo "qbuf: $node has only $&count rising edges in the window"
      set failed = 1
      set case_failed = 1
    else
      let first = vecmin({$node}_time * rises + (1 - rises))
      let last = vecmax({$node}_time * rises)
      let span = (last - first) / (count - 1)
      let falls = {$node}_down * ({$node}_time gt first) * ({$node}_time le last + span)
      let high = mean({$node}_time * falls) * length(falls) - mean({$node}_time * rises) * length(rises)
      let duty = 100 * high / (count * span)
      let duty_{$node} = duty
      echo "duty_{$node}_pct_bias$case = $&duty"
    end
  end

  * 20 to 80 % rise time, worst phase
  let rise_worst = 0
  let rise_ok = 1
  foreach node ck0 ck90 ck180 ck270
    let xa = v($node)[0,n-2] - 0.2 * v(vdd)[0]
    let xb = v($node)[1,n-1] - 0.2 * v(vdd)[0]
    let low_time = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
    let lows = (xa lt 0) * (xb ge 0) * (low_time ge ws) * (low_time le we - 1n)
    let xa = v($node)[0,n-2] - 0.8 * v(vdd)[0]
    let xb = v($node)[1,n-1] - 0.8 * v(vdd)[0]
    let high_time = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
    let first = vecmin(low_time * lows + (1 - lows))
    let last = vecmax(low_time * lows)
    let highs = (xa lt 0) * (xb ge 0) * (high_time gt first) * (high_time le last + period)
    let count = mean(lows) * length(lows)
    if (count ge 10) & (abs(mean(highs) * length(highs) - count) lt 0.5)
      let rise = (mean(high_time * highs) - mean(low_time * lows)) * length(lows) / count / 1e-12
      if rise > rise_worst
        let rise_worst = rise
      end
    else
      echo "qbuf: $node does not reach 20 and 80 % of the supply in every cycle"
      set failed = 1
      set case_failed = 1
      let rise_ok = 0
    end
  end
  if rise_ok eq 1
    echo "rise_ps_bias$case = $&rise_worst"
  end

  * div16: fb_tap rising edges in each whole fb_clk period of the window
  let rises = fb_clk_up * (fb_clk_time ge ws) * (fb_clk_time le we)
  let periods = mean(rises) * length(rises) - 1
  let ratio = 0
  if periods ge 1
    let first = vecmin(fb_clk_time * rises + (1 - rises))
    let last = vecmax(fb_clk_time * rises)
    let taps = fb_tap_up * (fb_tap_time ge first) * (fb_tap_time lt last)
    let ratio = mean(taps) * length(taps) / periods
  end
  let divides = (periods ge 1) * (abs(ratio - 16) lt 0.01)
  echo "fb_clk_periods_bias$case = $&periods"
  echo "div16_ratio_bias$case = $&ratio"
  echo "div16_ok_bias$case = $&divides"

  * qbuf supply power over the counted ck0 cycles
  let supply = -v(vdd) * i(vdd_dut)
  let slice = (ta ge first0) * (tb le last0)
  let energy = mean((supply[0,n-2] + supply[1,n-1]) / 2 * (tb - ta) * slice) * (n - 1)
  let mw = 1000 * energy / (last0 - first0)
  echo "power_mw_bias$case = $&mw"

  * repeat the nominal case under the names that the power and crossing scripts read
  if ($case = 100) & ($case_failed = 0)
    echo "spacing_error_deg = $&error"
    echo "output_ghz = $&ghz"
    echo "duty_ck0_pct = $&duty_ck0"
    echo "duty_ck90_pct = $&duty_ck90"
    echo "duty_ck180_pct = $&duty_ck180"
    echo "duty_ck270_pct = $&duty_ck270"
    echo "rise_ps = $&rise_worst"
    echo "power_mw = $&mw"
  end

  * Keep each phase's edges over 16 cycles of the nominal case in the const plot, because destroy all
  * clears every other plot and the actuator cases below compare their edges with these.
  if ($case = 100) & ($case_failed = 0)
    set run_plot = $curplot
    foreach node ck0 ck90 ck180 ck270 input
      foreach edge up down
        let mask = {$node}_{$edge} * ({$node}_time ge ws)
        let from = vecmin({$node}_time * mask + (1 - mask)) - period / 2
        let mask = {$node}_{$edge} * ({$node}_time gt from) * ({$node}_time le from + 16 * period)
        let count = mean(mask) * length(mask)
        let total = mean({$node}_time * mask) * length(mask)
        setplot const
        let {$node}_{$edge}_from = {$run_plot}.from
        let {$node}_{$edge}_count = {$run_plot}.count
        let {$node}_{$edge}_sum = {$run_plot}.total
        setplot $run_plot
      end
    end
    setplot const
    let period_mid = {$run_plot}.period
    setplot $run_plot
    set mid_ok = 1
  end
  destroy all
end

* actuator cases: every dly at 0.25 V and at vdd - 0.25 V, nominal ibias_cml
set worst_duty = 0
set actuator_failed = 0
foreach side 0 1
  if $mid_ok = 0
    echo "qbuf: the nominal case failed, so the actuator has no reference"
    set failed = 1
    set actuator_failed = 1
    break
  end
  let setting = 0.25 + $side * ($supply_v - 0.5)
  if $side = 0
    set level = low
  else
    set level = high
  end
  echo "case: every dly at $&setting V"
  reset
  alter vdly0 dc = $&setting
  alter vdly90 dc = $&setting
  alter vdly180 dc = $&setting
  alter vdly270 dc = $&setting
  tran 2p 16n 0 2p
  let tran_points = 0
  let tran_points = length(time)
  if tran_points < 100
    echo "qbuf: the transient at dly $level failed"
    set failed = 1
    set actuator_failed = 1
    destroy all
    continue
  end

  * interpolate the phases' and the divider's crossings as in the nominal case
  let threshold = v(vdd)[0] / 2
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  foreach node ck0 ck90 ck180 ck270
    let xa = v($node)[0,n-2] - threshold
    let xb = v($node)[1,n-1] - threshold
    let {$node}_time = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
    let {$node}_up = (xa lt 0) * (xb ge 0)
    let {$node}_down = (xa ge 0) * (xb lt 0)
  end
  let xa = v(i_p)[0,n-2] - v(i_n)[0,n-2]
  let xb = v(i_p)[1,n-1] - v(i_n)[1,n-1]
  let input_time = ta + (0 - xa) * (tb - ta) / (xb - xa + (xb eq xa))
  let input_up = (xa lt 0) * (xb ge 0)
  let input_down = (xa ge 0) * (xb lt 0)

  * shift of each edge against the same 16 cycles at mid
  let period = const.period_mid
  let side_ok = 1
  foreach node ck0 ck90 ck180 ck270 input
    foreach edge up down
      let from = const.{$node}_{$edge}_from
      let mask = {$node}_{$edge} * ({$node}_time gt from) * ({$node}_time le from + 16 * period)
      let count = mean(mask) * length(mask)
      let {$node}_{$edge}_shift = 0
      let stored = const.{$node}_{$edge}_count
      if abs(count - stored) lt 0.5
        let {$node}_{$edge}_shift = (mean({$node}_time * mask) * length(mask) - const.{$node}_{$edge}_sum) / count
      else
        echo "qbuf: $node has $&count edges where the nominal case has $&stored"
        let side_ok = 0
      end
    end
  end
  if side_ok eq 0
    set failed = 1
    set actuator_failed = 1
    destroy all
    continue
  end

  * report each phase, then the least movement of a rising edge in degrees
  let input_ps = input_up_shift / 1e-12
  echo "dly_input_shift_ps_$level = $&input_ps"
  let least = 360
  foreach node ck0 ck90 ck180 ck270
    let rise_ps = {$node}_up_shift / 1e-12
    let fall_ps = {$node}_down_shift / 1e-12
    let duty_change = 100 * ({$node}_down_shift - {$node}_up_shift) / period
    echo "dly_rise_shift_ps_{$node}_$level = $&rise_ps"
    echo "dly_fall_shift_ps_{$node}_$level = $&fall_ps"
    echo "dly_duty_change_pct_{$node}_$level = $&duty_change"
    let rise_shift = {$node}_up_shift
    let moved = 360 * abs(rise_shift) / period
    if (2 * $side - 1) * rise_shift gt 0
      let moved = 0 - moved
    end
    if moved < least
      let least = moved
    end
    if abs(duty_change) > $worst_duty
      let worst = abs(duty_change)
      set worst_duty = "$&worst"
    end
  end
  if $side = 0
    echo "dly_retard_deg = $&least"
  else
    echo "dly_advance_deg = $&least"
  end

  * qbuf supply power over the same cycles
  let supply = -v(vdd) * i(vdd_dut)
  let from = const.ck0_up_from
  let slice = (ta ge from) * (tb le from + 16 * period)
  let energy = mean((supply[0,n-2] + supply[1,n-1]) / 2 * (tb - ta) * slice) * (n - 1)
  let mw = 1000 * energy / (16 * period)
  echo "dly_power_mw_$level = $&mw"
  destroy all
end
if $actuator_failed = 0
  echo "dly_duty_change_pct = $worst_duty"
end

if $failed
  echo "qbuf: a figure could not be measured"
  quit 1
end
.endc

.end
