# qpll_ctrl user guide

qpll_ctrl is the controller of the PLL. It runs on ref_clk (150 MHz), powers up the bias, picks the oscillator band
and the proportional current code at start-up, releases the loop and then watches it with the frequency monitor,
whose count it checks in a self-test after each lock.
The RTL is `rtl/qpll_ctrl.sv` with its sub-modules `qpll_sync` (two-flop synchroniser), `qpll_monitor` (monitor
window and carry counter) and `qpll_muldiv` (sequential rounded multiply-divide).

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | ref_clk, 150 MHz |
| rst_n | in | 1 | reset, active low, asserted asynchronously, released through a two-flop synchroniser |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data |
| reg_wr | in | 1 | write strobe, sampled on the rising edge |
| reg_rd | in | 1 | read strobe, sampled on the rising edge |
| reg_rdata | out | 16 | read data, valid after the edge that samples reg_rd and held until the next read |
| band | out | 4 | oscillator band code |
| ptrim | out | 5 | proportional pump code k |
| pump_en | out | 1 | lets the PFD drive both pumps |
| int_preset | out | 1 | holds vint at vmid |
| cal_up, cal_dn | out | 1 each | force the proportional pump to source or sink continuously |
| div_rst | out | 1 | holds the feedback divider |
| pd | out | 1 | powers the bias down |
| fast_start | out | 1 | fast start of the bias |
| mon_en, mon_clr | out | 1 each | monitor gate and clear |
| mon_cnt | in | 7 | presc count cnt[6:0] |
| vint_low, vint_high | in | 1 each | window comparator, synchronised inside |
| locked | out | 1 | lock status |
| cal_error | out | 1 | the calibration failed |

