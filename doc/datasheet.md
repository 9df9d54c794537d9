# qpll datasheet

qpll is a clock generator for a four-lane serial receiver on IHP SG13G2. It multiplies a 150 MHz reference by 32
to 4.8 GHz in an LC oscillator, and a CML divide-by-two turns that into four phases at 2.4 GHz, 90 degrees apart,
which drive the samplers of all four lanes. The loop is an integer-N charge-pump PLL with a dual path: a
proportional pump into a resistor drives a fine varactor, and an integral pump into a large capacitor drives the
main varactor. A controller on the reference clock powers up the bias, picks one of 16 oscillator bands and the
proportional current at start-up, and watches the lock afterwards with a frequency monitor. The IP runs from one
1.2 V supply.

The IP has two parts. The analog part is the subcircuit `qpll_top` (`spice/qpll_top.spice`), built from the leaf
cells in `cells/`, with the coil as a double-pi model outside any drawn cell. The controller is the SystemVerilog
module `qpll_ctrl` (`rtl/`), which you synthesise and connect to `qpll_top` as the table of internal connections
below gives. No netlist of the project joins the two parts yet.

## Block diagram

```
 ref_in -> refbuf -> ref_clk -----------------------------------------> qpll_ctrl (150 MHz logic)
                        |                                                  band, ptrim, presets, monitor,
                        v                                                  register port, locked, cal_error
 fb_clk ----------->  pfd --up/dn--> cp_prop --vfine--+ R 4k to vrest (buffered), Cp 1.97p
    ^                     \--up/dn--> cp_int  --vint---+ C 20p, window comparator vwin
    |                                                  v
    |                         coil (double pi) == vco (4-bit bank, AC-coupled varactors, PMOS tail)
    |                                                  |  4.8 GHz
    |                                               vcobuf
    |                                                  |
    |                                            qdiv (CML /2)
    |                                                  |  I, Q, Ib, Qb at 2.4 GHz
    |                                               qbuf --> ck0 ck90 ck180 ck270, four lanes each
    |                                                  |
    +------- div16 (TSPC) <----------------------------+---> presc (7-bit ripple) --> monitor count to qpll_ctrl
 bias: constant-gm core, pump reference, buffered vrest and vmid, tail current from the pump reference
       behind a 50 kHz filter, filtered vvar, fast start
```

## Pins

| Pin | Direction | Part | Description |
|---|---|---|---|
| vdd | supply | both | 1.2 V supply of every block |
| vss | supply | both | ground |
| ref_in | in | qpll_top | 150 MHz reference, 0 to vdd, 50 % duty; the testbenches drive it through 50 Ω with 50 to 200 ps edges |
| ck0, ck90, ck180, ck270 | out | qpll_top | 2.4 GHz phases at 0, 90, 180 and 270 degrees, near rail to rail; each is verified with four lane clock inputs and 200 fF of spine (1 mm) on it |
| ref_clk | out | qpll_top | buffered reference; it clocks qpll_ctrl, and the register port is timed on it |
| fb_clk | out | qpll_top | divided oscillator at the PFD, a port for the testbenches; leave it open, because a load on it moves the detector's edge |
| rst_n | in | qpll_ctrl | reset, active low, asserted asynchronously and released through a two-flop synchroniser on ref_clk |
| reg_addr[3:0] | in | qpll_ctrl | register address |
| reg_wdata[15:0] | in | qpll_ctrl | write data |
| reg_wr | in | qpll_ctrl | write strobe, sampled on the rising edge of ref_clk |
| reg_rd | in | qpll_ctrl | read strobe, sampled on the rising edge of ref_clk |
| reg_rdata[15:0] | out | qpll_ctrl | read data, valid after the edge that samples reg_rd and held until the next read |
| locked | out | qpll_ctrl | the loop is locked |
| cal_error | out | qpll_ctrl | the calibration failed; STATUS gives the cause |

Every qpll_ctrl output comes from a flip-flop with a reset value. The register port accepts accesses from the
third rising edge of ref_clk after rst_n rises.

