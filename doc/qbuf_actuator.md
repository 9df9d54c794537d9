# qbuf delay control

Each of the four phases of qpll_qbuf carries its own delay control, so that the spacing loops at the spine ends can hold the quadrature. The control is a set of MOS varactors (sg13_lv_nmos with rfmode=1) on three inner nodes of the phase's inverter chain, with the gate on the signal node and source and drain on the phase's dly port. The channel of such a varactor forms only while the node is above dly plus the threshold, so it loads the falling edge of its node and leaves the rising edge nearly alone. The second and fourth nodes therefore move the rising edge of the output and the third node moves the falling edge, and both edges of a phase move together. Raising dly shortens the part of the swing in which the channel is on, so the phase advances.

The four phases carry the same devices. ck0's control is held at mid by the loop cell, so that the control's own delay and supply sensitivity are common to the four phases.

| Port | Direction | Use |
|---|---|---|
| dly0 | in | delay of ck0, held at vdd/2 |
| dly90, dly180, dly270 | in | delay of ck90, ck180 and ck270, from the spacing loops |

The ports follow ibias_cml in the subcircuit: `.subckt qpll_qbuf vdd vss i_p i_n q_p q_n ibias_cml dly0 dly90 dly180 dly270 ck0 ck90 ck180 ck270 fb_tap mon_tap`. A dly port draws no DC current. You should drive it from a source with about 10 kΩ and 100 fF or more, because the varactors couple each edge onto it.

| Device (each phase) | Size | Node | Output edge moved |
|---|---|---|---|
| MVn_second | 10u/0.5u, 5 fingers | second | rising |
| MVn_third | 14u/0.5u, 7 fingers | third | falling |
| MVn_fourth | 18u/0.5u, 9 fingers | fourth | rising |

The slicer's output carries no varactor, because at slow its stage cannot charge the inversion capacitance when dly is low (see "qbuf delay varactors stop the chain at slow").

## Range and duty

The qbuf bench drives every dly port through 10 kΩ with 100 fF on the port. The existing cases hold dly at vdd/2, and two more cases set every dly to 0.25 V and to vdd - 0.25 V at the nominal line current. Each edge of each phase is compared with the same 16 cycles of the nominal case, and the divider's own edges are compared too, to show that both runs start alike. The bench prints the shift of every edge, `dly_retard_deg` and `dly_advance_deg` (the least rising-edge movement of the four phases, in degrees of the measured period), and `dly_duty_change_pct` (the largest duty change of a phase).

| Figure | tt | slow | fast |
|---|---|---|---|
| rising edge at 0.25 V, four phases (ps) | +42.59 to +42.76 | chain stopped | +34.12 to +34.21 |
| falling edge at 0.25 V (ps) | +38.45 to +38.56 | chain stopped | +34.69 to +34.73 |
| rising edge at vdd - 0.25 V (ps) | -17.34 to -17.41 | -12.23 to -12.78 | -14.83 to -14.87 |
| falling edge at vdd - 0.25 V (ps) | -15.70 to -15.74 | -15.28 to -15.48 | -16.25 to -16.26 |
| dly_retard_deg | 37.71 | not measured | 29.23 |
| dly_advance_deg | 15.35 | 11.01 | 12.71 |
| duty change at 0.25 V (%) | -1.02 to -1.04 | not measured | +0.12 to +0.14 |
| duty change at vdd - 0.25 V (%) | +0.40 to +0.41 | -0.64 to -0.81 | -0.33 to -0.34 |
| divider's edge shift, low and high (ps) | -0.005, +0.007 | +0.009 (high) | -0.016, +0.004 |

At slow, with every dly at 0.25 V, ck0, ck90 and ck270 stop toggling within 16 ns and ck180 gives three edges, so the low end of the range does not hold at slow. A single 16 ns transient of the same slow deck with every dly at 0.35 V still gave 20 rising edges of ck0 after 8 ns, swinging from 0.13 to 1.17 V, so at slow the loops must keep dly above about 0.35 V until the chain is given more drive. The advance at slow is 11.0° of the slow corner's 2.50 GHz period (12.2 ps), which meets ±11° but not the 12.7 ps that ±11° is at 2.4 GHz.

The curve against dly at five points comes from `benches/qbuf_dly_sweep.sp`, which drives qbuf alone from sine sources at 2.4 GHz (0.4 V peak to peak on each side about 0.95 V, a 68 µA mirror current) into the same spines and lanes, with one dly source for the four phases. Its sines do not reproduce the divider's swing and edges, and at slow it is more optimistic than the qbuf bench at the low end (it still toggles at 0.25 V where the qbuf bench stops). Shifts are of ck0 against its own delay at vdd/2.

