# qpll_qdiv layout

The quadrature divider is drawn by a Magic script, `layout/qpll_qdiv.tcl`, that places the kit's own device generators (sg13_lv_nmos and rppd) and wires them with plain boxes. The cell is 34.66 by 33.51 µm, 1161.5 µm² including its guard ring, and it passes the kit's DRC deck, matches build/netlists/qpll_qdiv.spice in LVS and is extracted with capacitance.

![qpll_qdiv layout](qdiv_layout.png)

## Building it

| Command | Writes |
|---|---|
| `make layout` | `build/layout/qpll_qdiv.gds` (Magic in batch, then `layout/extblock.py` in KLayout), log in `build/layout/magic.log` |
| `make layout-plot` | `doc/qdiv_layout.png` from the GDS |
| `signoff extract signoff/qpll_qdiv.toml qpll_qdiv` | `build/extracted/qpll_qdiv.spice`, after the LVS match (about a second) |
| `signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex` | DRC, LVS and the extracted netlist in `build/signoff/qpll_qdiv/` (about 10 s) |

Magic writes no EXTBlock (111/0) over rppd, and without it the kit's decks see no resistor, so `make layout` copies each load's pSD onto EXTBlock after Magic has written the GDS. Edit only the Tcl script and rerun `make layout`. The GDS and the extraction stay under build/.

## Placement

Latch A (MA1 to MA7, RA1, RA2) is drawn left of the cell's vertical centre line and latch B is its mirror image on the right, so I and Q see the same wiring. The rows are, from the bottom:

| Row | Cells | Order |
|---|---|---|
| Tail block, four rows from the bottom | MA1 and MB1 as 14-finger cells (2 µm fingers, L = 0.5 µm), one a row and side | A left and B right in rows 1 and 3, swapped in rows 2 and 4, so both tails have their centroid at the cell centre |
| Tail block, centre column | M0 as two one-finger cells in rows 2 and 3, dummies in rows 1 and 4 | M0 sits on the common centroid of the two tails |
| Clock pairs | 2 × 8 cells of 8u/0.18u, ng = 2 | track (MA2) and hold (MA3) as T H H T T H H T from the centre out, common centroid in each latch |
| Track and hold pairs | 2 × 8 cells of two 4u/0.13u fingers around a shared source | MA4 MA5 MA5 MA4 for the track pair and MA7 MA6 MA6 MA7 for the hold pair, from the centre out |
| Loads | six rppd 2u/3u, b = 0 | dummy, RA1, RA2, RB2, RB1, dummy |

The clock row and the track and hold row are each one continuous array at a 1.82 µm pitch across both latches, with a dummy cell at each outer end, so the edge fingers of both latches see the same poly on both sides. Every tail row ends in a one-finger dummy on each side as well. The outer strips of each clock cell are its tail side and the centre strip its drain. In the track and hold cells the shared source is in the middle and the two drains outside. The hold pair is the track pair's order with p and n exchanged, which makes the i_n and i_p buses of each latch equally long.

Dummies have drain, source and gate shorted by a Metal1 jumper and tied to vss, and the two dummy resistors have both ends tied to vss, so LVS drops them. The ptap guard ring runs round the whole cell on Metal1 and is the vss port. Every vss bus ends in a Via1 and Via2 stack on it.

## Wiring

Each row carries its nets on horizontal Metal3 buses at 0.6 µm pitch over the diffusion, with a Via2 onto each source or drain strip. The tail cells get no vias from the generator (see the failure notes) and are strapped up with their own Via1 and Metal2 landings instead. Gates are joined by Metal3 bars along the gate pads: one bar at the pads and, where a row has a second gate net on the same side, one 0.6 µm further out that is reached on Metal2 stubs. The ibias_cml bars run along both the top and bottom pads of every tail row, which gives taila and tailb the same neighbours.

Vertical Metal4 trunks in the gaps between cells join the rows. Each output has one trunk in its own latch, from its hold gate bar through its drain bus to its load, and a second trunk in the other latch from the gate bar it drives. Four Metal3 lines between the track and hold pairs and the loads join the two trunks, each 9.1 µm long. Latch B takes its two track gates on the top bars in the opposite order to latch A, so that each output drives one bar at the pads and one on stubs.

## Ports

| Port | Layer | Where |
|---|---|---|
| vdd | Metal3 | bar over the top ends of the four loads |
| vss | Metal1 | guard ring, labelled on its bottom side |
| clk_p | Metal3 | bar above the clock pairs |
| clk_n | Metal3 | bar below the clock pairs |
| ibias_cml | Metal3 | gate bar above the top tail row |
| i_p, i_n, q_p, q_n | Metal3 | cross lines between the track and hold pairs and the loads |

## Results

These come from `make layout` and `signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex` (signoff 1.6c).

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | 55 devices and 9 ports match, dummies dropped |
| pex | 270.8 fF of wiring capacitance in total, capacitance only |

The capacitance that extraction adds on each clock and output net is below. The total is every extracted capacitor on the net, to vss and to other nets.