| qpll_ctrl port | qpll_top port | Use |
|---|---|---|
| clk | ref_clk | controller clock |
| band[3:0] | band0 to band3 | oscillator band |
| ptrim[4:0] | ptrim0 to ptrim4 | proportional pump code |
| pump_en | pump_en | lets the PFD drive both pumps |
| int_preset | int_preset | holds vint at vmid |
| cal_up, cal_dn | cal_up, cal_dn | force the proportional pump during the gain measurement |
| div_rst | div_rst | holds the feedback divider |
| pd, fast_start | pd, fast_start | bias power-down and fast start |
| mon_en, mon_clr | mon_en, mon_clr | monitor gate and clear |
| mon_cnt[6:0] | cnt0 to cnt6 | prescaler count |
| vint_low, vint_high | vint_low, vint_high | window comparator on vint (0.35 and 0.85 V) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.14 to 1.26 V, 1.2 V typical |
| Temperature | -40 to 125 °C |
| Reference frequency | 150 MHz |
| Multiplication | 32, so 4.8 GHz at the oscillator and 2.4 GHz at ck0 to ck270 |
| Load on each phase | four lane clock inputs and 200 fF of wire |

The IP is verified with a 150 MHz reference only. The oscillator covers 4.68 to 4.92 GHz at every corner, which
would allow 146.25 to 153.75 MHz with COUNT_TARGET set to match, but no other reference frequency has been run.

Every figure in this document is taken at one of three corners. Each pairs a process corner with a supply, a
temperature, the kit's passive corners and the coil's quality factor.

| Corner | MOS process | vdd (V) | Temperature (°C) | rppd, MIM and HBT | Coil Q at 4.8 GHz |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | 11 |
| slow | ss | 1.14 | 125 | wcs | 10 |
| fast | ff | 1.26 | -40 | bcs | 12 |

The block testbenches were also run once at the crossings of these ranges (slow and cold, fast and hot at low
supply, passives against transistors). Some blocks miss some of their own criteria there, and every such miss is
listed in `signoff/pending`.

## Start-up

Apply the supply and a running reference with rst_n low, keep rst_n low for at least 20 µs with the supply within
its range, then release rst_n. The controller leaves reset with enable and auto recalibration set, so it powers
up the bias, calibrates and locks without any register access.
The cycles below are rising edges of ref_clk after rst_n rises, for a band search that ends with a neighbour
band (an Icarus run of the RTL, *qpll_ctrl user guide*, Start-up sequence).

| Step | Cycles | Ends at (µs) | What the IP does |
|---|---|---|---|
| Reset synchroniser | 4 | 0.03 | pd stays high |
| Fast start of the bias | 150 | 1.03 | pd low, fast_start high |
| Bias settling | 300 | 3.03 | fast_start low |
| Band search, 4 monitor windows | 4 × 277 | 10.41 | vint held at vmid, divider held, pumps off |
| Gain measurement, 2 windows in each of two bands | 4 × 277 | 17.80 | proportional pump forced up, then down, at code 3 |
| Checks, interpolation, division, release | 99 | 18.46 | band and ptrim set, vint released, pumps on |
| Two windows within 1 count of 4096 | 2 × 277 | 22.15 | locked rises |

The model with the RTL controller locks 22.15 µs after reset release at every corner (lock_time in the table
of results), and also at ss, 1.14 V and -40 °C, where the bias comes up last and the oscillator is held silent in
the model until the bias cell's power-up has settled (cold_lock). Both take the bias cell's settling from a run in
which rst_n is released 20 µs after a 1 µs supply ramp; every bias output then settles within 1.45 µs of pd
release at the three corners and the four crossings (bias bench, schematic).

While rst_n is low the bias cell is powered down and its start-up filter charges only through its 150 kΩ
resistor, so a shorter hold leaves it lower when pd falls. At ss, 1.14 V and -40 °C the tail current then comes up
after fast start: with rst_n released 0.1 µs after the supply ramp the tail line settles 21.1 µs after pd release,
so the band search can start before the oscillator runs, and it may be rejected and repeated. The lock time with
such a short hold was not run. enable at 0 powers the bias down as reset does, so hold enable at 0 for at least
the same 20 µs before setting it to 1 again; a shorter enable pulse was not run, and after one the tail may
likewise come up after fast start.

