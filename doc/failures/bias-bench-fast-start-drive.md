# Bias bench: fast_start held high in power-down

## Symptom
The bias bench's power-up copy ramped the supply over 1 µs, released pd 0.1 µs later and drove fast_start high
from the start of the ramp until 1 µs after pd release. qpll_ctrl never drives that: fast_start resets to 0 and
is high only in BIAS_FAST, the 150 cycles (1 µs) after pd falls. The copy gave the tail gate settled 0.97 µs after
pd release at ss, 1.14 V and -40 °C, the model took its bias settling time from the same case, and the datasheet,
the controller's guide, the results, the pending list and the review stated those figures with no condition on
how long rst_n is low. Driven as the controller drives it, with pd released 0.1 µs after the ramp, the tail gate
settles 21.1 µs after pd release there, and vvar 4.11 µs after it.

## Cause
In power-down vfilt charges only through RF (150 kΩ) into CF1 to CF4 (40 pF). With fast_start high, MNFS and MPFS
shorted RF, so vfilt followed vdiv during the ramp. Driven as the controller drives it, vfilt is at 0.092 V when
pd falls 0.1 µs after the ramp at slow_cold, MNSL (gate on vfilt) hardly conducts, gpcp comes up only as fast
start ends, and the tail gate's filter then charges through RVT with no boost. How far vfilt has charged when pd
falls sets the tail gate's settling (bias bench power-up copy at slow_cold, the deck with `make crossings`' header
and pd's hold set in a scratch copy, schematic):

| pd released after the ramp (µs) | vfilt at release (V) | tail gate settled after release (µs) |
|---|---|---|
| 0.1 | 0.092 | 21.10 |
| 1 | 0.210 | 20.27 |
| 3 | 0.428 | 17.74 |
| 5 | 0.595 | 12.71 |
| 7 | 0.723 | 6.02 |
| 8 | 0.775 | 2.71 |
| 9 | 0.821 | 0.98 |
| 10 | 0.861 | 0.97 |
| 15 | 0.997 | 1.00 |
| 20 | 1.067 | 1.45 |
| 30 | 1.121 | 1.75 |
| 45 | 1.137 | 1.54 |

The other outputs settle within 1.41 µs at every hold (ibias_cml), except vvar at 4.11 µs with a 0.1 µs hold. Above about
1 V at release the tail gate takes longer again, and stays inside the controller's 3 µs wait before the first
window.

## Fix
No circuit change. The bench's power-up copy drives fast_start as qpll_ctrl does, low while pd is high and high
for 1 µs from pd's fall, and releases pd 20 µs after the ramp: more than twice the 9 µs at which the tail gate
first settles inside fast start at slow_cold, where wcs resistors at -40 °C give RF its largest value. The
datasheet asks for rst_n low at least 20 µs with the supply within its range, and for enable held at 0 as long.
A fifth copy releases pd 0.1 µs after the ramp and prints its settling times for the record
(powerup_brief_settle_*), which no row judges. The model's bias settling time (`bias_settle_s`, read by the model
and cold benches) comes from a run with the same drive and hold; `tests/test_bias_powerup.py` fails when its ramp,
hold, fast start or stop differ from the bench's, or its fast start from BIAS_FAST_CYCLES reference periods. The copy with the supply on from the start
(settle_vrest_us) drives fast_start the same way; its figure at slow_cold went from 0.948 to 0.945 µs.

With the 20 µs hold every bias output settles within 1.45 µs of pd release at the three corners and four
crossings (the tail gate at slow_cold), and the cold bench locks 22.147 µs after reset release with no
cal_error (band 3, code 22; its bias settling 1.43 µs). The lock time with pd released 0.1 µs after the ramp was
not run.

The later start moves one figure at fast. There the bias settling went from 1.154 to 1.164 µs, the model's
oscillator starts 10 ns later, a gain window's count moves by one, and the cold start trims to k 22 instead of 23
in band 9: loop_pm 60.54° against 61.29°, loop_bw 2.26 against 2.34 MHz, jitter 0.378 against 0.372 ps (CI run W
against `signoff sim signoff/qpll.toml model --corner fast` on the commit before this change; the fits differ in
the settling time alone). The cold start around run W's fast fit with the settling time set from 1.0 to 1.45 µs
gives k 22 or 23, always band 9 and 22.147 µs, so at fast k lies one count from a rounding boundary of the gain
measurement.

## Run
`signoff sim signoff/qpll.toml bias` at tt, slow and fast and with `--corner slow --at temp=-40`; the bias bench
deck with `make crossings`' header at the four crossings with the 20 µs hold, and at slow_cold with the holds of
the table; `signoff sim signoff/qpll.toml cold --corner slow --at temp=-40`; `signoff sim signoff/qpll.toml model --corner
fast` on the commit before the change; the model's cold start (`qpll/model/cold_start.py`) around run W's fast
fit with eleven settling times from 0.65 to 1.45 µs. All on the schematic of the committed cells.
