# quad spacing error under mismatch is too large

## Symptom
With three mismatch samples at tt (`signoff sim signoff/qpll.toml quad --corner tt --samples 3`) the largest spacing error ranged from 1.4 to 5.7 degrees across the design cuts, against a nominal 0.3 to 0.5 degrees. The 3-sigma estimate is well above the 3 degree limit of the specification.

## Cause
The kit draws a width and length error (4 nm and 2 nm one sigma) once for every instance, whatever its size or finger count. At L = 0.13 um that is 1.5 % of the length, which changes the drive of every inverter in the clock path by a few percent and its delay by about 1 ps. Runs with the mismatch switched off block by block (mm_ok=0 on the other instances, three seeds) gave comparable shares from qpll_vcobuf (1.1 to 1.9 degrees alone), qpll_qdiv (0.7 to 1.4), qpll_qbuf (1.4 to 2.7) and the rppd and MIM mismatch (0.6 to 1.0). Offset sensitivities measured with a 10 mV source in series with one gate were 1.3 degrees for the VCO buffer input pair, 1.3 degrees for a latch clock pair and 2.5 degrees for the DC-coupled inverter after the slicer in qpll_qbuf.

## Fix so far
The converters drive the inverters through AC coupling and two self-biased stages, so their offsets no longer reach the edges. The input pair of the VCO buffer, the latch clock and data pairs and the inverters of qpll_qbuf are split into four to eight equal instances, so that the per-instance length error averages. The VCO buffer input pair went to L = 0.3 um and the latch clock pairs to L = 0.18 um.

## Status
Not met. With the final cells the three samples at tt ranged from 1.9 to 4.6 degrees (sigma 1.55), so the 3-sigma estimate of the row is about 8 degrees. The next steps are longer channels in the qpll_qbuf inverters that set the edge timing, larger rppd loads in the buffer and latches, and a 20-sample run at each corner to size them.