With the search ending on band 15 the sequence is 554 cycles shorter. A rejected search or a
recalibration repeats its windows, and the controller gives up with cal_error after at most about 170 µs. Read
STATUS for the cause, then write start with enable set to try again.

In lock, a window 4 or more counts from 4096, or vint leaving its window, drops locked. With auto recalibration
set, the controller then calibrates again and locks about 22 µs later (the logic testbench's loss_by_vint case,
model with the RTL), and the clocks run unlocked meanwhile.
Clear auto_recal if your system must keep the clocks running through a loss of lock; the loop then keeps
tracking and locked rises again after two good windows.

## Registers

All registers are 16 bits. A write of a reserved value leaves the register unchanged, writes to read-only and
unused addresses are ignored, and unused addresses read 0.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x0005 | control bits below; a value with any of bits 15:6 set is reserved |
| 1 | MANUAL_BAND | rw | 8 | band used with manual band, 0 to 15; larger values are reserved |
| 2 | MANUAL_TRIM | rw | 20 | trim used with manual trim, 1 to 31; 0 and larger values are reserved |
| 3 | COUNT_TARGET | rw | 4096 | window count at lock, 1 to 16383; 0 and larger values are reserved |
| 4 | GAIN_TARGET | rw | 1780 | numerator of the trim k = round(GAIN_TARGET / ΔN), 1 to 65535; 0 is reserved |
| 5 | SELFTEST_LOW | rw | 4094 | lowest self-test count that passes, 0 to 16383; a value with bit 15 or 14 set is reserved |
| 6 | STATUS | ro | | status bits below |
| 7 | BAND | ro | 8 | band on the band output: the trial band during calibration, the lock band after it |
| 8 | TRIM | ro | 3 | code on the ptrim output |
| 9 | COUNT | ro | 0 | count of the last finished window |
| 10 | DELTA | ro | 0 | interpolated gain count ΔN, two's complement; 0 until it is computed |
| 11 | SELFTEST_COUNT | ro | 0 | count of the last self-test window |
| 12 | RETRIES | ro | 0 | bits 3:0 recalibrations after a lock timeout or a failed gain check, bits 7:4 repeats of a rejected search |
| 13 | SELFTEST_HIGH | rw | 4098 | highest self-test count that passes, 0 to 16383; a value with bit 15 or 14 set is reserved |
| 14 to 15 | | | 0 | unused |

| CONTROL bit | Name | Meaning |
|---|---|---|
| 0 | enable | 1 runs the controller; 0 powers the bias down (pd high) and drops lock; hold 0 for at least 20 µs before writing 1 (Start-up) |
| 1 | start | write 1, with enable 1 in the same write, to restart the calibration; reads 0 |
| 2 | auto_recal | recalibrate on a loss of lock |
| 3 | manual_band | use MANUAL_BAND instead of the band search |
| 4 | manual_trim | use MANUAL_TRIM instead of the computed trim |
| 5 | selftest | write 1 to rerun the self-test: in track on the next window to start, otherwise after the next lock; reads 0 |

| STATUS bits | Name | Meaning |
|---|---|---|
| 0 | locked | as the locked pin |
| 1 | cal_error | as the cal_error pin |
| 2 | clamped | the trim was clamped to 1 or 31 |
| 3 | lost_count | lock was lost by a window count; cleared by start or enable |
| 4 | lost_vint | lock was lost by vint leaving its window; cleared by start or enable |
| 5 | selftest_done | the self-test has finished; cleared by a request, when a self-test window starts, and by start or enable |
| 6 | selftest_pass | the self-test count lay from SELFTEST_LOW to SELFTEST_HIGH; cleared with selftest_done |
| 11:8 | state | 0 idle, 1 fast start, 2 bias settling, 3 search, 4 gain, 5 check, 6 interpolate, 7 limit, 8 divide, 9 release, 10 track, 11 fail |
| 14:12 | cause | calibration failure cause, below |

