# VCO sizing

The core and tank of qpll_vco, and the coil qpll_coil, are sized by a genetic algorithm over sizes that the SG13G2 kit allows. The algorithm works on analytical models fitted to ngspice sweeps of the kit's devices, keeps every design it evaluates, and picks from the optimal and near-optimal designs the one whose proportional and integral gains move least over the three corners. The method follows *Optimization Based Design of LC Voltage Controlled Oscillators*, and the extended Pareto front of *Optimization-Based Design of Nano-CMOS LC-VCOs*. Every figure in this document comes from the model (`python3 -m qpll.vco_sizes`) unless it is marked as schematic.

## Running it

| Command | Make target | Writes |
|---|---|---|
| `python3 -m qpll.sweeps` | `make sweeps` | `qpll/fits/sg13_lv_tt.json`, `sg13_lv_slow.json`, `sg13_lv_fast.json` (about 15 s) |
| `python3 -m qpll.vco_sizes` | `make vco-sizes` | `spice/qpll_vco_sizes.spice`, `doc/vco_pareto.png`, `build/vco_sizes/front.json` and `neighbours.md` (about 2 minutes on one core) |

Both cells include the generated sizes file, so you rerun the generator after you change a model, a constraint or the fits, and commit its output. The GA starts from the fixed seed in `qpll/vco_sizes.py`, and `tests/test_vco_sizes.py` checks that a fresh run reproduces the committed sizes file exactly.

## Models

The sweeps run sg13_lv_nmos and sg13_lv_pmos (2 µm fingers, L of 0.13, 0.18, 0.25, 0.35, 0.5 and 1 µm) at tt 27 °C, ss 125 °C and ff -40 °C with the kit's cornerMOSlv.lib.

- Transistors. Id against VGS at six VDS from 0.05 to 1.2 V is fitted per device, length and corner with the EKV interpolation function of *An Analytical MOS Transistor Model Valid in All Regions of Operation and Dedicated to Low-Voltage and Low-Current Applications*, with a specific current, threshold, slope factor, one mobility and velocity-saturation term, channel-length modulation and DIBL. The fits hold 3 to 9 % rms in current. Cgg, Cgd, Cdd and Cdg at 4.8 GHz are tabulated on a 9 by 9 grid of gate and drain voltage, at 2 and 8 fingers, so that the width term and the once-per-device edge term are separate.
- Varactor. The gate admittance of the rfmode=1 sg13_lv_nmos (source and drain tied, bulk at vss) is swept at 4.8 GHz against gate-to-channel voltage at channel voltages of 0.3 to 0.9 V. The capacitance is fitted as Cmin + (Cmax - Cmin)(1 + tanh((V - V0 - b(Vch - 0.6))/Vs))/2 per length and corner, and the loss is kept as a table. Under the oscillation swing both are averaged over the cycle with sin² weighting (the fundamental of the charge).
- Coil. The inductance is the modified Wheeler expression of *Simple Accurate Expressions for Planar Spiral Inductances*, Section II, for an octagonal spiral (K1 = 2.25, K2 = 3.55) with 2 µm spacing. The series resistance is not a size: qpll_coil sets it from coil_q at 4.8 GHz. The double-pi shunts follow *Physical Modeling of Spiral Inductors on Silicon*, with a quarter of the track on each end node and half on the centre tap, and the per-area values below.
- Oscillator. The tank admittance (pairs, varactors through their coupling MIMs and bias resistors, bank with switch resistance and off-state capacitance, coil, 15 fF a side for the buffer and wire) is solved for the frequency where it is real. The tail current is the mirror current at the VDS that the core leaves it. The swing is 4/π Itail Rp, from *Design Issues in CMOS Differential LC Oscillators*. The phase noise is Leeson's 1/f² form from *A Simple Model of Feedback Oscillator Noise Spectrum*, with the pairs' excess noise as noise factor, plus the FM noise of the two varactor bias resistors (4kTR on each gate, moving it with half the control gain).

| Coil per-area value | Assumed | Reason |
|---|---|---|
| Oxide under TopMetal2 | 3.24 aF/µm² | 11.2 µm of oxide (εr 4.1) from the kit's cross section |
| Underpass (TopMetal1 to TopMetal2) | 13 aF/µm² | 2.8 µm of oxide |
| Substrate capacitance | 0.53 aF/µm² | 200 µm field depth in silicon |
| Substrate conductance | 0.01 µS/µm² | 50 Ω cm over the same depth |