| Net | Total (fF) | To vss (fF) | Largest coupling |
|---|---|---|---|
| i_p | 25.83 | 3.44 | i_n 6.99, holda 6.36 |
| i_n | 27.30 | 2.97 | i_p 6.99, tracka 5.73 |
| q_p | 25.64 | 3.46 | q_n 6.69, holdb 6.36 |
| q_n | 27.00 | 3.13 | q_p 6.69, trackb 5.74 |
| clk_p | 14.05 | 3.22 | holdb 1.52, i_n 1.46 |
| clk_n | 13.48 | 3.34 | ibias_cml 2.19, trackb 1.59 |

I and Q agree within 0.3 fF. The n outputs carry about 1.4 fF more than the p outputs, mostly from the lower gate bar of each latch's hold pair, which runs next to the clk_p bar (1.46 fF from i_n to clk_p against 0.30 fF from i_p to clk_n). That is a few percent of the output node once the gate and junction capacitance of the devices are added.

The extracted netlist also holds six nodes that only capacitors touch, one under the body of each load (net_*_28_7). They carry about 0.15 fF each, and ngspice finds the operating point with them in place.

## Maximum input frequency

The row qdiv_fmax holds the highest input frequency at which the divider still divides by two in quadrature to at least 5.15 GHz, at every corner on the extracted netlist. Its testbench, `benches/qdiv_fmax.sp`, steps a sine clock from 4.0 GHz upwards, in 100 MHz steps to 5.2 GHz and in 400 MHz steps above, to 10 GHz at most. After the first 400 MHz step that fails it goes back over that interval in 100 MHz steps and stops at the first step that fails, so a failing window narrower than 400 MHz above the band could go unseen. Each step is a 3.5 ns transient with a 1 ps maximum step, judged from 1.5 ns on. A step passes when I and Q each repeat every two input periods within 1 %, Q rises 80 to 100 degrees after I, and both outputs swing at least 200 mV (differential peak). The bench prints `fmax_ghz`, the last step that passed, and one progress line for every step.

The divider sees the following drive and load in the testbench.

| Item | Value | Origin |
|---|---|---|
| Clock mean | 0.788 V | qpll_vcobuf bench at tt, band 8 (4.93 GHz) |
| Clock swing at the pins at 4.9 GHz | 0.27 V differential peak (0.29 V peak to peak on each side) | the same run |
| Source resistance | 373 Ω on each side | AC of qpll_vcobuf's differential output at 10 MHz, tt |
| ibias_cml | 150 µA into the qdiv diode and two more like it | 73 % of the line that qpll_bias gives at tt (204.8 µA, bias bench, schematic) |
| Output load | 25 fF and 10 fF of wire on each of i_p, i_n, q_p and q_n | estimate of qpll_qbuf's converter input, AC of its schematic at tt |

The clock is that of tt at every corner, so the slow figure leaves out the buffer's own loss of swing there. The qbuf load is a capacitor, because the configuration holds no qpll_qbuf cell.

| Corner | Extracted (GHz) | Schematic (GHz) | First failing step, extracted |
|---|---|---|---|
| tt | 7.5 | 8.2 | 7.6 GHz, period 1.05 % off |
| slow | 6.2 | 6.8 | 6.3 GHz, swing 197 mV |
| fast | 8.3 | 8.8 | 8.4 GHz, period 1.3 % off |

These come from `signoff sim signoff/qpll_qdiv.toml qdiv_fmax --corner CORNER`, which simulates the extracted netlist because the cell has a layout, and the same with `--schematic` (signoff 1.6c). The wiring capacitance of the layout costs 0.5 to 0.7 GHz at each corner. The slow corner meets the row by about 1 GHz. With the coarse steps above the band an extracted run takes 2.2 to 2.8 minutes on an idle machine and gives the same three figures as the sweep in 100 MHz steps throughout, which ran past its 15 minutes at tt when CI ran it beside the main configuration. The bench is given 30 minutes.

## Planted layout fault

`tests/faults/qdiv_load_wrong_node.patch` moves RA1's lower end from the i_p trunk onto the q_n trunk in `layout/qpll_qdiv.tcl`. The layout still passes DRC, and LVS reports that i_p and vdd each lack one rppd end. The configuration lists it as a [[fault]] that LVS must catch after `make layout`. You must never apply it to the design.

## Configuration

`signoff/qpll_qdiv.toml` is of kind analog with the three corners of signoff/qpll.limits.toml, the cell qpll_qdiv with parasitics "c", the qdiv_fmax bench and row, and the planted fault.

A whole `signoff run signoff/qpll_qdiv.toml` ends SIGNOFF PASS in about 3 minutes on an idle machine (signoff 1.6c), with lef, rebuilt and goals not applicable. Its spec check gives the extracted figures above, and signoff notes that the deck holds two kit transistors outside any layout. These are the mirror diodes of qpll_vcobuf and qpll_qbuf on the ibias_cml line.