| dly | tt rise, fall (ps) | tt duty (%) | slow rise, fall (ps) | slow duty (%) | fast rise, fall (ps) | fast duty (%) |
|---|---|---|---|---|---|---|
| 0.25 V | +41.12, +37.56 | 50.83 | +35.05, +42.29 | 53.74 | +33.29, +32.99 | 52.11 |
| one quarter | +19.53, +17.18 | 51.11 | +17.59, +18.01 | 52.17 | +15.39, +15.27 | 52.14 |
| vdd/2 | 0, 0 | 51.65 | 0, 0 | 52.06 | 0, 0 | 52.15 |
| three quarters | -13.72, -11.70 | 52.12 | -12.62, -11.63 | 52.29 | -11.67, -11.24 | 52.24 |
| vdd - 0.25 V | -16.77, -15.46 | 51.95 | -16.34, -15.08 | 52.36 | -14.41, -15.28 | 51.92 |

The points are 0.25, 0.425, 0.6, 0.775 and 0.95 V at tt, 0.25, 0.41, 0.57, 0.73 and 0.89 V at slow, and 0.25, 0.44, 0.63, 0.82 and 1.01 V at fast. The curve is steep below mid and flattens above it, because the channel forms only near the top of the swing once dly is above mid. At tt the slope is about 120 ps/V between 0.25 and 0.425 V and about 17 ps/V between 0.775 and 0.95 V, so the loop's gain falls by about seven from the low end to the high end.

## Power

The qbuf bench's power figure is qbuf's own supply over the counted ck0 cycles. Before is commit d276ec1, after is the cell with the varactors.

| Case | Before (mW) | After (mW) |
|---|---|---|
| tt, dly at vdd/2, line at 100 % | 10.65 | 11.98 |
| tt, line at 70 % | 10.13 | 11.45 |
| tt, line at 150 % | 11.43 | 12.76 |
| tt, every dly at 0.25 V | | 12.80 |
| tt, every dly at 0.95 V | | 11.54 |
| slow, dly at vdd/2, line at 100 % | 9.14 | 9.76 |
| slow, every dly at vdd - 0.25 V | | 9.68 |
| fast, every dly at 0.25 V | | 14.83 |
| fast, every dly at vdd - 0.25 V | | 12.99 |
| fast, dly at vdd/2, line at 100 % | | 13.64 |

The varactors add about 1.3 mW at tt, so qbuf is 12.0 mW against the plan's 8 mW. The share of the varactors' own charge and of the slower edges in the following stages was not separated.

With dly at vdd/2 the other figures of the bench barely move at tt: the spacing error is 0.18° (0.13° before), the duty 51.3 to 51.4 % (51.6 %), and the 20 to 80 % rise time 43.4 ps (40.1 ps). At slow the varactors cost more. With dly at vdd/2 the nominal case's spacing error rose from 0.27 to 0.68°, its duty from 51.9 to 53.7 % and its rise time from 55.7 to 60.4 ps. At 70 % of the line the duty rose from 52.6 to 63.6 % and the spacing error from 0.35 to 2.13°, and div16 no longer divided by 16 within the window. At 150 % the spacing error rose from 0.44 to 2.07°. At fast, with dly at vdd/2, the spacing error is 0.14°, the duty 51.9 to 52.0 % and the rise time 31.6 ps (no figures before were run at fast).

## Runs

Every figure is from the schematic, with the divider extracted in the qbuf bench.

| Figures | Command | Commit |
|---|---|---|
| before, tt | `signoff sim signoff/qpll.toml qbuf --corner tt` | d276ec1 |
| before, slow | `signoff sim signoff/qpll.toml qbuf --corner slow` in an export of the commit | d276ec1 |
| slow at dly = 0.35 V | the slow run deck of 0f125a5 with its control replaced by one 16 ns transient, `ngspice -b` | 0f125a5 |
| after, tt, slow and fast | `taskset -c 1-2 signoff sim signoff/qpll.toml qbuf --corner CORNER` | 0f125a5 |
| five-point curves | `taskset -c 1-2 benches/qbuf_dly_sweep.sh CORNER` | c661a9a |

## Not run

The power bench, the quad bench, the loop and model benches, and the whole-IP decks still instantiate qbuf with its old ports, so they fail on this cell until the loop cell is placed and they are rewired. The power figures above are the qbuf bench's own. No mismatch sample was run, so the spread of the control's delay between phases is not known. The actuator was not run in a closed loop.
