# Quadrature buffers: no output at slow and cold

## Symptom
At the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives, coil_q 10) the qbuf bench stopped with "quad: a phase has no rising edge in cycle 1". A rerun of the same deck with its outputs written out showed that after 6 ns ck0 and ck90 swing only between 0.43 and 1.19 V, and ck180 and ck270 between 0.65 and 1.18 V, so ck180 and ck270 never cross vdd/2 (0.57 V). The divider outputs at the buffer inputs still swing 0.67 to 1.11 V on each side.

At the ss_bcs crossing (ss, 1.2 V, 27 C, bcs) the bench printed its figures (spacing error 0.60 deg, 2.400 GHz) with a duty cycle of 58.6 to 58.7 % on every phase, and ngspice reported a singular matrix at node n.xbuf.xr5.nr1#i1, recovered by gmin stepping. The deck runner of the command benches (qpll.ngspice.run) counts any singular-matrix message as a failed run, so the crossing is a miss on that count as well as on the duty cycle.

## Likely cause
The CML-to-CMOS converters rely on a self-biased slicer followed by an inverter chain. At ss and -40 C the thresholds are highest and the supply lowest, so the slicer's small swing (about 0.44 V per side at its input) is not restored to full swing into the spine and four lanes, and the outputs stay high. The duty cycle of about 60 % at ss, already noted at the slow corner in "qbuf outputs stop at the slow corner" (section Open), is the same mechanism with less margin. The singular-matrix message names an internal node of an rppd device (xr5) in the buffer, and ngspice went on after dynamic gmin stepping. Why that node is floating at ss_bcs alone was not looked into.

## Status
Not fixed, this is future work. The quadrature spacing row depends on this block, so the slow and cold case must be kept as a case of the quadrature bench once the converter is mended.

## Run
`make crossings`, crossings slow_cold and ss_bcs (run folders build/crossings/<crossing>/qbuf/).
