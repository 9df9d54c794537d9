# VCO sizing

The core and tank of qpll_vco, and the coil qpll_coil, are sized by a genetic algorithm over sizes that the SG13G2 kit allows. The algorithm works on analytical models fitted to ngspice sweeps of the kit's devices, keeps every design it evaluates, and picks from the optimal and near-optimal designs the one whose proportional and integral gains move least over the three corners. The method follows *Optimization Based Design of LC Voltage Controlled Oscillators*, and the extended Pareto front of *Optimization-Based Design of Nano-CMOS LC-VCOs*. Every figure in this document comes from the model (`python3 -m qpll.vco_sizes`) unless it is marked as schematic.

## Running it

| Command | Make target | Writes |
|---|---|---|
| `python3 -m qpll.sweeps` | `make sweeps` | `qpll/fits/sg13_lv_tt.json`, `sg13_lv_slow.json`, `sg13_lv_fast.json` and the drift ends `sg13_lv_tt_cold.json`, `sg13_lv_tt_hot.json`, `sg13_lv_slow_cold.json`, `sg13_lv_fast_hot.json` (about 15 s) |
| `python3 -m qpll.vco_sizes` | `make vco-sizes` | `spice/qpll_vco_sizes.spice`, `doc/vco_pareto.png`, `build/vco_sizes/front.json`, `near_optimal.md` and `neighbours.md` (about 3.5 minutes on one core) |
| `python3 -m qpll.vco_seeds --jobs N` | `make vco-seeds JOBS=N` | the record *VCO sizing from other seeds* in `doc/vco_seeds.md` (four runs of about 3 to 4 minutes, N at a time) |

