# PFD: reset pulse three times too long

## Symptom

The first cut of qpll_pfd, a NAND of the two flop outputs followed by three inverters of which two had l = 0.5 µm, gave a 558 ps overlap of up and dn at zero phase error at tt, against the intended 150 ps.

## Cause

The flop outputs, the NAND and the reset path inside the flops already take about 260 ps round the loop. Each long-channel inverter added about 150 ps, and the NAND driving their large gates took another 86 ps.

## Fix

The delay inverters were removed, so the reset is the NAND and one inverter, and the reset and output devices of the flops were widened (x discharge 1 µm, qb pull-up 2 µm, output inverter 0.8/1.6 µm). The overlap is now 176 ps at tt, 247 ps at slow and 132 ps at fast, still long enough for the pumps to switch fully (the gain near zero error is 1.1 to 1.15 times the gain at 100 ps).

## Run

benches/pfd.sp at tt with internal crossings of up_q, rst and up_x probed, before and after the change, then at slow and fast.
