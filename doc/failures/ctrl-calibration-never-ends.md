# Controller: a garbled window left the calibration unlocked for ever

## Symptom

With one monitor window of the band search reading one carry (128 counts) low, the controller released the loop
in band 8, which cannot reach 4.8 GHz at tt, and then kept locked and cal_error both low: the logic bench case
garbled_search_start saw neither within 40 µs. With the window comparator held high after release, lock_timeout
and timeout_retry_locks reached no verdict within 215.7 µs. The same slip in the search band's forced-up window
raised cal_error with cause 1 and stopped, and in the neighbour's forced-down window the controller locked in
band 5 where the fit gives band 6.

## Cause

qpll_ctrl trusted every window. Tracking after release had no time limit, and auto recalibration followed only a
loss of lock, so a loop that never locked was never recalibrated. The gain checks raised cal_error at the first
failure, and nothing compared a band's centre with the count the search had taken in that band.

## Fix

Lock must now be declared within eight windows of the release, or the controller recalibrates from the search, up
to three times, and then raises cal_error with cause 4. A failed gain check is retried within the same count. A
search whose counts do not rise with the band code, or whose bands' centres lie more than EDGE_MARGIN from their
search counts, is repeated up to three times and then raises cal_error with cause 5. With these, every garbled
case locks in the fit's band within 40 µs of reset release.

## Run

`benches/logic.py` with the new cases on the RTL of commit fec504e (11 failures of 23 cases), and
`signoff sim signoff/qpll.toml logic` on commit 85e66f3 (failures = 0, cases = 23, reset_unknowns = 0).