| Cause | Code | Raised when |
|---|---|---|
| none | 0 | no failure |
| gain sign | 1 | ΔN of a measured band was 0 or less, again after three recalibrations |
| gain low | 2 | the interpolated ΔN was below 47, again after three recalibrations |
| band range | 3 | the search ended on band 0 or 15 more than 20 counts from the target |
| lock timeout | 4 | no lock within eight windows of the release, again after three recalibrations |
| search | 5 | the search was rejected again after three repeats |

## Results

The figures are from CI run W, a `bash .ci/run` on a fresh clone of commit 13462d1 with an empty HOME. The
source column says what was simulated. A model figure comes from the edge-by-edge loop model fitted to runs of
the schematic netlists at that corner, and "qpll_qdiv extracted" means that the drawn divider was simulated from
its extracted layout (capacitance only) with every other block as its schematic. The settling run holds the
bias, reference buffer, PFD, pumps, filter and window comparator as transistors around an oscillator and
dividers fitted to their testbenches at that corner (*Lock runs*). Jitter is an estimate from
simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The margin is the
distance inside the limit in the row's unit, negative where the row misses at that corner. A row's status is
the sign-off's verdict over all its corners, and "pending" means that the row is listed in `signoff/pending`
with its reason. Rows marked as project rows are the project's own and not the specification's.
The table is generated by `benches/datasheet_table.py` in the root of run W's clone, from the sign-off's
report and values in `build/signoff/qpll` and the limits that `signoff/qpll.toml` includes.

