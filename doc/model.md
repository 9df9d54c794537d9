# Loop model

The loop model (`qpll/model/`) is an edge-by-edge time-domain model of the PLL, fitted at each corner to runs of
the blocks' schematic netlists. It gives the specification's model rows (phase margin and bandwidth after trim,
integrated jitter, lock time from reset), and it is compared with the transistor settling run on the same phase
step. Every figure it prints is a model figure, and its noise figures are estimates from simulated
sensitivities and device noise.

## Equations

Events are the reference edges at ref_clk, the divided oscillator edges at fb_clk and the PFD reset. Between two
events the pump currents are constant and the filter is solved exactly.

| Net | Equation between events |
|---|---|
| vfine | (Cp + C_fine(vfine)) dvfine/dt = I_prop - (vfine - vrest) / (R + R_out) |
| vint | (C + C_int(vint)) dvint/dt = I_int, or (vmid - vint) / R_preset while int_preset is high |
| phase | dθ/dt = f(band, vint, vfine), in oscillator cycles |

C_fine and C_int are the varactors' capacitance on each net, taken at the value the net has when the interval
starts. R_out is the vrest buffer's output resistance. The oscillator phase is integrated by Gauss-Legendre
quadrature over the exact voltages, and a feedback edge comes the divider delay after θ passes the next
multiple of 32 counted from the release of div_rst. The PFD is tri-state: the reference edge sets up, the
feedback edge sets dn, and both clear one reset pulse after the later of the two.

While a pulse is on, each pump drives its static current. At the reset the rest of its fitted charge for that
cycle is added, so that the charge a cycle equals the table measured on the transistor pumps at the same phase
error. The table matters because the pumps' charge is not linear in the error. At tt the proportional pump
delivers about 167 µA of incremental current around zero error and about 143 µA (its static value) beyond
20 ps, and both pumps put a charge of their own on the nets at zero error.

The oscillator's frequency in band b is

    f = f_b + [P_int(vint - 0.6) + P_fine(vfine - 0.6)] (f_b / f_fit)^3

where f_b is the band's measured centre, and P_int and P_fine are cubics through zero fitted to the tuning
points of the fit band (the band nearest 4.8 GHz). The cube scales the tuning gains to the other bands, because
f = 1 / (2π √(LC)) makes df/dC proportional to f³ for the same varactor change.

## Fit

The `model` bench (`python3 benches/loop.py model`, every block as a cell) makes these runs at its corner and
writes them to `fit.json` in its run folder.

| Parameter | Run |
|---|---|
| band centres | qpll_vco with its coil, qpll_bias and the qpll_vcobuf load, every band at vint = vfine = 0.6 V |
| tuning of the fit band | the same at vint 0.3 to 0.9 V and vfine 0.4 to 0.8 V |
| varactor capacitance | 1 MHz AC runs of qpll_vco from 0.3 to 0.9 V on each control net |
| static pump currents | one run of eleven operating points of both pumps on the bias cell, each with cal_up or cal_dn and one ptrim bit set, altered between them |
| charge table | qpll_pfd driving both pumps on the bias cell, its inputs driven as in the IP (qpll_refbuf on ref_clk, qpll_div16 clocked from a 2.4 GHz tap on fb_clk, 50 fF of wire on each), in two transients side by side whose reference steps the error through -150, -60, -20 and 0 ps, and +20, +60 and +150 ps, four cycles each after three at zero, the last two of each averaged; at tt the table came within 1.1% (proportional) and 0.07 fC (integral) of the earlier eight-cycle runs at one error each (model bench with signoff sim at tt, schematic, on the cells of commit b887dca) |
| reset pulse | the up pulse width in the same run's zero-error cycles |
| preset switch | an operating point of the same run with int_preset high and vint 50 mV from vmid |
| R, Cp, C | operating point and AC admittance of qpll_filter |
| vrest buffer | AC output impedance of qpll_bias at 1 MHz, loaded as in the IP |
| delays | the reference latency into qpll_pfd, and div16's delay from a run of qpll_refbuf, qpll_div16 and qpll_pfd on the top level's wire loads |
| bias settling | the latest settling of qpll_bias's outputs in a power-up run of its own, loaded and driven as in the bias bench's power-up case: pd released 20 µs after a 1 µs supply ramp, fast_start as qpll_ctrl drives it |
| window thresholds | vwin_lo and vwin_hi from the bias cell |
| noise sources | see Jitter |

