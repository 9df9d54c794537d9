qpll_qbuf delay sweep on sine inputs

.include build/netlists/qpll_qbuf.spice
.include spice/qpll_laneload.spice
.option reltol=1e-3 method=trap

* supplies and the CML line's share of one mirror diode
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref vdd ibias_cml 68u

* divider outputs as sines at 2.4 GHz, I leading Q
vip i_p 0 sin(0.95 0.2 2.4g 0 0 0)
vin i_n 0 sin(0.95 0.2 2.4g 0 0 180)
vqp q_p 0 sin(0.95 0.2 2.4g 0 0 -90)
vqn q_n 0 sin(0.95 0.2 2.4g 0 0 90)

* one control for the four phases, through the loop's output resistance and wire
vdly dly_src 0 {vdd/2}
rdly0 dly_src dly0 10k
rdly90 dly_src dly90 10k
rdly180 dly_src dly180 10k
rdly270 dly_src dly270 10k
cdly0 dly0 0 100f
cdly90 dly90 0 100f
cdly180 dly180 0 100f
cdly270 dly270 0 100f

xdut vdd 0 i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap qpll_qbuf

* spines and lanes as in the qbuf bench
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
cwfbtap fb_tap 0 20f
cwmontap mon_tap 0 20f

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"

* step dly over five points from 0.25 V to vdd - 0.25 V
foreach step 0 1 2 3 4
  * Keep the level as a string, because the vector stays behind in the previous plot once tran runs
  let setting = 0.25 + $step * ($supply_v - 0.5) / 4
  set level = "$&setting"
  echo "case: dly at $level V"
  alter vdly dc = $level
  tran 2p 8n 0 2p
  let threshold = v(vdd)[0] / 2

  * mean of edges 10 to 14 of ck0, after the slicer has settled
  meas tran rise_a when v(ck0)=threshold rise=10
  meas tran rise_b when v(ck0)=threshold rise=14
  meas tran fall_a when v(ck0)=threshold fall=10
  meas tran fall_b when v(ck0)=threshold fall=14
  let rise_ns = (rise_a + rise_b) / 2 / 1e-9
  let fall_ns = (fall_a + fall_b) / 2 / 1e-9
  let period_ps = (rise_b - rise_a) / 4 / 1e-12
  echo "sweep dly_v = $level rise_ns = $&rise_ns fall_ns = $&fall_ns period_ps = $&period_ps"
  destroy all
end
.endc
.end