Run W (CI on a fresh clone of commit 13462d1, the README's results) ended SIGNOFF OPEN for `signoff/qpll.toml`:
every row that misses or is not measured is listed in `signoff/pending`, and all four planted faults were
caught. `signoff/qpll_qdiv.toml` ended SIGNOFF PASS. The whole run took 3194 s of the 7200 s that CI is given
(`doc/ci.md`). quad_error reads "not measured" because signoff gives no figure for a row when any
of its samples gave no value. With the spacing loops at their equilibrium, the 20 tt samples give 1.44° (mean
plus three sigma) and the 20 fast samples 1.14°; at slow no sample reached its equilibrium in the search's six
steps (nor in eight in run S). The loops-open figures and the slow corner are given below the table and in `doc/quadrature.md`.

<!-- generated by `python3 benches/datasheet_table.py build/signoff/qpll signoff/qpll.toml --run 'run W'`, do not edit by hand -->
| Row | Limit | Corner | Figure | Margin | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| lock_typical (ps) | at most 25 | tt | 5.58 | 19.42 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_corners (ps) | at most 25 | tt | 5.58 | 19.42 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_corners (ps) | at most 25 | slow | 7.392 | 17.61 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_corners (ps) | at most 25 | fast | 8.933 | 16.07 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_start (ps) | 100 to 1000 | tt | 134.6 | 34.64 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_start (ps) | 100 to 1000 | slow | 134.7 | 34.71 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| lock_start (ps) | 100 to 1000 | fast | 134.5 | 34.47 | met | run W, loop bench, settling run | schematic, fitted oscillator and dividers |
| agreement (%) | at most 20 | tt | 3.22 | 16.78 | met | run W, loop bench, model against the settling run | model and schematic |
| agreement (%) | at most 20 | slow | 2.04 | 17.96 | met | run W, loop bench, model against the settling run | model and schematic |
| agreement (%) | at most 20 | fast | 5.72 | 14.28 | met | run W, loop bench, model against the settling run | model and schematic |
| logic_setup (ns) | at least 0 | tt | 0.2434 | 0.2434 | met | run W, flow bench, OpenROAD flow | routed logic |
| logic_hold (ns) | at least 0 | tt | 0.1127 | 0.1127 | met | run W, flow bench, OpenROAD flow | routed logic |
| logic_route (violations) | at most 0 | tt | 0 | 0 | met | run W, flow bench, OpenROAD flow | routed logic |
| loop_pm (°) | at least 55 | tt | 62.03 | 7.03 | met | run W, model bench, linearised loop at the cold start's codes | model |
| loop_pm (°) | at least 55 | slow | 63 | 8 | met | run W, model bench, linearised loop at the cold start's codes | model |
| loop_pm (°) | at least 55 | fast | 60.54 | 5.54 | met | run W, model bench, linearised loop at the cold start's codes | model |
| loop_bw (MHz) | 1.4 to 2.8 | tt | 2.19 | 0.6102 | met | run W, model bench, linearised loop at the cold start's codes | model |
| loop_bw (MHz) | 1.4 to 2.8 | slow | 2.09 | 0.6895 | met | run W, model bench, linearised loop at the cold start's codes | model |
| loop_bw (MHz) | 1.4 to 2.8 | fast | 2.26 | 0.5397 | met | run W, model bench, linearised loop at the cold start's codes | model |
| jitter (ps) | at most 1.5 | tt | 0.3783 | 1.122 | met | run W, model bench, device noise through the loop | model, estimate |
| jitter (ps) | at most 1.5 | slow | 0.5021 | 0.9979 | met | run W, model bench, device noise through the loop | model, estimate |
| jitter (ps) | at most 1.5 | fast | 0.3776 | 1.122 | met | run W, model bench, device noise through the loop | model, estimate |
| jitter_stretch (ps) | at most 1.2 | tt | 0.3783 | 0.8217 | stretch, gates nothing | run W, model bench, device noise through the loop | model, estimate |
| jitter_stretch (ps) | at most 1.2 | slow | 0.5021 | 0.6979 | stretch, gates nothing | run W, model bench, device noise through the loop | model, estimate |
| jitter_stretch (ps) | at most 1.2 | fast | 0.3776 | 0.8224 | stretch, gates nothing | run W, model bench, device noise through the loop | model, estimate |
| lock_time (µs) | at most 40 | tt | 22.15 | 17.85 | met | run W, model bench, cold start of the RTL | model with the RTL |
| lock_time (µs) | at most 40 | slow | 22.15 | 17.85 | met | run W, model bench, cold start of the RTL | model with the RTL |
| lock_time (µs) | at most 40 | fast | 22.15 | 17.85 | met | run W, model bench, cold start of the RTL | model with the RTL |
| power (mW) | at most 36 | tt | 25.77 | 10.23 | met | run W, power bench, short runs of each block, summed | schematic, qpll_qdiv extracted |
| vco_low (GHz) | at most 4.68 | tt | 4.509 | 0.1713 | met | run W, vco bench, tuning runs | schematic |
| vco_low (GHz) | at most 4.68 | slow | 4.513 | 0.1665 | met | run W, vco bench, tuning runs | schematic |
| vco_low (GHz) | at most 4.68 | fast | 4.42 | 0.2601 | met | run W, vco bench, tuning runs | schematic |
| vco_high (GHz) | at least 4.92 | tt | 5.32 | 0.3998 | met | run W, vco bench, tuning runs | schematic |
| vco_high (GHz) | at least 4.92 | slow | 5.474 | 0.5542 | met | run W, vco bench, tuning runs | schematic |
| vco_high (GHz) | at least 4.92 | fast | 5.084 | 0.1636 | met | run W, vco bench, tuning runs | schematic |
| vco_overlap (MHz) | at least 5 | tt | 51.5 | 46.5 | met | run W, vco bench, tuning runs | schematic |
| vco_overlap (MHz) | at least 5 | slow | 44.04 | 39.04 | met | run W, vco bench, tuning runs | schematic |
| vco_overlap (MHz) | at least 5 | fast | 53.98 | 48.98 | met | run W, vco bench, tuning runs | schematic |
| quad_error (°) | at most 3 | tt | not measured | | open, pending | run W, quad bench, 20 mismatch samples | schematic, qpll_qdiv extracted |
| quad_error (°) | at most 3 | slow | not measured | | open, pending | run W, quad bench, 20 mismatch samples | schematic, qpll_qdiv extracted |
| quad_error (°) | at most 3 | fast | not measured | | open, pending | run W, quad bench, 20 mismatch samples | schematic, qpll_qdiv extracted |
| ref_spur (dBc) | at most -45 | tt | -72.2 | 27.2 | met | run W, spur bench, pumps at lock and VCO gains | schematic |
| ref_spur (dBc) | at most -45 | slow | -66.13 | 21.13 | met | run W, spur bench, pumps at lock and VCO gains | schematic |
| ref_spur (dBc) | at most -45 | fast | -76.18 | 31.18 | met | run W, spur bench, pumps at lock and VCO gains | schematic |
| monitor_count (counts) | at most 1 | tt | 0 | 1 | met | run W, presc bench, 16 reference cycles | schematic |
| monitor_count (counts) | at most 1 | slow | 0 | 1 | met | run W, presc bench, 16 reference cycles | schematic |
| monitor_count (counts) | at most 1 | fast | 0 | 1 | met | run W, presc bench, 16 reference cycles | schematic |
| logic_bench (failures) | at most 0 | tt | 0 | 0 | met | run W, logic bench, cocotb cases and reset test | RTL |
| logic_cases (cases) | at least 5 | tt | 27 | 22 | met | run W, logic bench, cocotb cases | RTL |
| logic_reset (outputs) | at most 0 | tt | 0 | 0 | met | run W, logic bench, reset test in Icarus | RTL |
| monitor_window (counts), project row | at most 1 | tt | 0 | 1 | met | run W, presc_window bench, 256 reference cycles | schematic |
| cold_lock (µs), project row | at most 40 | slow temp=-40 | 22.15 | 17.85 | met | run W, cold bench, cold start of the RTL at the row's temperature | model with the RTL |
| cold_cal_error (flag), project row | at most 0 | slow temp=-40 | 0 | 0 | met | run W, cold bench, cold start of the RTL at the row's temperature | model with the RTL |
| loop_pm_typical (°), project row | at least 55 | tt | 62.03 | 7.03 | met | run W, model bench, linearised loop at the cold start's codes | model |
| drift_window (mV), project row | at least 0 | tt | -411.7 | -411.7 | missed, pending | run W, drift bench, tuning at both temperature ends, codes held | schematic |
| drift_window (mV), project row | at least 0 | slow | -480.9 | -480.9 | missed, pending | run W, drift bench, tuning at both temperature ends, codes held | schematic |
| drift_window (mV), project row | at least 0 | fast | -279.2 | -279.2 | missed, pending | run W, drift bench, tuning at both temperature ends, codes held | schematic |
| lock_count (periods), project row | at most 0 | tt | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| lock_count (periods), project row | at most 0 | slow | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| lock_count (periods), project row | at most 0 | fast | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| lock_sign (cycles), project row | at most 0 | tt | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| lock_sign (cycles), project row | at most 0 | slow | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| lock_sign (cycles), project row | at most 0 | fast | 0 | 0 | met | run W, loop bench, ten-cycle runs of the whole IP | schematic, qpll_qdiv extracted |
| cp_int_up (uA), project row | 60 to 140 | tt | 99.29 | 39.29 | met | run W, cp_int bench, integral pump bench | schematic |
| cp_int_up (uA), project row | 60 to 140 | slow | 100.4 | 39.59 | met | run W, cp_int bench, integral pump bench | schematic |
| cp_int_up (uA), project row | 60 to 140 | fast | 100.5 | 39.48 | met | run W, cp_int bench, integral pump bench | schematic |
| cp_int_down (uA), project row | 60 to 140 | tt | 99.22 | 39.22 | met | run W, cp_int bench, integral pump bench | schematic |
| cp_int_down (uA), project row | 60 to 140 | slow | 101 | 39.02 | met | run W, cp_int bench, integral pump bench | schematic |
| cp_int_down (uA), project row | 60 to 140 | fast | 99.52 | 39.52 | met | run W, cp_int bench, integral pump bench | schematic |
<!-- end of the generated table -->

You should expect these rows to hold except the following. The quadrature spacing is held by three continuous
loops at the spine ends, which run whenever the supply is up and have no code and no calibration step, so the
spacing is untrimmed. With the loops at equilibrium the spacing error under mismatch (mean plus three sigma) is
1.44 degrees at tt and 1.14 at fast over 20 samples each against 3, where the same samples give 6.54 and 4.63
degrees with the loops open, and each phase's duty is 49.6 to 52.2 % at tt and 50.0 to 51.7 % at fast. At slow
the spacing is not known: none of the 20 samples reached its equilibrium in the search's six steps (nor in eight
in runs Q and S), and the loops-open error of their first windows is 7.9 degrees on average and reaches 14.3
against an actuator advance of 11 degrees (runs Q, S, V and W, *Quadrature spacing*). After calibration at one
end of the temperature range, vint leaves its window on the way to the other end (*Temperature drift after
lock*), so a part that sweeps the whole range loses lock and, with auto recalibration set, recalibrates on the
way. In the flow bench of run G the routed controller has a setup slack of 0.243 ns at slow and 3.175 ns at
fast, a hold slack of 0.171 ns at slow and 0.113 ns at fast, and no routing violation (*qpll_ctrl place and
route*).