The varactor bias vvar is modelled as vrest plus the fitted C-V centre of the chosen varactor length, which puts the steepest point of both varactors at 0.6 V. For the chosen L = 0.25 µm this is 1.058 V at tt and slow and 1.033 V at fast. qpll_bias must deliver this value. A vvar of 0.9 V leaves the upper half of vint on the flat part of the curve.

## Search

The genes index lists of kit-legal values: finger width and count and length of each pair, tail finger width, mirror ratio and length (the diode has 2 fingers of the tail's width), one varactor length for both varactors, main and fine finger counts (multiples of 4 and 8, so that the cell's split instances keep 2 µm fingers), square coupling MIM sides, bias resistor width and length, bank LSB MIM width and length and switch finger width and count, and the coil's turns, outer diameter and track width. The population is 80 for 60 generations, with binary tournaments on constraint shortfall, Pareto rank and crowding, uniform crossover and step mutation. A local search then evaluates the one- and two-step neighbours of the best designs until they stop changing.

| Constraint | Corners | Value |
|---|---|---|
| Tail VDS | every | at least 0.15 V (VGS,n + \|VGS,p\| + VDS,tail at most vdd) |
| Pair gm/Id at the rest point | every | at least 10 |
| Start-up, (gm_n + gm_p)/2 against the coil's Rp at the lowest band | every | at least 2.5/Rp |
| Start-up against the whole tank at its lossiest point | every | at least 1.5/Rp |
| Coverage of 4.68 to 4.92 GHz over vint 0.3 to 0.9 V, overlap of neighbouring bands | every | at least 5 MHz overlap |
| Each half of vint against the largest band step near the window | slow | at least 0.75 |
| Band 0 and band 15 at vint = vfine = 0.6 V | tt | at most 4.47 GHz, at least 5.13 GHz |
| Kp at vfine = 0.6 V in the band nearest 4.8 GHz | tt | 0.7 to 1.3 GHz/V |
| Ki peak, Ki mean over vint 0.3 to 0.9 V | tt | 160 to 260 MHz/V, at least 150 MHz/V |
| Differential swing | tt | at most 0.9 V peak |
| Tail current | tt | 2.0 to 3.0 mA |
| Phase noise at 1 MHz | tt | at most -115 dBc/Hz |

The objectives are phase noise and power at tt and the worst coverage margin over the corners. A feasible design is near-optimal when no other feasible design beats it by more than 0.3 dB, 0.05 mW and 10 MHz in all three objectives at once. Among the near-optimal designs the one with the smallest spread wins, the spread being the larger of (max - min)/typical of Kp and of the mean Ki over the three corners.

## Chosen design

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| NMOS pair, each | 192 µm (48 × 4 µm), L 0.25 µm | PMOS pair, each | 352 µm (88 × 4 µm), L 0.18 µm |
| Tail | 384 µm (128 × 3 µm), L 0.35 µm | Mirror diode | 6 µm (2 × 3 µm), L 0.35 µm |
| Main varactor, each side | 104 µm (52 × 2 µm), L 0.25 µm | Main coupling MIM | 23 × 23 µm |
| Fine varactor, each side | 352 µm (176 × 2 µm), L 0.25 µm | Fine coupling MIM | 32 × 32 µm |
| Varactor bias rppd | w 2 µm, l 4 µm (about 560 Ω) | Bank LSB MIM | 12 × 3.5 µm |
| Bank LSB switch | 12 µm (4 × 3 µm), L 0.13 µm | Coil | octagonal, 1 turn, d_out 270 µm, 4 µm track, 0.714 nH |

| Model figure | tt | slow | fast |
|---|---|---|---|
| Band 0 at vint = vfine = 0.6 V (GHz) | 4.462 | 4.464 | 4.460 |
| Band 15 at vint = vfine = 0.6 V (GHz) | 5.133 | 5.225 | 5.041 |
| Kp (GHz/V) | 0.728 | 0.783 | 0.687 |
| Ki peak / mean (MHz/V) | 260 / 170 | 281 / 170 | 246 / 167 |
| Tail current (mA) | 2.99 | 2.66 | 3.09 |
| Differential swing (V peak) | 0.66 | 0.53 | 0.74 |
| Start-up ratio against the coil's Rp | 3.97 | 2.78 | 5.07 |
| Phase noise at 1 MHz (dBc/Hz) | -115.4 | -112.8 | -117.2 |