The VCO, the coil and qpll_bias (the tail's mirror diode) include the generated sizes file, so you rerun the generator after you change a model, a constraint or the fits, and commit its output. The GA starts from the fixed seed in `qpll/vco_sizes.py`, and `tests/test_vco_sizes.py` checks that a fresh run reproduces the committed sizes file exactly. The generator took 214 s alone on one core, and the test 280 s in a pytest run on the shared machine.

## Models

The sweeps run sg13_lv_nmos and sg13_lv_pmos (2 µm fingers, L of 0.13, 0.18, 0.25, 0.35, 0.5 and 1 µm) at tt 27 °C, ss 125 °C and ff -40 °C with the kit's cornerMOSlv.lib. For the drift at held codes they also run each process at the other end of the temperature range: tt at -40 and 125 °C, ss at -40 °C and ff at 125 °C.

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

The genes index lists of kit-legal values: finger width and count and length of each pair, tail finger width, mirror ratio (32 to 80) and length (the diode has 2 fingers of the tail's width), one varactor length for both varactors, main and fine finger counts (multiples of 4 and 8, so that the cell's split instances keep 2 µm fingers), square coupling MIM sides, bias resistor width and length, bank LSB MIM width and length and switch finger width and count, and the coil's turns, outer diameter and track width. The population is 80 for 100 generations, with binary tournaments on constraint shortfall, Pareto rank and crowding, uniform crossover and step mutation. A local search then evaluates the one- and two-step neighbours of the twelve near-optimal designs with the least gain spread, pass after pass until those twelve stop changing (at most 30 passes).

| Constraint | Corners | Value |
|---|---|---|
| Tail VDS | every | at least 0.15 V (VGS,n + \|VGS,p\| + VDS,tail at most vdd) |
| Pair gm/Id at the rest point | every | at least 10 |
| Start-up, (gm_n + gm_p)/2 against the coil's Rp at the lowest band | every | at least 2.5/Rp |
| Start-up against the whole tank at its lossiest point | every | at least 1.5/Rp |
| Coverage of 4.68 to 4.92 GHz over vint 0.3 to 0.9 V, overlap of neighbouring bands | every | at least 5 MHz overlap |
| Each half of vint against the largest band step near the window | slow | at least 0.75 |
| Band 0 and band 15 at vint = vfine = 0.6 V | tt | at most 4.47 GHz, at least 5.13 GHz |
| Trim code k that the calibration would set in the band nearest 4.8 GHz | every | 12 to 28 |
| Ki peak over vint 0.3 to 0.9 V in that band | every | at most 280 MHz/V |
| Ki mean over vint 0.3 to 0.9 V | tt | at least 150 MHz/V |
| Differential swing | every | 0.5 to 0.9 V peak |
| Drift at held codes from -40 to 125 °C | each process | inside vint's window (margin at least 0) |
| Phase noise at 1 MHz | tt | at most -115 dBc/Hz |

The objectives are phase noise and power at tt and the worst coverage margin over the corners. A feasible design is near-optimal when no other feasible design beats it by more than 0.3 dB, 0.05 mW and 10 MHz in all three objectives at once. Among the near-optimal designs the one with the smallest spread wins, the spread being the larger of (max - min)/typical of Kp and of the mean Ki over the three corners.

## What the loop needs from the oscillator

Three constraints of the first sizing stood for needs of the loop that the loop's own trim already covers, and they fought the phase-noise limit. They are now written as those needs.

**Trim code instead of a Kp window.** The proportional gain of the loop is Kp Ip R, and the calibration trims Ip = k × 7 µA. It forces ptrim 3 (3 × 7 µA across the 4 kΩ filter resistor, ±84 mV on vfine) for one 256-cycle window each way, and k = round(GAIN_TARGET/ΔN) with GAIN_TARGET = 1780, where ΔN is the count difference and a window counts 4096 at 4.8 GHz. Any Kp is therefore covered as long as k lands in its range at every corner. The model takes ΔN from the frequencies at vfine = 0.516 and 0.684 V in the band nearest 4.8 GHz at vint = 0.6 V, as the calibration measures it. On the sizes of the first sizing the controller's cold start chose k = 21, 19 and 21 at tt, slow and fast (model bench, run D), where the model's 1780/ΔN was 18.0, 16.8 and 19.1, so the model's code is scaled by their mean ratio of 1.13. The upper limit of 28 leaves three codes, about 10 % of Kp, under the clamp at 31 for the model's remaining error. The lower limit of 12 keeps one code step under 8.3 %, so that rounding leaves the bandwidth within ±4.2 % of the trim's aim. In Kp this spans about 0.5 to 1.2 GHz/V. The old window, 0.7 to 1.3 GHz/V at tt only, had a floor that the loop does not need, and it was that floor that fought the phase-noise limit, because the noise of the varactor bias resistors rises with Kp squared.

**Ki peak at the loop's zero.** With Kp Ip R trimmed, the zero wz = Ii Ki/(C Kp Ip R) moves in proportion to Ki, because the integral pump (Ii = 100 µA) and C (20 pF) are not trimmed. The plan's margin budget keeps 60° with wz 40 % above its aim and wp 25 % below, so Ki must stay under 1.4 × 200 = 280 MHz/V wherever a lock can land, which is its peak over vint at every corner. The old ceiling of 260 MHz/V at tt alone was tighter than that at tt and did not look at slow, where Ki peaks highest. Its floor of 160 MHz/V is dropped, because a lower Ki lowers the zero and raises the margin, and the band coverage that Ki gives is held by the mean Ki, the overlap, the reach and the held-codes constraints.

**Swing instead of a tail window.** The 2 to 3 mA window stood for power and swing. Power is an objective, and the power row (at most 36 mW at tt) had 21.85 mW in CI run F. The swing must stay under 0.9 V peak at every corner, where the core leaves the current-limited regime, and at least 0.5 V, because qpll_vcobuf switches fully on the 0.58 V peak (schematic) of the slow tank of the first sizing, for which the model gave 0.53 V. The mirror ratio now spans 32 to 80 (1.6 to 4 mA from the 50 µA of ibias_vco), so that the swing and the tail's headroom, not the gene list, bound the current.

**Drift at held codes.** After lock the band and trim are held, so only vint (0.35 to 0.85 V inside the window comparators) can follow the oscillator over temperature. The calibration picks the band whose frequency at vmid (0.6 V) is nearest 4.8 GHz, so the target lies within half a band step of it. For each process the model calibrates at -40 °C and at 125 °C, and with the band held it asks that every target in that half-step span be reached inside vint's window at both ends of the range. The margin is the least frequency left between the span and the band at vint = 0.35 and 0.85 V, and it must not be negative. The supply, passives and coil_q stay those of the sign-off corner, as in the drift bench. The model holds ibias_vco at 50 µA and vvar at the varactor's C-V centre at each temperature, which is what qpll_bias must deliver (*qpll architecture*, Oscillator). The committed bias does not do that yet (drift_window), so this constraint covers the tank's own drift and not the bias lines'. The first sizing meets it with 11 to 15 MHz to spare and misses only the new Ki peak limit at slow (281 MHz/V).

## Chosen design

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| NMOS pair, each | 256 µm (64 × 4 µm), L 0.18 µm | PMOS pair, each | 416 µm (104 × 4 µm), L 0.18 µm |
| Tail | 780 µm (156 × 5 µm), L 0.25 µm | Mirror diode | 10 µm (2 × 5 µm), L 0.25 µm |
| Main varactor, each side | 96 µm (48 × 2 µm), L 0.25 µm | Main coupling MIM | 31 × 31 µm |
| Fine varactor, each side | 288 µm (144 × 2 µm), L 0.25 µm | Fine coupling MIM | 36 × 36 µm |
| Varactor bias rppd | w 2 µm, l 2 µm (about 290 Ω) | Bank LSB MIM | 9 × 5.5 µm |
| Bank LSB switch | 16 µm (4 × 4 µm), L 0.13 µm | Coil | octagonal, 1 turn, d_out 260 µm, 8 µm track, 0.640 nH |

The figures below come from the model (`python3 -m qpll.vco_sizes`, GA seed 7).

| Model figure | tt | slow | fast |
|---|---|---|---|
| Band 0 at vint = vfine = 0.6 V (GHz) | 4.460 | 4.458 | 4.458 |
| Band 15 at vint = vfine = 0.6 V (GHz) | 5.167 | 5.261 | 5.070 |
| Kp (GHz/V) | 0.677 | 0.696 | 0.662 |
| ΔN of the calibration, trim code k scaled to the cold start | 92.7, 21.7 | 94.7, 21.2 | 90.7, 22.2 |
| Ki peak / mean (MHz/V) | 269 / 180 | 277 / 174 | 266 / 183 |
| Tail current (mA) | 3.62 | 3.34 | 3.71 |
| Tail VDS at the DC balance (V) | 0.200 | 0.154 | 0.301 |
| Power (mW) | 4.40 | 3.86 | 4.73 |
| Differential swing (V peak) | 0.61 | 0.52 | 0.66 |
| Start-up ratio against the coil's Rp | 4.46 | 3.27 | 5.55 |
| Phase noise at 1 MHz, of which the bias resistors (dBc/Hz) | -116.0, -121.9 | -113.8, -120.1 | -117.5, -123.6 |
| Held band, drift from -40 to 125 °C at vmid (MHz) | 8, +11.5 | 7, -7.9 | 9, +0.6 |
| Held-codes margin (MHz) | 9.5 | 18.5 | 22.0 |
| Fine varactors on vfine at vrest, both sides (pF) | 1.37 | 1.30 | 1.44 |

Against the first sizing the pick draws 0.6 mA more tail current (power 4.40 against 3.65 mW at tt), has a smaller coil (0.640 against 0.714 nH) and lower Kp (0.677 against 0.728 GHz/V at tt), and its bias resistors are half as large. Its phase noise at tt has 1.0 dB to spare. The fine varactors put 1.37 pF on vfine at vrest where the first sizing put 1.67 pF (model), so the filter's shunt MIM, sized to make 3.3 pF with the varactor, must grow by about 0.3 pF. The tail's headroom at slow (0.154 V at the DC balance) and the swing at slow (0.52 V) are the two constraints that the pick meets most narrowly.

## Front and pick

![Phase noise against power at tt, model](vco_pareto.png)

The figure (model, `python3 -m qpll.vco_sizes`, GA seed 7) shows every feasible design of the run, the near-optimal ones in blue, the front in orange and, in light grey, the designs whose normalised constraint shortfalls sum to under 0.1. Of 11329 designs evaluated, 595 meet every constraint, 221 of them found by the GA itself, and 423 are near-optimal. The table lists the ten near-optimal designs with the least gain spread, each named by the genes in which it differs from the pick (model, same run, `build/vco_sizes/near_optimal.md`). The held-codes margin is the least over the three processes, and k is the scaled trim code.

| Design | PN (dBc/Hz) | Power (mW) | Margin (MHz) | Kp tt/slow/fast (GHz/V) | k tt/slow/fast | Ki mean tt/slow/fast (MHz/V) | Ki peak, most (MHz/V) | Held margin, least (MHz) | Spread | Misses |
|---|---|---|---|---|---|---|---|---|---|---|
| chosen | -115.98 | 4.402 | 220 | 0.677/0.696/0.662 | 21.7/21.2/22.2 | 180/174/183 | 277 | 9.5 | 0.0491 | nothing |
| tail_ratio 76, fine_fingers 136, fine_coupling 39, rvar_width 1, rvar_length 1 | -115.81 | 4.298 | 224 | 0.689/0.708/0.676 | 21.2/20.8/21.6 | 181/175/184 | 279 | 8.8 | 0.0494 | nothing |
| tail_ratio 76, fine_fingers 136, fine_coupling 38, rvar_width 1, rvar_length 1 | -115.87 | 4.298 | 229 | 0.678/0.697/0.664 | 21.6/21.1/22.0 | 182/175/184 | 279 | 9.2 | 0.0495 | nothing |
| fine_coupling 35 | -116.04 | 4.402 | 227 | 0.663/0.682/0.648 | 22.2/21.7/22.7 | 181/175/183 | 277 | 10.1 | 0.0518 | nothing |
| tail_ratio 74, fine_coupling 39, rvar_width 1, rvar_length 1 | -115.60 | 4.194 | 210 | 0.725/0.739/0.713 | 20.2/20.0/20.5 | 180/174/183 | 280 | 6.7 | 0.0525 | nothing |
| tail_ratio 74, fine_coupling 38, rvar_width 1, rvar_length 1 | -115.66 | 4.194 | 216 | 0.713/0.728/0.700 | 20.6/20.3/20.9 | 181/174/184 | 280 | 7.3 | 0.0526 | nothing |
| tail_ratio 74, fine_coupling 37, rvar_width 1, rvar_length 1 | -115.72 | 4.194 | 222 | 0.701/0.715/0.687 | 20.9/20.6/21.4 | 181/175/184 | 280 | 7.7 | 0.0528 | nothing |
| tail_ratio 74, rvar_width 1, rvar_length 1 | -115.79 | 4.194 | 228 | 0.688/0.703/0.673 | 21.4/21.0/21.8 | 182/175/185 | 280 | 8.3 | 0.0529 | nothing |
| tail_ratio 74, fine_fingers 152, rvar_width 1, rvar_length 1 | -115.76 | 4.194 | 211 | 0.706/0.722/0.691 | 20.8/20.5/21.3 | 180/173/183 | 278 | 8.6 | 0.0532 | nothing |
| tail_ratio 74, fine_fingers 152, fine_coupling 34, rvar_width 1, rvar_length 1 | -115.91 | 4.194 | 225 | 0.676/0.692/0.659 | 21.8/21.4/22.4 | 181/174/184 | 278 | 9.1 | 0.0534 | nothing |

The pick has the least spread of the 423, with Kp and the mean Ki each moving by 4.9 % over the corners, against 13 % for Kp in the first sizing. Its lead is small: the next two designs (a mirror ratio of 76, fewer fine-varactor fingers behind a larger coupling MIM, and a narrower and shorter bias resistor) reach 0.0494 and 0.0495 at 0.1 mW less, and the tenth is at 0.0534. These differences are far below the model's error against the schematic, so the pick stands for a region of designs with spreads near 5 % rather than for one exact design. The pick has the second-best phase noise of the ten and, with one other, the largest power.

Its closest one-step neighbours that miss a constraint show what bounds the region (model, same run, `build/vco_sizes/neighbours.md`): a lower mirror ratio or a larger main coupling MIM lifts Ki above 280 MHz/V at slow, and a larger fine coupling MIM, more fine-varactor fingers, a higher mirror ratio or a longer or narrower bias resistor leaves the upper half of vint short of the band step at slow. The misses are named as in the model's constraint list (slow_ki_peak, slow_reach and so on).

| Design | PN (dBc/Hz) | Power (mW) | Margin (MHz) | Kp tt/slow/fast (GHz/V) | k tt/slow/fast | Ki mean tt/slow/fast (MHz/V) | Ki peak, most (MHz/V) | Held margin, least (MHz) | Spread | Misses |
|---|---|---|---|---|---|---|---|---|---|---|
| chosen | -115.98 | 4.402 | 220 | 0.677/0.696/0.662 | 21.7/21.2/22.2 | 180/174/183 | 277 | 9.5 | 0.0491 | nothing |
| tail_ratio 76 | -115.81 | 4.298 | 225 | 0.689/0.704/0.677 | 21.3/21.0/21.7 | 181/175/184 | 280 | 7.9 | 0.0519 | slow_ki_peak |
| main_coupling 32 | -115.95 | 4.402 | 221 | 0.678/0.696/0.664 | 21.7/21.2/22.1 | 183/177/187 | 280 | 10.1 | 0.0539 | slow_ki_peak |
| fine_coupling 38 | -115.85 | 4.402 | 208 | 0.702/0.721/0.690 | 20.9/20.5/21.2 | 179/173/182 | 277 | 8.5 | 0.0490 | slow_reach |
| fine_coupling 37 | -115.91 | 4.402 | 214 | 0.690/0.708/0.676 | 21.3/20.8/21.7 | 180/174/183 | 277 | 9.0 | 0.0490 | slow_reach |
| fine_fingers 160 | -115.78 | 4.402 | 187 | 0.733/0.755/0.714 | 20.1/19.6/20.6 | 182/176/185 | 281 | 9.6 | 0.0557 | slow_ki_peak, slow_reach |
| tail_ratio 80 | -116.14 | 4.505 | 215 | 0.664/0.688/0.648 | 22.1/21.4/22.6 | 179/174/182 | 273 | 11.1 | 0.0597 | slow_reach |
| rvar_length 4 | -116.38 | 4.402 | 203 | 0.606/0.645/0.580 | 24.0/22.7/25.1 | 176/172/178 | 256 | 9.6 | 0.1080 | slow_reach |
| rvar_width 1 | -116.37 | 4.402 | 201 | 0.601/0.642/0.573 | 24.2/22.8/25.3 | 176/172/177 | 254 | 9.0 | 0.1141 | slow_reach |

## Other seeds

`make vco-seeds` reruns the whole method from seeds 1, 2 and 3 beside seed 7 and writes the record *VCO sizing from other seeds* (model, `python3 -m qpll.vco_seeds --jobs 3`, 355 s on three cores). The run from seed 7 reproduces the committed sizes file. No other seed's near-optimal set holds the pick, so all three are recorded as misses, and no near-optimal design is shared with seed 7's set.

| Seed | Feasible from the GA alone | Feasible | Near-optimal | Holds the pick | Its own pick's spread |
|---|---|---|---|---|---|
| 7 | 221 | 595 | 423 | yes | 0.0491 |
| 1 | 169 | 379 | 310 | miss | 0.0378 |
| 2 | 0 | 96 | 96 | miss | 0.0893 |
| 3 | 75 | 311 | 284 | miss | 0.0762 |

In objective space the sets agree better than by design. With the feasible designs of all four runs pooled, 419 of seed 7's 423 near-optimal designs, 300 of seed 1's 310 and all 284 of seed 3's stay near-optimal, so these runs find the same front through different designs. Seed 2's GA reached no feasible design, its local search found a region that the pooled front beats, and none of its 96 stays near-optimal. The pick stays near-optimal in the pool, but seed 1's run found designs with a spread of 0.0378, lower than the pick's 0.0491. The feasible region holds many separate groups of designs of similar spread (they differ in the coil, the pair widths and the bank MIM at once), and a run settles in whichever group its GA reaches. A run from 120 for 150 generations with 24 local-search designs did not join them either (seeds 1 and 3 still reached different groups, 0.0365 and 0.0449, and seed 7 reached no feasible design), so the pick by least spread depends on the seed at the search sizes that fit the test's time.

## Check in ngspice

The oscillator bench (`signoff sim signoff/qpll.toml vco --corner tt`, schematic, 6 min 55 s wall and 20 min of CPU on three cores) ran qpll_vco, qpll_coil and qpll_bias with the pick's sizes over every band at vint of 0.3 to 0.9 V. The slow and fast corners, and the loop, model, drift and other benches on these sizes, have not been run yet. The previous column is CI run F for the rows and CI run D for the other figures, both on the first sizing (schematic).

| Oscillator bench figure at tt | Pick, schematic | Pick, model | First sizing, schematic |
|---|---|---|---|
| Lowest frequency over every band and vint (GHz), row vco_low | 4.513 | 4.420 | 4.521 |
| Highest frequency over every band and vint (GHz), row vco_high | 5.325 | 5.240 | 5.287 |
| Least overlap of neighbouring bands (MHz), row vco_overlap | 51.3 | 54.0 | 50.1 |
| Largest band step (MHz) | 56.9 | 54.5 | |
| Reach of the lower and upper half of vint, as a fraction of that step | 0.87, 0.70 | | 0.85, 0.77 |
| Kp at vfine = 0.6 V, its peak (MHz/V) | 607, 621 | 677 | 708 |
| Ki peak in band 8, Ki mean in the weakest band (MHz/V) | 256, 149 | 269 (band 8) | 270, 144 |
| Voltage of peak Kp, of peak Ki (V) | 0.573, 0.567 | 0.6, by the assumed vvar | 0.58, 0.58 |
| Least tail VDS (V) | 0.399 | 0.200 at the DC balance | 0.41 |
| Core current (mA), largest swing (V peak) | 3.88, 0.70 | 3.62, 0.61 | 3.11 |
| vvar from qpll_bias (V) | 1.013 | 1.058 assumed | |
| Power (mW) | 4.65 | 4.40 | |

The three rows are met at tt. The frequencies sit 1.6 to 2.1 % above the model, as on the first sizing. The schematic swings 15 % more than the model and draws 7 % more core current, and its Kp is 10 % under the model's, where on the first sizing it was 2 % under. qpll_bias gives vvar = 1.013 V against the 1.058 V that the model assumes, so the peaks of Kp and Ki sit near 0.57 V instead of 0.6 V, which flattens both at vrest. With Kp 10 % low the controller's code at tt would be about 24 instead of the model's 21.7, inside the range of 12 to 28. The oscillator draws 0.9 mW more than the first sizing, which the power row (21.85 mW of 36 in run F) has room for.

On the first sizing the model's swing at tt (0.66 V) was about 6 % under the schematic's 0.70 V and its Kp (728 MHz/V) about 2 % over the schematic's 712 MHz/V (CI, vco bench).

## Known limits

- The varactor loss from the small-signal sweep is scaled by 0.5. The transient check of an earlier design showed a tank Rp of 241 Ω where the full swept loss gives 200 Ω.
- Flicker noise and the noise of vvar itself are not in the phase-noise estimate, so the figure is an estimate of the 1/f² region only.
- The pick depends on the seed (see Other seeds). The GA of 80 for 100 generations reaches feasible designs from seeds 7, 1 and 3 but not from seed 2, and a new model or constraint may need a longer run.
- The trim code's scale of 1.13 comes from the cold start on the first sizing. The controller's codes on the pick must be read from the model bench once it is rerun.
- The drift at held codes keeps coil_q, the MIM and rppd values of the sign-off corner at both temperatures, as the drift bench does, so the coil's loss does not change with temperature. It also assumes the bias that the plan asks for (ibias_vco held, vvar at the C-V centre).
- At ss, 1.14 V and -40 °C, the cold end of the slow process, the pick's tail current falls to 1.90 mA and its swing to 0.30 V in the model, because the pairs' gate voltages leave the tail too little headroom. The constraints on headroom and swing hold at the sign-off corners only, and this end enters only through the held-codes margin.
- On the first sizing the upper half of vint reached only 0.58 of the largest band step at the slow corner on the schematic, against 0.75, because qpll_bias gives vvar = 1.005 V there where the model assumes 1.058 V. The bias must track the varactor's C-V centre, which stays put from tt to slow, rather than the NMOS threshold, which falls.
- On the first sizing the model's Rp was about 12 % low against the schematic, which made its swing low and its Kp high.