### Power

| Block | Power at tt (mW) |
|---|---|
| qpll_qbuf | 12.25 |
| qpll_vco | 4.57 |
| qpll_qdiv | 3.22 |
| qpll_bias | 2.44 |
| qpll_vcobuf | 2.12 |
| qpll_presc | 0.39 |
| qpll_cp_prop | 0.26 |
| qpll_cp_int | 0.20 |
| qpll_div16 | 0.14 |
| qpll_pfd | 0.09 |
| qpll_qloop | 0.03 |
| qpll_vwin | 0.03 |
| qpll_refbuf | 0.03 |
| qpll_filter | 0.00 |
| total | 25.77 |

These are the power bench's figures at tt in run S, the same as in run Q (schematic, qpll_qdiv extracted),
about 21.5 mA from 1.2 V in all. The spacing loops draw most of their 0.3 mW through the spines, so it is counted
in qpll_qbuf, which also carries the delay actuators. Each block has its own supply in a short run at its working frequency, loaded as
in the IP: the bias, detector, pumps, filter and window comparator together at lock with vint held at 0.6 V, the
oscillator in band 8, vcobuf, qdiv and qbuf on the oscillator with the lanes, div16 and the prescaler as loads,
and div16, the prescaler and the reference buffer each clocked on the top level's wire loads. The prescaler,
PFD and window comparator draw a little more than their own testbenches gave in run G (0.34, 0.07 and 0.02 mW), because
here they drive the top level's 40 fF per counter bit and both pumps, and vint sits inside the window. The
controller adds about 8.6 mW at typical, an estimate from the routed layout in the flow bench of run G, with every
input toggling 0.1 times a clock cycle. Its clock tree and flip-flops take 89% of that on every clock edge, so the
estimate depends little on the activity (*qpll_ctrl place and route*).
With it the IP draws about 34.4 mW at typical.