## Front and neighbours

![Phase noise against power at tt, model](vco_pareto.png)

The figure (model, `python3 -m qpll.vco_sizes`) shows the feasible design of the run and, in light grey, the designs whose normalised constraint shortfalls sum to under 0.1. The feasible region is narrow: the phase-noise limit and the lower Kp limit pull in opposite directions, because the noise of the varactor bias resistors rises with the square of Kp, and a smaller resistor loads the tank. The table lists the chosen design beside its closest one-step neighbours (model, same run, `build/vco_sizes/neighbours.md`). Each neighbour is named by the genes in which it differs.

| Design | Front | PN (dBc/Hz) | Power (mW) | Margin (MHz) | Kp tt/slow/fast (GHz/V) | Ki mean tt/slow/fast (MHz/V) | Spread | Misses |
|---|---|---|---|---|---|---|---|---|
| chosen | yes | -115.36 | 3.647 | 187 | 0.728/0.783/0.687 | 170/170/167 | 0.131 | nothing |
| fine_coupling 31 | no | -115.48 | 3.647 | 199 | 0.707/0.760/0.666 | 171/171/168 | 0.133 | tt_ki_peak |
| tail_length 0.25 | no | -115.30 | 3.616 | 192 | 0.733/0.796/0.697 | 171/175/168 | 0.135 | tt_ki_peak |
| tail_length 0.5 | no | -115.26 | 3.596 | 185 | 0.736/0.801/0.681 | 171/171/167 | 0.164 | tt_ki_peak |
| tail_finger 4 | no | -115.46 | 3.698 | 186 | 0.720/0.791/0.685 | 170/174/167 | 0.147 | tt_band15, tt_tail |
| tail_ratio 62 | no | -115.17 | 3.547 | 195 | 0.744/0.792/0.706 | 171/171/169 | 0.116 | tt_ki_peak |
| main_fingers 48 | no | -115.34 | 3.647 | 195 | 0.732/0.787/0.692 | 163/163/161 | 0.130 | slow_reach |
| main_coupling 22 | no | -115.41 | 3.647 | 188 | 0.727/0.782/0.685 | 164/164/160 | 0.134 | slow_reach |

Only one design of this run meets every constraint, so the extended front holds the chosen design alone. Its one-step neighbours show what holds it in place: a smaller fine coupling MIM or another tail length pushes Ki to above its 260 MHz/V peak limit, a smaller main varactor or main coupling MIM leaves the upper half of vint short of the band step at the slow corner, and a wider tail finger overshoots the 3 mA tail limit. The neighbour with a mirror ratio of 62 has a smaller spread (0.116) but exceeds the Ki peak limit, so it does not compete. The misses are named as in the model's constraint list (tt_ki_peak, slow_reach and so on).

## Check in ngspice

The chosen sizes were run at tt in two ways. A transient deck of qpll_vco and qpll_coil alone (built with `make build/netlists/qpll_vco.spice`) had ibias_vco sinking 50 µA, 15 fF on each tank node, vvar held at the model's 1.058 V and a 200 µA, 100 ps current kick to start it, and its frequency is the mean over the rising zero crossings of the differential voltage from 10 to 16 ns. The oscillator bench (`signoff sim signoff/qpll.toml vco --corner tt`) ran qpll_vco, qpll_coil and qpll_bias over every band at vint of 0.3 to 0.9 V.

| Figure at tt | Model | Schematic, own deck |
|---|---|---|
| Band 0, vint = vfine = 0.6 V (GHz) | 4.462 | 4.497 |
| Band 8, vint = vfine = 0.6 V (GHz) | 4.784 | 4.803 |
| Band 15, vint = vfine = 0.6 V (GHz) | 5.133 | 5.131 |
| Band 8, vint 0.3 / 0.9 V (GHz) | 4.739 / 4.841 | 4.753 / 4.854 |
| Ki mean over vint 0.3 to 0.9 V, band 8 (MHz/V) | 170 | 169 |
| Kp, vfine 0.58 to 0.62 V, band 8 (GHz/V) | 0.728 | 0.587 |
| Differential swing, band 8 (V peak) | 0.66 | 0.78 |
| Supply current (mA) | 3.04 | 3.14 |