Every output comes straight from a flip-flop with a reset value: pd high, int_preset and div_rst high, all other
controls low, band 8, ptrim 3, reg_rdata 0. The register block accepts accesses from the third rising edge after
rst_n rises.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_FAST_CYCLES | 150 | cycles with fast_start high (1 µs) |
| BIAS_SETTLE_CYCLES | 300 | further bias settling (2 µs; set when the tail gate settled 2.44 µs after pd release at slow; with pd released 20 µs after a 1 µs supply ramp, the least rst_n low time of the datasheet, every bias output now settles within 1.45 µs of pd release at the three corners and the four crossings; with pd released 0.1 µs after the ramp the tail gate settles 21.1 µs after it at ss, 1.14 V and -40 °C; bias bench with `signoff sim` and the deck with `make crossings`' header, schematic) |
| SETTLE_CYCLES | 16 | settling before each window, with mon_clr high |
| WINDOW_CYCLES | 256 | monitor window, 4096 counts at lock |
| CAL_TRIM | 3 | ptrim during the gain measurement |
| DELTA_MIN | 47 | smallest accepted gain count ΔN |
| EDGE_MARGIN | 20 | counts an end band may lie from the target (half a band step) |
| LOCK_TOLERANCE | 1 | counts from the target for a window to count towards lock |
| LOSS_TOLERANCE | 4 | counts from the target that drop lock |
| LOCK_WINDOWS | 2 | consecutive good windows that declare lock |
| TIMEOUT_WINDOWS | 8 | windows after release within which lock must be declared |
| RETRY_LIMIT | 3 | recalibrations after a lock timeout or a failed gain check, 1 to 15 |
| SEARCH_REPEATS | 3 | repeats of a rejected search, 1 to 15 |

## Start-up sequence

The controller starts a calibration when it leaves reset with enable set (the reset value), when enable is
written from 0 to 1, when start is written, and on a loss of lock with auto recalibration on. The cycle counts
below are rising edges of ref_clk after rst_n rises, from an Icarus run of the RTL with a behavioural prescaler
that puts the target between bands 4 and 5.

| Step | Cycles | Ends at cycle | Outputs |
|---|---|---|---|
| Reset synchroniser and start | 4 | 4 | pd high until the fourth edge |
| Fast start | 150 | 154 | pd low, fast_start high |
| Bias settling | 300 | 454 | fast_start low |
| Band search, 4 windows | 4 × 277 | 1562 | div_rst and int_preset high, pump_en low |
| Gain measurement, 2 windows per band | 4 × 277 | 2670 | as above, ptrim 3, cal_up then cal_dn |
| Check, interpolation, division, release | 99 | 2769 | |
| Two windows in track | 2 × 277 | 3323 | int_preset and div_rst low, pump_en high, locked rises |

The 3323 cycles are 22.15 µs. With the search ending on band 15 there is no neighbour, the gain measurement takes
two windows, and the sequence is 554 cycles shorter. A rejected search or a recalibration adds the windows it
repeats (see Retries below).

### Monitor window

Each window takes 277 cycles: mon_clr high for 16 cycles while the band, trim or forced pump settles, mon_en high
for 256 cycles, three cycles of flush, one to read and one to hand the count over. The carry bit mon_cnt[6]
passes through a two-flop synchroniser and each of its falling edges adds one carry; the last carry of a window
reaches the counter three cycles after the gate closes, which sets the flush. The count is
128 × carries + mon_cnt[6:0], read once the window has closed and the synchroniser has flushed.

### Band search

The search is a successive approximation from band 8. Each step sets the trial bit, measures one window, and
clears the bit when the count is above the count target. It ends on the search band b0, whose count is at or
below the target; its neighbour b0 + 1, when b0 is below 15, lies above the target and brackets it. When the
search ends on band 0, band 0 itself may still count above the target.

The counts must rise with the band code. Each band kept in the search lies above the bands kept before it, and
each band cleared lies below the bands cleared before it, so a kept count at or below the last kept count, or a
cleared count at or above the last cleared count, rejects the search at once. The last kept count is b0's and
the last cleared count is b0 + 1's, and the gain measurement checks its centres against them.

### Gain measurement and trim

In b0 and then in b0 + 1 the proportional pump is forced up (cal_up) for one window and down (cal_dn) for the next,
at ptrim 3. ΔN = N_up − N_dn and the centre (N_up + N_dn)/2 belong to each band. The band whose centre is nearer the
target becomes the lock band (b0 on a tie). The two bands' ΔN are interpolated linearly to the target between their
centres (the target clamped to the span of the centres); with one band, or equal centres, b0's ΔN is used. The trim
is k = round(GAIN_TARGET / ΔN), computed by `qpll_muldiv` in 48 cycles, and clamped to 1..31 with the clamp flag
set. GAIN_TARGET resets to 1780. ΔN measures the proportional pump's static current, while near zero error the
detector and pumps deliver 13 to 20% more charge (the model bench's prop_gain_ratio, 1.13, 1.17 and 1.20 at slow,
tt and fast), so 2048 would leave the bandwidth at 2.39 to 2.70 MHz. The reset value is 2048 times 2.2 MHz over
the model's bandwidth at each corner with 2048, averaged over the three corners (1884, 1779 and 1669), which
centres the bandwidth near 2.2 MHz.

A band's centre more than EDGE_MARGIN from the count that the search took in the same band, or a centre of b0 + 1 at
or below b0's, rejects the search as soon as that band's two windows are in. A window that lost or gained a carry
moves its band's centre by 64 counts and is caught this way. In every band of the committed fits at tt, slow and
fast the centre lies 0.3 to 1.6 counts below the search count (calculated from the fits' tuning curves). Band 0 has
no search count when the search ends on it, so only its neighbour is compared.

The checks after the measurement run in this order:

| Check | Condition | Action |
|---|---|---|
| Gain sign | ΔN of either measured band is 0 or less | recalibrate, cause 1 after the last |
| Band range | the search ended on band 0 with its centre more than EDGE_MARGIN above the target, or on band 15 more than EDGE_MARGIN below it | fail at once, cause 3 |
| Gain low | the interpolated ΔN is below DELTA_MIN, checked before the division | recalibrate, cause 2 after the last |

On a failure cal_error rises, locked stays low, pump_en, cal_up and cal_dn stay low, int_preset and div_rst stay
high, the monitor stops, and the controller waits for start or enable.

### Lock and loss of lock

At release int_preset and div_rst fall and pump_en rises on the same edge, with the lock band and k on band and
ptrim. Windows then run back to back. A window within LOCK_TOLERANCE of the target, with vint_low and vint_high
low at every cycle of it, is good; LOCK_WINDOWS good windows in a row raise locked. In lock, a window
LOSS_TOLERANCE or more counts off drops locked at the end of the window, and vint leaving its window drops it three
cycles after the comparator reports it. With auto recalibration on, a loss of lock starts a new calibration at
once; without it the loop keeps running, windows continue, and lock can be declared again by the same rule.

If lock is not declared by the end of the TIMEOUT_WINDOWS-th window after release, the controller recalibrates.
The timeout runs only until the first lock after a release, so a loop that has locked and then lost lock without
auto recalibration keeps tracking. The timeout does not depend on auto recalibration.

### Retries

A recalibration starts again from the band search (with manual band, from the gain measurement in that band), with
the bias left on, the loop held at vmid and ptrim back at 3. It follows a lock timeout or a failed gain check, at
most RETRY_LIMIT times, and the next one of either raises cal_error with the cause of the check that failed (4 for
the timeout). A rejected search starts again from band 8, at most SEARCH_REPEATS times, and the next rejection
raises cal_error with cause 5. Both counts are cleared when a calibration starts by enable, start or a loss of lock,
and they read in RETRIES.

The controller therefore ends every calibration in lock or in cal_error. From reset it gives up after at most
RETRY_LIMIT + 1 releases and RETRY_LIMIT + SEARCH_REPEATS + 1 measurements, 88 windows or about 170 µs with the
default parameters. A search repeat costs the windows measured so far, 2 to 8 windows of 1.85 µs. A recalibration
after a timeout costs the eight tracking windows and the measurement again, about 30 µs.

### Manual band and trim

With manual band enabled the search is skipped and the gain is measured in the manual band alone, without the band
range check and without comparing centres with search counts. With manual trim enabled the computed trim and its
gain checks are skipped; the search and the centre measurement still choose the band. With both, the loop is
released right after the bias settling.

## Self-test

The self-test checks the frequency monitor against the locked loop. In lock the loop holds the oscillator at
exactly 32 times the reference on average, so a window counts 4096 within one count of gate quantisation. The
window that starts on the edge that declares lock is the self-test window. At its end its count goes to
SELFTEST_COUNT and selftest_done rises, with selftest_pass when the count lies from SELFTEST_LOW to SELFTEST_HIGH
inclusive. The self-test window is an ordinary tracking window, so it counts for loss of lock like any other and
adds nothing to the lock time. The result is ready one window (277 cycles, 1.85 µs) after locked rises.

The pass window resets to 4094 to 4098, which is 4096 within the lock criterion's one count (LOCK_TOLERANCE) and
one more count of the monitor's resolution. It lies inside the four counts (LOSS_TOLERANCE) that drop lock, so the
self-test is stricter than the loss-of-lock check. A pass window with SELFTEST_LOW above SELFTEST_HIGH never
passes.

To run the self-test again, write CONTROL with selftest set and the other bits as you want them to stay (0x0025
with enable and auto recalibration on), poll selftest_done in STATUS, and then read SELFTEST_COUNT and
selftest_pass. The write clears selftest_done and selftest_pass. In track the first window that starts after the
write is the self-test window, whether the loop is locked or not, so you can also measure a loop that does not
lock, for example in a manual band. A request during a calibration, or written together with start, is answered
by the self-test after the next lock, and no window of the acquisition is taken. In power-down and after a failed
calibration no self-test runs and selftest_done stays low.

selftest_done and selftest_pass are cleared by a request, when a self-test window starts, and by start or enable.
A recalibration after a loss of lock keeps them, so the result of a window that dropped lock can be read until the
self-test after the new lock starts.

A pass judges the count and not the loop. In lock it shows that the prescaler, the carry synchroniser and the
decoding read the loop's 4096. Outside lock the self-test measures wherever the oscillator runs. With vint at its
rail a static phase error keeps the proportional pump on, and vfine alone carries a band two steps from the lock
band to the target, so a self-test in such a band passes while lock is never declared. In the typical fit bands 3
to 9 reach 4096 within the fit's vint and vfine ranges, against lock band 6. Read locked with selftest_pass when
you need both.

At lock the residual cnt[6:0] is 127, 0 or 1, so only a window of 4095 has cnt6 high at the read. A monitor that
counted rising edges of cnt6 would read that window as 4223 and fail the self-test, while 4096 and 4097 would pass.
The prescaler's own count of a whole window is checked on transistors as below.

### Prescaler count on transistors

The presc bench (`benches/presc.sp`) counts two short windows of mon_tap at 2.4 GHz, one whose residual is below 64
and one above it, and decodes each as the logic does, counting carries on the falling edges of cnt6. The presc_window bench
(`benches/presc_window.sp`) counts one whole window of 256 reference cycles at 2.4 GHz in one transient, and the
configuration's row monitor_window holds its count to the exact number of edges. It runs at tt only, because its
transient takes about ten times as long as the presc bench's, which runs at every corner.

| Figure | Value | Expected | Run |
|---|---|---|---|
| count_residual_below_64, residual_below_64 | 144, 16 | 144, 16 | presc at tt |
| count_residual_above_64, residual_above_64 | 208, 80 | 208, 80 | presc at tt |
| count_error (row monitor_count) | 0 | at most 1 | presc at tt |
| carries_full_window | 32 | 32 | presc_window at tt |
| count_full_window, residual_full_window | 4096, 0 | 4096, 0 | presc_window at tt |
| count_error_full_window (row monitor_window) | 0 | at most 1 | presc_window at tt |

The presc figures are from `signoff sim signoff/qpll.toml presc --corner tt` on commit 558848c (schematic),
which took 48 s of wall time and 48 s of CPU, against 42 to 43 s for the bench before these figures were added
(commit 9f386fd, the same transient). The presc_window figures are from
`signoff sim signoff/qpll.toml presc_window --corner tt` on commit acccc8c with the bench added (schematic), which
took 7 min 18 s of wall time and as much CPU beside two other jobs on eight cores.

## Registers

All registers are 16 bits. A write of a reserved value leaves the register unchanged, writes to read-only and
unused addresses are ignored, and unused addresses read 0.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x0005 | control bits below; a value with any of bits 15:6 set is reserved |
| 1 | MANUAL_BAND | rw | 8 | band used with manual band, 0..15; larger values are reserved |
| 2 | MANUAL_TRIM | rw | 20 | trim used with manual trim, 1..31; 0 and larger values are reserved |
| 3 | COUNT_TARGET | rw | 4096 | window count at lock, 1..16383; 0 and larger values are reserved |
| 4 | GAIN_TARGET | rw | 1780 | numerator of k = round(GAIN_TARGET / ΔN), 1..65535; 0 is reserved |
| 5 | SELFTEST_LOW | rw | 4094 | lowest self-test count that passes, 0..16383; a value with bit 15 or 14 set is reserved |
| 6 | STATUS | ro | | status bits below |
| 7 | BAND | ro | 8 | band on the band output: the trial band during calibration, the lock band after it |
| 8 | TRIM | ro | 3 | code on the ptrim output |
| 9 | COUNT | ro | 0 | count of the last finished window |
| 10 | DELTA | ro | 0 | interpolated ΔN, two's complement; 0 until it is computed |
| 11 | SELFTEST_COUNT | ro | 0 | count of the last self-test window |
| 12 | RETRIES | ro | 0 | since the calibration started: bits 3:0 recalibrations after a lock timeout of 8 windows or a failed gain check, at most 3; bits 7:4 repeats of a rejected search, at most 3 |
| 13 | SELFTEST_HIGH | rw | 4098 | highest self-test count that passes, 0..16383; a value with bit 15 or 14 set is reserved |
| 14 to 15 | | | 0 | unused |

| CONTROL bit | Name | Meaning |
|---|---|---|
| 0 | enable | 1 runs the controller; 0 powers down (pd high) and drops lock |
| 1 | start | write 1, with enable 1 in the same write, to restart the calibration; reads 0 |
| 2 | auto_recal | recalibrate on a loss of lock |
| 3 | manual_band | use MANUAL_BAND instead of the search |
| 4 | manual_trim | use MANUAL_TRIM instead of the computed trim |
| 5 | selftest | write 1 to rerun the self-test: in track on the next window to start, otherwise after the next lock; reads 0 |

| STATUS bits | Name | Meaning |
|---|---|---|
| 0 | locked | as the locked output |
| 1 | cal_error | as the cal_error output |
| 2 | clamped | k was clamped to 1 or 31 |
| 3 | lost_count | lock was lost by a window count; cleared by start or enable |
| 4 | lost_vint | lock was lost by vint leaving its window; cleared by start or enable |
| 5 | selftest_done | the self-test has finished; cleared by a request, when a self-test window starts, and by start or enable |
| 6 | selftest_pass | the self-test count lay from SELFTEST_LOW to SELFTEST_HIGH; cleared with selftest_done |
| 11:8 | state | 0 idle, 1 fast start, 2 bias settling, 3 search, 4 gain, 5 check, 6 interpolate, 7 limit, 8 divide, 9 release, 10 track, 11 fail |
| 14:12 | cause | calibration failure cause, below |

| Cause | Code | Raised when |
|---|---|---|
| none | 0 | no failure |
| gain sign | 1 | ΔN of a measured band was 0 or less, again after RETRY_LIMIT (3) recalibrations |
| gain low | 2 | the interpolated ΔN was below DELTA_MIN, again after RETRY_LIMIT (3) recalibrations |
| band range | 3 | the search ended on band 0 or 15 more than EDGE_MARGIN from the target |
| lock timeout | 4 | no lock within TIMEOUT_WINDOWS (8) windows of the release, again after RETRY_LIMIT (3) recalibrations |
| search | 5 | the search was rejected again after SEARCH_REPEATS (3) repeats: its counts did not rise with the band code, or a band's centre lay more than EDGE_MARGIN from its search count |

## Verification

`benches/logic.py` builds the RTL in Icarus 13 and runs the cocotb cases of `tb/test_qpll_ctrl.py`, which step the
edge-by-edge model once a reference cycle from the controller's outputs and drive mon_cnt, vint_low and vint_high
back from it. Every monitor window is compared with the model's exact count. A case can garble a chosen window by
holding cnt6 high across one of its falling edges, so that the window reads one carry (128 counts) low, and that
window is then compared with the exact count less 128.

It also runs the reset test `tb/qpll_ctrl_reset_tb.sv`, which asserts rst_n between clock edges in every
calibration phase, in lock, in a recalibration after a failed gain check, in acquisition with the timeout count
running, in a search after a lock timeout, in a repeated search, after each kind of failure (gain, lock timeout and
search repeats, each cause checked), in the self-test window after lock, after the self-test, with a rerun pending
and in the rerun's window, while disabled and at 20 random points, and counts the output bits that are ever x or z
after the first reset. A reset test that stops before its end counts as one failure, the cases still
run, and reset_unknowns is not printed.

The cases take the model's parameters from the loop bench's fit files, `tests/cases/fit_tt.json`,
`fit_slow.json` and `fit_fast.json` (schematic, one per corner; the name pattern is the constant `FIT_FILE` of
`tb/test_qpll_ctrl.py`). lock_tt, lock_slow and lock_fast calibrate and lock on the fit of their corner; every
other case edits the typical fit. A missing or unreadable fit file fails each case that needs it, and the bench
always expects all twenty-seven cases. Every case that reads the self-test compares its count with the model's
exact count of the same window and checks that the window is the first to start after the lock or the request.

The results below are from `signoff sim signoff/qpll.toml logic` on commit 66f5a46 (model, the three fit files as
committed, schematic fits written by `make fits`). Lock times are from reset release.

| Case | Result |
|---|---|
| lock_tt | locked in band 6, ΔN 98, k 18, 22.15 µs; self-test 4096, pass |
| lock_slow | locked in band 6, ΔN 107, k 17, 22.15 µs; self-test 4096, pass |
| lock_fast | locked in band 7, ΔN 97, k 18, 22.15 µs; self-test 4096, pass |
| band_edge_low, band_edge_high | locked in band 0 (22.15 µs) and in band 15 (18.13 µs) |
| between_bands | target between bands 7 and 8, locked in band 7 |
| gain_above_minimum | ΔN 52, k clamped to 31, locked |
| gain_below_minimum | ΔN 42 at each of four measurements, cal_error cause 2 after 3 recalibrations, 63.45 µs |
| gain_zero, gain_negative | cal_error cause 1 after 3 recalibrations, 62.14 µs |
| out_of_range | band 0 above the target, cal_error cause 3 at once, 17.80 µs |
| loss_by_count | oscillator moved by +300 MHz in lock with the comparator held inside its window: lock dropped 1.81 µs later on a count of 4226, and without auto recalibration the controller kept tracking for nine windows, past the timeout |
| loss_by_vint | vint set to 0.30 V in lock: lock dropped 3 cycles later, and auto recalibration locked again 22.10 µs after the restart |
| registers | reset values, reserved values, read-only and unused addresses, manual lock, self-test rerun 4096, pass |
| monitor_decoding | 8 forced windows, residuals above and below 64, all exact |
| garbled_search_start | first search window (band 8) one carry low: the search ended on band 8, whose centre disagreed with its search count, and the repeated search locked in band 6 at k 18, 33.23 µs |
| garbled_search_step | third search window one carry low, below the band kept before it: rejected at once, locked in band 6 at k 18, 27.69 µs |
| garbled_gain_search_band | forced-up window of the search band one carry low: rejected after that band's windows, locked in band 6 at k 18, 33.23 µs |
| garbled_gain_neighbour | forced-down window of the neighbour band one carry low: rejected after that band's windows, locked in band 6 at k 18, 36.92 µs |
| garbled_track | first window after release one carry low: locked one window later, 23.99 µs; a window in lock one carry low dropped lock by its count, and auto recalibration locked again in band 6 at k 18 22.11 µs later |
| lock_timeout | vint_high held at 1: four releases timed out, cal_error cause 4 after 3 recalibrations, 123.85 µs |
| timeout_retry_locks | oscillator moved by −150 MHz at the first release: the release timed out and one recalibration locked in band 9 at k 16 (the moved fit gives 17), 33.90 µs after the first release and 52.35 µs after reset release |
| search_repeats_exhausted | third window of every search one carry low: cal_error cause 5 after 3 search repeats, 25.18 µs |
| selftest_rerun | two reruns in lock, each in the first window that started after the write, 4096, pass; a request during the search after a restart was answered by the self-test after the next lock, 4096, pass |
| selftest_window_outside | pass window 4100 to 4200 and then 3900 to 4090: 4096, fail, lock kept; 4094 to 4098 written back: 4096, pass |
| selftest_band_off | band 2 forced with manual band and trim, four below the lock band 6 and 3834 to 4078 counts over vint's and vfine's ranges: no lock, and a self-test requested in track read 4068, fail |
| selftest_off_target | oscillator moved by −300 MHz as a rerun's window started, comparator held inside its window: 3959, fail, and lock dropped by the count of the same window; the result held through the recalibration, and the self-test after the new lock in band 12 read 4096, pass |
| Figures | failures = 0, cases = 27, reset_unknowns = 0 (43 resets, 22 in chosen states), 83 s of wall time and 83 s of CPU |

The old cases give the same figures on commit 9f386fd, before the self-test (failures = 0, cases = 23,
reset_unknowns = 0, 62 s of wall time and 62 s of CPU). The table of commit 85e66f3 gave k 21, 19 and 21 at tt,
slow and fast, and 4223 in loss_by_count; the gain target and the fits have changed since (commit 6433232).

The same run before the lock timeout was added (commit fec504e) gave failures = 0, cases = 15 and
reset_unknowns = 0 in 33 s of wall time and 33 s of CPU. On that RTL the new cases show the failures they cover:
garbled_search_start released in a band that cannot reach the target and raised neither locked nor cal_error
within 40 µs, lock_timeout and timeout_retry_locks reached no verdict within 215.7 µs, garbled_gain_search_band
stopped with cause 1, and garbled_gain_neighbour locked in band 5 where the fit gives band 6 (`benches/logic.py`
with the new cases on the earlier RTL; see the failure note on the calibration that never ended).

With the planted carry fault (the monitor counting rising edges of cnt6) every case fails and so does the reset
test, failures = 28 on commit 66f5a46 (24 before the self-test cases). The search's order check rejects every
search, since windows whose residual is 64 or more read 128 counts high, and the cases that lock end in cal_error
with cause 5. In the registers case a window of 4095 in lock read 4223.

With BIAS_SETTLE_CYCLES at 150 the model bench's cold start at slow never locked: the band search began while
the tail was still settling (see the failure note on the controller's bias wait).

Yosys 0.69 (`read_slang rtl/*.sv; synth -top qpll_ctrl`) maps the controller to 4268 generic cells, 469 of them
flip-flops (4091 and 448 before the self-test's pass window and window flag, 3516 and 408 before the lock timeout).

### Cold start around the model

The model bench starts the controller cold around the model with `run(fit_path, folder, stop_us)` of
`qpll/model/cold_start.py`. It builds the RTL in Icarus with the same helpers as the logic bench and runs the one
case of `tb/test_cold_start.py`, which reads the fit file named by QPLL_FIT, releases reset with the register reset
values (enable and auto recalibration on) and runs the controller around the model until stop_us (40 µs by
default) after reset release, also after lock. The case fails when the fit file is missing or unreadable, and
`run` raises an error when the build or the simulation fails, when its result file is missing or garbled, or
when locked does not rise before the stop. The cold bench calls `run` with require_lock off, so that a run in
which locked never rose still gives its figures (lock_us None, cal_error as seen); it times the cold start at
ss, 1.14 V and -40 °C, where the bias comes up last, to 60 µs after reset release.

| Figure | Meaning |
|---|---|
| lock_us | reset release to the rising edge of locked, in reference periods of the fit |
| band, ptrim | band and k on the outputs when locked rises |
| cal_error | cal_error was high at some cycle of the run |
| locked | locked is high at the stop |
| lock_losses | falling edges of locked after the first lock |
| final_error_ps | last PFD error, feedback minus reference |
| cpu_s | CPU time of the simulator process |

In the run of `tests/test_model_cold_start.py` on the tt test case (model, hand-written figures, 40 µs) the cold
start locked 22.147 µs after reset release in band 5 at k 21, with cal_error never high, no loss of lock and
locked still high at the stop. The last PFD error was +3.53 ps, where the integral pump's up current cancels its
zero-error charge each cycle (0.35 fC over 99.3 µA). The simulation took 6.2 s of CPU.

Called with each committed corner fit and the default 40 µs on commit 85e66f3 (model, schematic fits), the cold
start gives the figures below, with cal_error never high, no loss of lock and locked high at the stop. Commit
fec504e, before the lock timeout, gives the same lock time, band, k and PFD error.

| Fit | lock_us | band | ptrim | final_error_ps | cpu_s |
|---|---|---|---|---|---|
| fit_tt.json | 22.147 | 6 | 21 | +2.03 | 7.2 |
| fit_slow.json | 22.147 | 6 | 19 | +4.68 | 7.0 |
| fit_fast.json | 22.147 | 7 | 21 | −1.47 | 6.9 |

## Place and route

The controller meets timing at 150 MHz after place and route on ihp-sg13g2, at the slow and fast corners with a
5% derate, and routes with no violation. The flow, its constraints and its figures (slack, cells, area and a
power estimate) are in *qpll_ctrl place and route*.