## Plots

![Tuning of every band at tt](tuning_curves.png)

The plot gives the frequency of every band against vint with vfine at 0.6 V, and of band 8 against vfine with
vint at 0.6 V (schematic, the vco bench of run G at tt). The testbench runs band 8 at five vint points and every
other band at three. It covers 4.513 to 5.325 GHz with at least 51.3 MHz of overlap between neighbouring bands,
a fine gain of 607 MHz/V at vfine = 0.6 V and a main gain of at least 149 MHz/V, averaged over vint, in the
weakest band. 4.8 GHz lies inside band 6, at the upper end of vint inside band 5 and at its lower end inside band 7.
`python3 benches/plot_tuning.py OUT --title TITLE` draws the plot from the sign-off's folder OUT, measuring each
point from its waveform with the testbench's own measurement.

![Lock of the whole transistor deck at typical](lock_transient.png)

The whole transistor deck at tt locks from a phase error of 125 ps and ends within 9.9 ps over its last ten
reference cycles (`make lock-full`, schematic, on the cells of commit 5a82025, before later repairs of the
pumps, bias and clock path).

![Phase noise by source at tt (model, estimate)](phase_noise.png)

The phase noise at the oscillator by source, shaped by the loop, is an estimate from simulated sensitivities and
device noise (`signoff sim signoff/qpll.toml model --corner tt` on commit 81acf1e, whose cells are run G's,
model). It integrates to 0.649 ps from 10 kHz to 75 MHz, as in run G.