`make fits` writes the fit of every corner to `tests/cases/fit_tt.json`, `fit_slow.json` and `fit_fast.json`,
which the logic bench uses, because that bench has no corner of its own.

## Loop after trim

The model bench starts the controller `qpll_ctrl` from reset in Icarus under cocotb around the model, through
the bias start, band search and gain trim, and runs it to 40 µs (`qpll/model/cold_start.py`,
`tb/test_cold_start.py`). It prints the time from reset release to `locked` as lock_us, and the band and code it
chose. The oscillator of the model is silent until the bias bench's power-up case at the same corner has settled
every bias output within 1 mV (1 % for the pump current). The cold bench (`benches/loop.py cold`) runs the same
cold start around a model fitted at ss, 1.14 V and -40 °C, where the bias comes up last, to 60 µs so that a late
lock is timed (project rows cold_lock and cold_cal_error). The linearised loop at that band and code is

    G(s) = [I_p Kp Z_fine(s) + I_i Ki Z_int(s)] e^(-s T/2) / (s N)

with Z_fine = 1 / (s C_fine_total + 1 / (R + R_out)), Z_int = 1 / (s C_int_total), I_p and I_i the slopes of the
charge tables across zero error, Kp and Ki the slopes of the tuning at vrest and at the lock voltage, and half a
reference period of delay for the detector's sampling. bw_mhz is the open-loop unity-gain frequency and pm_deg
the phase margin there. The closed-loop -3 dB frequency is printed beside them.

The bench also prints the bandwidth one trim code below and above the chosen one (bw_code_below_mhz,
bw_code_above_mhz), the bandwidth with the pumps' static currents in place of their small-signal slopes
(bw_static_mhz), and the ratio of the two proportional currents (prop_gain_ratio). The trim measures the static
currents, so that ratio sets where the bandwidth lands after trim. int_up_ua and int_dn_ua are the integral
pump's currents from the ends of its charge table.

The case with the codes held at the other end of the temperature range is the `drift_held` bench's
(`doc/drift.md`), which no row reads and sign-off does not run.

## Jitter

Each source is simulated at its corner (`qpll/model/device_noise.py`, `qpll/model/isf.py`) and shaped by the
loop to the phase at the oscillator. The integral from 10 kHz to 75 MHz gives jitter_ps, and the bench prints each
source's share and writes `phase_noise.png`.

| Source | How it is found | Shaping |
|---|---|---|
| oscillator devices | impulse sensitivity from 20 kicks of 10 fC in one transient, and `.noise` with the tank held at 16 points of its cycle | 1 / (1 + G) |
| tail and vvar lines | `.noise` of qpll_bias times the oscillator's pushing, measured by moving each line | 1 / (1 + G) |
| filter resistor, vrest buffer | `.noise` of qpll_filter and qpll_bias at vfine | Z_fine / (R + R_out) · 2π Kp / s / (1 + G) |
| pumps | `.noise` of each pump on, off and with both switches on, averaged over the reset pulse | Z · 2π K / s / (1 + G) |
| refbuf, PFD, div16 | `.noise` at each stage's switching point over its slew, white per edge | 2π f_vco G / (1 + G) |
| vcobuf, qdiv, qbuf | the same, after the loop | 2π f_vco |

ngspice has no periodic noise analysis and its devices are silent in transient, so these are estimates. They
leave out correlations between sources, for example the shared bias noise of the two pumps.

![Phase noise by source at tt](phase_noise.png)

## Agreement with the transistors

