# PFD: static phase offset from unequal input drivers

## Symptom

At tt the ten-cycle runs of the whole IP put about +1.2 fC (proportional pump) and +1.5 fC (integral pump) on
their nets at zero phase error, so the integral pump's charge crossed zero at about -11 to -13 ps and lock_sign
missed at tt and fast. The pump fit of the loop model, which drove both detector inputs from identical 300 Ω
sources with 40 fF each, gave -1.36 and -0.26 fC at the same corner.

## Cause

In the IP ref_clk comes from qpll_refbuf's driver (7/17.5 µm) on 50 fF of wire and fb_clk from div16's output
stage (1.5/3 µm) on 30 fF. Both clock the PFD's dynamic flops, whose delay from the input's mid-supply crossing
depends on the edge rate, so the slower fb_clk edge set dn later than up. The pump fit, rerun with qpll_refbuf on
ref_clk, qpll_div16 clocked from a 2.4 GHz tap on fb_clk and the top level's wire loads, reproduced the whole
IP's figures.

| Detector inputs at tt | Proportional at zero error (fC) | Integral (fC) | Zero crossing, proportional, integral (ps) |
|---|---|---|---|
| identical sources, 40 fF each (earlier fit) | -1.36 | -0.26 | +7.9, +2.0 |
| qpll_refbuf on 50 fF and div16 on 30 fF, as in the IP | +1.24 | +1.66 | -7.2, -13.0 |
| the same, with two identical inverters inside qpll_pfd on each input | +1.94 | +2.17 | |
| the same buffers, fb_clk loaded to 50 fF | +4.08 | +3.74 | |
| div16 with qpll_refbuf's two stages, on 30 fF | -1.39 | -0.29 | |
| div16 with qpll_refbuf's two stages, both inputs on 50 fF | -1.07 | -0.06 | +6.2, +0.5 |
| the same, with the identical inverters inside qpll_pfd | -1.03 | -0.03 | |

Input buffers inside the PFD do not help, because their own delay also follows the edge rate at the pins (20 fF
more on fb_clk moved both charges by about 2 fC), and once both pins carry the same edge they change nothing.

## Fix

div16's output stage is now qpll_refbuf's input inverter (2/5 µm) and driver (7/17.5 µm), and fb_clk is routed
as long as ref_clk (50 fF), so both detector inputs have the same driver and the same load and qpll_pfd is
unchanged. div16's delay grows from 431 to 485 ps and its power from 0.116 to 0.129 mW at tt (div16 bench). The
pump fit now drives the detector the same way at every corner and checks that each run's error at the pins is
within 0.5 ps of its aim. At tt the proportional pump's charge still crosses zero at +6.2 ps, and the integral
pump's at +0.5 ps. The proportional pump's rest is its own, since identical sources give nearly the same.

Because ref_clk also clocks qpll_ctrl, the logic's clock pins must be counted in that wire once the logic is
placed, or given a driver of their own.

## Run

The loop model's pump fit (`qpll/model/blocks.py`) at tt (vint 0.567 V, vfine 0.608 V) on the tt corner's header,
outside `signoff`: on the cells of commit fec504e, for each trial at zero
error only, and on the committed cells of commit 6672a41. Schematic throughout.