The schematic figures in this section were made before the coil model's second half of series loss was connected, so the coil's Q was about twice coil_q. After that fix the CI run of `signoff run signoff/qpll.toml` (vco bench, schematic) gave fmin 4.540, 4.540 and 4.513 GHz, fmax 5.313, 5.426 and 5.190 GHz, least overlap 52.0, 45.9 and 55.8 MHz, Kp 712, 777 and 701 MHz/V and a swing of 0.70, 0.65 and 0.68 V peak at tt, slow and fast. Against these, the model's swing at tt (0.66 V) is about 6 % low and its Kp (728 MHz/V) about 2 % high.

| Oscillator bench figure (schematic, with qpll_bias) | tt | slow | fast |
|---|---|---|---|
| Lowest frequency over every band and vint (GHz) | 4.454 | 4.500 | 4.407 |
| Highest frequency over every band and vint (GHz) | 5.183 | 5.320 | 5.049 |
| Least overlap of neighbouring bands (MHz) | 50 | 44 | 53 |
| Largest band step (MHz) | 52 | 57 | 45 |
| Reach of the lower and upper half of vint, as a fraction of that step | 0.85, 0.77 | 0.85, 0.58 | 0.83, 1.06 |
| Kp at vfine = 0.6 V (MHz/V) | 586 | 605 | 579 |
| Ki peak in band 8, Ki mean in the weakest band (MHz/V) | 241, 142 | 239, 140 | 232, 141 |
| Least tail VDS (V) | 0.369 | 0.306 | 0.470 |
| Core current (mA), largest swing (V peak) | 3.09, 0.81 | 2.90, 0.78 | 3.03, 0.80 |
| vvar from qpll_bias (V) | 1.039 | 1.005 | 1.055 |
| Power (mW) | 3.77 | 3.35 | 3.88 |

| Same figures from the model | tt | slow | fast |
|---|---|---|---|
| Lowest, highest frequency (GHz) | 4.426, 5.203 | 4.427, 5.298 | 4.424, 5.107 |
| Least overlap (MHz) | 52 | 48 | 54 |
| Largest band step near the window (MHz) | 52 | 56 | 47 |
| Kp (MHz/V) | 728 | 783 | 687 |
| Tail VDS at the DC balance (V) | 0.227 | 0.183 | 0.328 |
| vvar assumed (V) | 1.058 | 1.058 | 1.033 |

The oscillator bench rows vco_low, vco_high and vco_overlap are met on the schematic at all three corners. Kp moves by 4 % and the weakest band's Ki by 1.4 % over the corners on the schematic, less than the model's 13 % and 2 %. The model's tail VDS is taken at the DC balance point, and the oscillating core leaves the tail 0.14 V more.

The band positions and Ki agree within 0.8 %. The schematic swings 18 % more than the model, so the model's tank Rp (174 Ω in band 8) is about 12 % low, and the larger swing flattens the fine varactor further. At the schematic's swing the model gives Kp = 0.640 GHz/V. The remaining 9 % is not resolved. Kp near 0.59 GHz/V is under the model's 0.7 GHz/V floor and well under the 1.0 GHz/V aim, so the proportional trim must run near the top of its range at tt. The mean Ki of the weakest band (142 MHz/V) is also under the 150 MHz/V aim, while the middle band holds 169 MHz/V.

## Known limits

- The varactor loss from the small-signal sweep is scaled by 0.5. The transient check of an earlier design showed a tank Rp of 241 Ω where the full swept loss gives 200 Ω.
- Flicker noise and the noise of vvar itself are not in the phase-noise estimate, so the figure is an estimate of the 1/f² region only.
- The GA reaches the feasible region from some seeds and not from others. The seed in the generator is one that does, and a new model or constraint may need another seed or a longer run.
- The upper half of vint reaches only 0.58 of the largest band step at the slow corner on the schematic, against 0.75, because qpll_bias gives vvar = 1.005 V there where the model assumes 1.058 V. The bias must track the varactor's C-V centre, which stays put from tt to slow, rather than the NMOS threshold, which falls.
- The model's Rp is about 12 % low against the schematic, which makes its swing low and its Kp high.