![qpll_qdiv layout](qdiv_layout.png)

The quadrature divider is the only drawn block (`make layout-plot`, *qpll_qdiv layout*).

## Area

The analog part takes about 0.22 mm² by the estimate below: 0.100 mm² of MIM plates, 0.068 mm² for the coil,
about 0.052 mm² for the devices and 0.001 mm² for the drawn divider. The routed controller takes 0.19 mm², which
brings the IP to about 0.41 mm².

<!-- generated by `$PYTHON_EXE benches/area.py --controller build/signoff/qpll/spec/flow/tt/run` after make netlists layout flow, do not edit by hand -->
| Block | MOS W × L (µm²) | rppd w × l (µm²) | MIM plates (µm²) | MIM (pF) | Area (µm²) | Basis |
|---|---|---|---|---|---|---|
| qpll_bias | 2263.8 | 3373.7 | 77826 | 116.91 | 114677 | estimate |
| qpll_refbuf | 4.1 | 0.0 | 0 | 0.00 | 27 | estimate |
| qpll_pfd | 8.9 | 0.0 | 0 | 0.00 | 58 | estimate |
| qpll_cp_prop | 539.7 | 0.0 | 324 | 0.49 | 3852 | estimate |
| qpll_cp_int | 290.6 | 0.0 | 324 | 0.49 | 2224 | estimate |
| qpll_filter | 0.0 | 61.4 | 14627 | 21.99 | 15028 | estimate |
| qpll_vwin | 30.6 | 0.0 | 0 | 0.00 | 200 | estimate |
| qpll_vco | 661.7 | 96.0 | 5999 | 9.04 | 10952 | estimate |
| qpll_vcobuf | 83.6 | 286.2 | 792 | 1.20 | 3209 | estimate |
| qpll_qdiv | 153.7 | 24.0 | 0 | 0.00 | 1161 | drawn, 34.66 × 33.51 µm |
| qpll_qbuf | 122.3 | 53.4 | 400 | 0.61 | 1548 | estimate |
| qpll_div16 | 10.3 | 0.0 | 0 | 0.00 | 67 | estimate |
| qpll_presc | 14.5 | 0.0 | 0 | 0.00 | 95 | estimate |
| qpll_coil | | | | | 67600 | estimate, 260 µm square around the coil |
| qpll_ctrl | | | | | 191542 | routed die, 6239 cells of 82343 µm² |
| total | 4183.8 | 3894.7 | 100292 | 150.71 | 412241 | |

Layout factor 6.54, the drawn qpll_qdiv over the W × L of its transistors and resistors.
<!-- end of the generated table -->

Only qpll_qdiv is drawn, and its area is the bounding box of `build/layout/qpll_qdiv.gds`. Every other figure is an
estimate from the schematic netlists, made by `benches/area.py` (run with `$PYTHON_EXE`, which has the klayout
module, after `make netlists layout`). The script takes every leaf cell once for each instance in `qpll_top`,
leaving out the lane loads, which belong to the receiver. It sums W × L of the MOS devices and w × l of the rppd
resistors, and multiplies that sum by a layout factor. The factor is the drawn divider's area over the same sum for
its own devices, so it includes that cell's dummies, guard ring and wiring. It suits wide analog devices, and the
small logic blocks (qpll_refbuf, qpll_pfd, qpll_div16, qpll_presc) are probably estimated a few times too small,
which moves the total by less than 1 %. A factor twice as large would add about 0.051 mm². The MIM capacitors are
counted at their plate area, and the capacitance beside it uses the kit's 1.5 fF/µm² and 40 aF/µm of edge. They are
counted beside the devices, although the kit's MIM lies between the top metals and could sit over them. The coil is
counted as the square of its 260 µm outer dimension, without a keep-out ring. The controller's area is the die
of its routed layout from the flow bench of run G (6239 cells of 82,343 µm² at 51% utilisation in a
437.7 µm square with its own power ring), which `benches/area.py --controller` reads from the flow's run folder.