The `loop` bench runs the same block fits, then the settling run (transistor bias, PFD, pumps, filter and window
comparator around the fitted oscillator and dividers), and runs the model from the same start: vint at its lock
voltage, vfine at vrest and the first feedback edge at the settling run's first error. step_error_pct is the
largest difference of the two error sequences over the run's reference cycles, as a share of the first error.
On the tt settling run of the loop bench, doubling Kp in the model gives 59% and doubling the proportional
pump's current gives 28%, so either slip fails the specification's 20%.

## Results

The figures below are from one `signoff sim signoff/qpll.toml model --corner NAME` run at each corner on commit
81acf1e (model, fitted to the schematic netlists; the jitter is an estimate from simulated sensitivities and
device noise).

| Figure | tt | slow | fast |
|---|---|---|---|
| pm_deg (row loop_pm, at least 55) | 62.43 | 64.77 | 60.22 |
| bw_mhz (row loop_bw, 1.4 to 2.8) | 2.20 | 2.02 | 2.36 |
| closed-loop -3 dB (MHz) | 3.42 | 3.10 | 3.70 |
| jitter_ps (row jitter, at most 1.5; stretch 1.2) | 0.649 | 0.545 | 0.705 |
| lock_us (row lock_time, at most 40) | 22.147 | 22.147 | 22.147 |
| band and trim code chosen by the cold start | 6, 21 | 5, 20 | 7, 20 |
| largest jitter sources (share of the variance) | tail line 71.8 %, div16 11.4 %, filter R 4.8 % | div16 39.7 %, tail line 22.0 %, filter R 11.9 %, proportional pump 9.3 % | tail line 83.3 %, div16 5.4 %, tail 3.9 % |
| oscillator phase noise at 1 MHz, free running (dBc/Hz) | -97.7 | -104.9 | -94.2 |
| CPU time of the bench (s) | 1443 | 1391 | 1177 |

Every row of the model is met at every corner. The cold start takes the same 3323 reference cycles at each
corner, because the controller's sequence has fixed windows and the search and gain steps end in the same
number of windows.

The tail gate line was the largest source at tt and fast in the runs above. Since the tail current comes from
the pump reference behind a 50 kHz filter (1.95 to 2.02 nV/√Hz at 1 MHz on the line, bias bench), CI run K
(commit a1dd303, model) gives a jitter of 0.377, 0.501 and 0.370 ps at tt, slow and fast, with div16 the largest
source at tt (34.3 %) and slow (50.5 %) and the tail line at fast (37.9 %, through 4.53 GHz/V of pushing). The
free-running estimate of the oscillator's phase noise at 1 MHz is -105.2, -111.5 and -101.3 dBc/Hz there, still
short of the plan's -115 dBc/Hz (listed in `signoff/pending`).

One planted fault is aimed at the model rows. One unit of C labelled vfine instead of vint
(`tests/faults/cint_unit_on_vfine.patch`) fails loop_pm at every corner, with 48.34, 47.79 and 48.49° in CI run K
(commit a1dd303, model fitted to the schematic). It is the only fault on the model bench, because a fault reruns
its row's bench at each of the row's corners, and it is judged on loop_pm_typical, a row of the project's
configuration that holds the same figure at tt alone (48.35° in CI runs U and V), where on loop_pm its three
corners took 88 CPU minutes in CI run S. The integral pump's doubled output stack (`tests/faults/cp_int_double_output.patch`)
also lowers the margin, to 52.09, 53.79 and 51.38° in the same run, but it is aimed at the cp_int bench's row
cp_int_up. That row and cp_int_down hold the pump's up and down currents inside 60 to 140 µA, and the doubled
current (about 200 µA) leaves both at every corner, as the patch's first lines give. Note that the model's fit
reads the pump on the bias cell (106 and 104 µA at tt, about 91 and 88 at slow and 123 and 121 at fast, up and
down, in the CI run of commit b887dca), while the cp_int bench feeds it an ideal 10 µA reference and reads 99.2 to
101.0 µA at every corner (`signoff sim` of the cp_int bench on commit 1489615, schematic).

## Running it

    make model

runs the model bench at typical and copies its phase-noise plot to `doc/phase_noise.png`. At another corner use
`signoff sim signoff/qpll.toml model --corner NAME`. `make fits` refreshes the corner fits for the logic bench.
