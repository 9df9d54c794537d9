# Quadrature spacing loops

qpll_qloop holds the spacing of the four lane phases at the spine ends. Four spacing detectors watch ck0,
ck90, ck180 and ck270, an RC averages each detector, and three integrators drive the delay controls of
qpll_qbuf so that adjacent averages are equal. Raising a dly voltage advances that phase, by about 90° per
volt near mid at tt and 72° per volt at slow and fast (the quad bench's actuator gains). dly0 is held at mid, so the four actuators share their mid delay and supply sensitivity, and only
ck90, ck180 and ck270 move. The cell has no enable and no code: it runs whenever vdd is up.

## Detectors

Detector k is high from the rising edge of phase k to the rising edge of the next phase (d0 = ck0 and not
ck90, round the four), so its average is that spacing as a share of the period whenever both duties lie
between 25 and 75 %. Each is a single stage. A PMOS passes the earlier phase to the output while the later
phase is low, and an NMOS about twice as strong pulls the output down on the later phase's rising edge. The
rising output edge therefore follows the spine itself and the falling edge comes from one device, which
keeps the detector's own timing mismatch near 0.3 ps one sigma. Both devices are split in two at 0.2 µm.
A gate detector with three stages was tried first and was four times worse (see the failure note on the
slow gate detector).

Note that the detector charges its output from the earlier spine, so most of its power is drawn from
qpll_qbuf's supply, and each spine carries about 8 fF more than the bare spine (two detectors). The
detectors read about 3.16 mV/deg at tt against the ideal vdd/360, and their pulses are about 29° shorter
than the spacing. Both are common to the four detectors and cancel in the loops, because only the
differences of adjacent averages are integrated.

## Averaging and integrators

Each detector output (d0 to d3) drives a 30 kΩ rppd into its averaging node (avg0 to avg3). avg1 and avg2
carry two input pairs and a 0.2 pF cap_cmim, avg0 and avg3 one pair and 0.5 pF, so that the four poles lie
together near 6 MHz.

The three integrators are gm-C stages. The PMOS input pair (4 x 20/2 µm a side) works in weak inversion,
the NMOS mirrors (4 x 3/24 µm) are strongly inverted so that their gm is low against the pair's, and the
PMOS mirror (4 x 1.25/15 µm) keeps its diode near vdd/2 so that the two NMOS mirrors cancel their drain
voltage error with the output at mid. Each tail (4/6 µm) carries a third of the bias diode's current. The
integrating capacitor is a 12.6 pF cap_cmim on the output node, which is the dly port itself.

| Integrator | Input | Output node | Rises while |
|---|---|---|---|
| ck90 | avg0 - avg1 | dly90 | avg0 > avg1 (ck90 late) |
| ck180 | avg1 - avg2 | dly180 | avg1 > avg2 |
| ck270 | avg2 - avg3 | dly270 | avg2 > avg3 |

The integrators' output nodes are dly90, dly180 and dly270, and the averaging nodes are avg0 to avg3. A bench
that presets the loops by `.ic` sets `v(xNAME.avg0)` to `v(xNAME.avg3)` and the three dly nets.

The tails come from a constant-gm core (a PMOS mirror over an NMOS diode and an eight times wider NMOS on
an rppd), so the pairs' Gm follows the resistor rather than the temperature. An rppd start-up pulls the
core's PMOS gate down until the NMOS diode is up and is then turned off. dly0 comes from two equal rppd from
vdd with 12.6 pF, the integrators' own capacitance, because the actuators' channel charge ripples each control
line by a few millivolts a cycle, and with 1 pF ck0's line rippled so much more than the others that the
loops-open spacing at tt moved by 0.5° (quad bench without mismatch, 0.61° against 0.077° with 6.3 pF).

## Low clamp

At slow, qpll_qbuf's inverter chain stops toggling when a dly line is near 0.25 to 0.3 V, while the
integrators swing down to about 0.08 V, so a loop could drive its line low and stop a lane clock. Each of
dly90, dly180 and dly270 therefore carries a low clamp. The range the loops need reaches down to about
0.46 V at slow (11° of retard), and at tt and fast lower lines are harmless.

A sense NMOS (0.5/3 µm) has its gate on the line and its source at vss, and a PMOS (1/4 µm, an eighth of
the bias diode, about 0.8 µA) from pbias loads its drain, the clamp's gate node. While the line is above
the sense device's gate voltage at that current, the gate node sits near vss and an NMOS follower
(2/0.5 µm) from vdd to the line is off, with about -0.4 V of Vgs at 0.46 V. When the line falls to that level, the gate
node rises and the follower sources whatever the integrator sinks. The sense device is strongly inverted,
and its current follows the constant-gm bias, which rises with temperature, so the level is highest at
slow. A 1 MΩ rhigh in series with 31 fF on the gate node damps the local loop of the line's 12.6 pF and
the gate node. Without it the line rang for about 1 µs after each catch (see the failure note on the
ringing clamp).

| Device (each line) | Size | Use |
|---|---|---|
| MCLAMPn_SENSE | 0.5/3 µm NMOS | sets the level with its Vgs at the load's current |
| MCLAMPn_LOAD | 1/4 µm PMOS on pbias | about 0.8 µA into the gate node |
| MCLAMPn_FOLLOW | 2/0.5 µm NMOS | sources the integrator's sink current at the level |
| RCLAMPn | rhigh 0.5/310 µm, 1 MΩ | proportional step on the gate node |
| CCLAMPn | cap_cmim 4.5/4.5 µm, 31 fF | integrating capacitor of the gate node |

The three clamps draw about 3 µW from vdd. Their figures are in the results below.

## Dynamics

Each actuator moves two detectors, so the loops' gain matrix is [[2,-1,0],[-1,2,-1],[0,-1,2]] times one
loop's gain g = Kd Ka Gm / C. The bench takes Kd from the detectors' measured gain, Ka as 90 °/V (the
actuator's gain near mid at tt), Gm from its operating points and C from a replica of the integrating
capacitor plus the 100 fF load. The slowest mode is 0.59 g, so a 12° error settles to 0.05° in about 5.5
time constants.

The integrator's own poles lie where its long mirrors put them, below 1 MHz, so the fastest mode (3.41 g)
sets the stability. An AC run of one integrator at tt, its output held near mid by a feedback that is open
above a millihertz, gave its transfer from avg0 to dly90. Multiplied by Kd Ka and the averaging pole
(6.2 MHz), and by each mode's factor, it gives these crossovers and margins (a scratch deck, not kept in
the project):

| Kd Ka | Slowest mode | Middle mode | Fastest mode |
|---|---|---|---|
| 0.214 (Ka 68 °/V) | 45 kHz, 87° | 141 kHz, 73° | 224 kHz, 62° |
| 0.285 (Ka 90 °/V) | 56 kHz, 85° | 178 kHz, 68° | 316 kHz, 51° |
| 0.456 (Ka 144 °/V) | 89 kHz, 80° | 282 kHz, 55° | 447 kHz, 37° |

The first cut had three times the tail current and half the capacitance. With the actuator's real gain its
fastest mode had 15° of margin at tt, because the actuator gives three times the 30 °/V the cell was first
sized for (see the failure note on the loops' margin). The tail's third halves the integrator's slew, so
an output takes about 5 µs to cross from its clamp to its high limit.

With no clock the detectors stop at static levels and an integrator may rest at a rail. Once the clocks
run, the averages settle within about 0.2 µs and each integrator's current takes the sign of its input.
While every spacing lies within 90 ± 25°, every detector's average is linear in its spacing, every
integrator's current is a monotonic function of its input, and the gain matrix is positive definite, so the
equilibrium is the only point at which all three currents vanish. A loop whose needed correction lies
beyond its actuator's range rests at its clamp or at its high swing limit.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ck0, ck90, ck180, ck270 | in | lane phases at the spine ends |
| dly0 | out | mid (vdd/2) for the ck0 actuator |
| dly90, dly180, dly270 | out | integrator outputs to the ck90, ck180 and ck270 actuators |

## Results

Every figure is from the schematic (`benches/qloop.sp`), from the runs
`signoff sim signoff/qpll.toml qloop --corner tt,slow,fast --samples 0` and
`signoff sim signoff/qpll.toml qloop --corner tt --samples 16` for the spread, with the clamps in place. The bench drives
the four spines through 50 Ω from pulse sources (about 37 ps edges) into 200 fF and four lane loads each,
and loads every dly output with 100 fF.

| Figure | tt | slow | fast |
|---|---|---|---|
| Detector gain, detector 0 (mV/deg) | 3.166 | 3.099 | 3.283 |
| Ideal gain vdd/360 (mV/deg) | 3.333 | 3.167 | 3.500 |
| Integrator Gm (µS) | 29.2 | 23.2 | 37.0 |
| Integrator offset, nominal (mV) | 0.022 | 0.578 | -0.429 |
| Integrator's own swing, low limit (V) | 0.052 | 0.077 | 0.050 |
| Output swing, high limit (V) | 1.102 | 1.013 | 1.176 |
| Clamp level, integrator's whole sink (V) | 0.381 | 0.411 | 0.349 |
| Lowest line while the clamp catches it (V) | 0.358 | 0.386 | 0.328 |
| Settling to 2 mV after the catch (µs) | 0.35 | 0.50 | 0.21 |
| Ringing over the catch's last 2 µs, peak to peak (µV) | 4.4 | 9.7 | 2.6 |
| Clamp current into a line at 0.46 V (pA) | 0.0003 | 0.46 | <0.001 |
| Clamp current into a line at mid (pA) | <0.001 | 0.004 | <0.001 |
| Slew at 100 mV of input (V/µs) | 0.143 | 0.120 | 0.169 |
| Time to slew from the clamp to the high limit (µs) | 5.0 | 5.0 | 4.9 |
| Integrating capacitor, replica (pF) | 12.60 | 13.86 | 11.34 |
| One loop's unity gain g/2π at Ka = 90 °/V (kHz) | 104 | 74 | 152 |
| Slowest mode's time constant (µs) | 2.59 | 3.67 | 1.77 |
| Averaging pole, lowest of four (MHz) | 6.25 | 5.34 | 7.25 |
| Averaging pole over unity gain | 60 | 73 | 48 |
| Ripple at an integrator input, peak to peak (mV) | 3.58 | 2.93 | 4.26 |
| Load added to each spine (fF) | 7.8 | 7.3 | 8.6 |
| Power from vdd (mW) | 0.050 | 0.048 | 0.054 |
| Power drawn from the spines (mW) | 0.256 | 0.220 | 0.296 |
| Power, total (mW) | 0.306 | 0.268 | 0.349 |
| Rest-point spacing error, largest of four (deg) | 0.072 | 0.227 | 0.291 |

The three lines give the same clamp figures to within 0.1 mV. The clamp's current at 0.46 V is at most
0.46 pA (slow), against the 1 nA that would move a loop's rest by 0.03 mV of input. The clamps left the
integrators' Gm unchanged and moved their nominal offsets by at most 2 µV (before: 0.021, 0.578 and
-0.431 mV at tt, slow and fast, from the same command on commit 8743f28).

The rest-point error in this table is that of the nominal parts. At slow and fast it comes mostly from the
integrators' nominal offset (+0.58 and -0.43 mV), which is common to the three and moves the two end
spacings by about 1.5 times its value in degrees. At tt with 16 mismatch samples the spread is:

| Figure at tt | One sigma over 16 samples |
|---|---|
| Detector offset less the four's mean, each of the four (deg) | 0.16 to 0.25 |
| Integrator offset, each of the three (mV) | 0.31 to 0.45 (0.09 to 0.14°) |
| Integrator Gm (µS) | 0.24 to 0.32 |
| Rest-point spacing error, each of the four (deg) | 0.21 to 0.25 |
| Clamp level, each of the three (mV) | 3.0 to 4.0 |

Over the 16 samples the largest of the four rest-point errors is 0.30° on average and 0.57° at most, the
slowest mode's time constant lies between 2.55 and 2.64 µs and the power between 0.303 and 0.311 mW. The
clamp levels lie between 0.372 and 0.390 V, the lowest line during a catch is 0.350 V, and the clamp's
current at 0.46 V stays below 0.001 pA. Mismatch was not run at slow, where the nominal level of 0.411 V
less three times the tt spread still leaves the level near 0.40 V.

The loops' own mismatch is combined in each sample by solving its rest point. Each loop holds
avg(i-1) - avg(i) at its integrator's offset os(i), each detector reads its spacing plus its own offset
e(k), and the four spacings close the period. The spacing errors are then

    x0 = mean(e) - e0 + (3 os1 + 2 os2 + os3) / 4
    x3 = mean(e) - e3 - (os1 + 2 os2 + 3 os3) / 4

and x1 and x2 likewise, so an end spacing has 0.75 times the detectors' variance plus 0.875 times the
integrators'. With 0.27° and 0.11° one sigma that gives 0.26°, which agrees with the 0.21 to 0.25° that the
16 samples show directly.

## Running the bench

You run the bench at one corner with

    signoff sim signoff/qpll.toml qloop --corner tt

and the mismatch spread with `--samples 16`. The deck first measures the replica capacitor, then runs two
transients of eight whole periods after 2 ns, one at equal spacings and one at 84, 96, 84 and 96°. Each
detector's average is taken directly at its output over the eight periods. The averaging nodes start 10 mV
above the ideal average, and their relaxation between the first and the last two periods gives the
averaging pole. The integrators are then measured in operating points with the averaging nodes set by
`.ic` at the detectors' mean average, plus and minus 1 mV for Gm and offset, and with 100 mV of input while
the outputs are held at stepped voltages towards each rail for the swing. The outputs are held through 1 Ω
from bench sources, because a branch current into an `.ic` node reads only to about a microampere (see the
failure note on the bench's branch current). A swing limit is the output voltage at which the integrator's
current has fallen to half of its value at mid. The clamp's follower current, read in the follower's model
instance, is taken off the held current, so the swing limits are the integrators' own, and the same
reading gives the clamp's current with the lines held at 0.46 V and at mid.

The holds are conductances scaled by a control source, so that the last part of the deck can let the
lines go. For each line in turn the spines (the reference spine too) are stopped with the detector after
that line's phase high, so that the integrator sinks its whole current, and the line is let go from mid
at 0.2 µs. The 6 µs transient gives the clamp level (the mean of the last microsecond), the lowest line
during the catch, the settling to 2 mV from the line's first pass 2 mV above its level, and the peak to
peak over the last 2 µs. The transient alters the phase sources, so it runs after every other part.

## Start from either rail

When the loops start, every line can sit at its clamp or near the top of its swing, and during the band search
the clock runs at other frequencies. `benches/quad_start.sp` checks that in this state every loop's integrator
pushes its line towards the equilibrium and the clock path keeps toggling, so that no wrong resting state lies
near the rails. It is a short full-size run of the initial slope (12 ns), not of the settling, and the settling
from the rails, which takes microseconds, is not simulated.

The deck drives qpll_vcobuf from an ideal differential tank at fclk, with the oscillator model's differential
peak at the corner (0.61, 0.52 and 0.66 V at tt, slow and fast), and has qpll_qdiv, qpll_qbuf, the spines, the
sixteen lane loads and the taps of the quad bench, and xloop. The three lines start at 0.40 V (rail 0) or at
vdd - 0.15 V (rail 1) and are let go after 1 ps. The averaging nodes are held, and moved between windows of two
ck0 periods to where each equals its detector's average, because their own pole is longer than the run. The
final window is the last two whole ck0 periods. Because the integrators' mirrors take about 0.3 µs, the
current of each line comes from an operating point with the nodes at these averages and the lines held at
their start through 1 kΩ, less the clamp follower's current. The slope is that current over 12.8 pF.

A loop moves towards the equilibrium when its line's slope has the sign of its phase's lag behind its place
after ck0 (ck0 is held by dly0 at mid, and raising a line advances its phase, so the equilibrium lies above a
line whose phase lags). A phase within 0.5° of its place needs no direction, and a line that holds (less than
1 mV/µs) is accepted only where its equilibrium lies beyond the rail it starts at. The inputs are
avg(k-1) - avg(k) at the settled averages, and the chain toggles when every phase gives at least
floor(2 fclk × 4 ns) - 1 rising edges in the last 4 ns.

| Corner | Clock (GHz) | Lines start at (V) | Spacings ck0, ck90, ck180, ck270 (°) | Inputs 90, 180, 270 (mV) | Slopes 90, 180, 270 (mV/µs) | Directions | Towards equilibrium | ck0 edges in the last 4 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 4.5 | 0.403 | 109.6, 90.1, 89.8, 70.5 | +71.5, +1.1, +80.9 | +125, +6, +132 | up, up, up | all three | 9 |
| tt | 4.5 | 1.050 | 74.5, 90.3, 89.8, 105.3 | -63.4, +1.9, -57.9 | -125, -14, -118 | down, down, down | all three | 9 |
| tt | 4.8 | 0.403 | 110.3, 90.0, 89.7, 70.0 | +75.6, +1.1, +90.1 | +128, +6, +138 | up, up, up | all three | 10 |
| tt | 4.8 | 1.050 | 74.2, 90.3, 89.8, 105.8 | -68.9, +2.0, -60.4 | -131, -14, -121 | down, down, down | all three | 10 |
| tt | 5.3 | 0.402 | 110.7, 90.0, 89.7, 69.6 | +82.2, +1.2, +105.4 | +133, +6, +145 | up, up, up | all three | 11 |
| tt | 5.3 | 1.050 | 74.2, 90.2, 89.7, 105.8 | -79.0, +2.1, -63.6 | -140, -13, -125 | down, down, down | all three | 11 |
| slow | 4.5 | 0.414 | 106.4, 90.0, 89.3, 74.4 | +81.4, +3.5, +79.9 | +119, +8, +117 | up, up, up | all three | 9 |
| slow | 4.5 | 0.989 | 75.8, 90.1, 89.6, 104.5 | -80.9, +3.3, -68.9 | -128, -21, -117 | down, down, down | all three | 9 |
| slow | 4.8 | 0.414 | 105.7, 89.7, 89.0, 75.5 | +89.7, +4.1, +62.4 | +126, +9, +99 | up, up, up | all three | 10 |
| slow | 4.8 | 0.989 | 77.4, 90.0, 89.5, 103.2 | -70.7, +3.1, -68.7 | -119, -21, -117 | down, down, down | all three | 10 |
| slow | 5.3 | 0.414 | 76.1, 85.9, 86.5, 111.6 | -3.8, +0.1, -121.0 | -5, +1, -143 | down, up, down | no (180) | 11 |
| slow | 5.3 | 0.989 | 85.0, 89.6, 89.3, 96.2 | -25.9, +2.0, -15.9 | -63, -23, -49 | down, down, down | all three | 11 |
| fast | 4.5 | 0.404 | 107.4, 90.1, 90.0, 72.5 | +64.3, +0.5, +68.7 | +134, +7, +138 | up, up, up | all three | 9 |
| fast | 4.5 | 1.110 | 75.8, 90.2, 90.0, 104.0 | -56.1, +0.7, -53.4 | -133, -11, -130 | down, down, down | all three | 9 |
| fast | 4.8 | 0.404 | 108.5, 90.1, 90.0, 71.4 | +68.9, +0.5, +73.6 | +138, +7, +142 | up, up, up | all three | 9 |
| fast | 4.8 | 1.110 | 74.9, 90.2, 90.0, 104.8 | -60.0, +0.9, -57.1 | -138, -11, -134 | down, down, down | all three | 9 |
| fast | 5.3 | 0.404 | 110.2, 90.1, 90.0, 69.7 | +76.1, +0.5, +81.7 | +143, +7, +146 | up, up, up | all three | 11 |
| fast | 5.3 | 1.110 | 73.6, 90.3, 90.0, 106.2 | -66.2, +1.2, -62.8 | -144, -10, -141 | down, down, down | all three | 11 |

At slow and rail 0 the clamps (0.411 V) lift the lines to 0.414 V within the run, and the held lines draw
6.4 to 8.5 µA from the followers, which is taken off. In every case but one, all three phases lag by 14 to
21° at rail 0 and lead by 5 to 16° at rail 1, the end loops move at 49 to 146 mV/µs and the middle loop,
whose input is only 0.5 to 4.1 mV because the three phases start offset alike, moves the same way at 6 to
23 mV/µs. At rail 1 the middle integrator falls although its input is positive, because its output sinks 0.13 to 0.29 µA
near the top of its swing, which is the right way there.

The case that fails is slow at 5.3 GHz from rail 0. The chain toggles (11 ck0 edges in the last 4 ns), but
d0, d1 and d2 read about 0 V, so their pulses vanish, and the spacings read 76.1, 85.9, 86.5 and 111.6°, the
opposite sign of the lag seen at 4.5 and 4.8 GHz. The ck90 and ck270 loops push their lines into the clamp,
and the ck180 loop, with no input, drifts up at 1.5 mV/µs, which is only its offset. With three of the four
detectors dead, this is a candidate for a resting state at the clamp (see the failure note on the start at
slow and 5.3 GHz). Note that 5.3 GHz lies just above band 15 of the model at slow (5.26 GHz).

The 17 other cases come from `make quad-start`, which runs
`signoff sim signoff/qpll.toml quad_start --corner tt,slow,fast --samples 0 --at rail=0,1 --at fclk=4.5e9,4.8e9,5.3e9`
on commit 8743f28 with the clamp and the deck of this page added, which the commit after it holds unchanged. In that run the slow 5.3 GHz rail 0 case
missed a ck270 edge in its first window (3.5 ns), which then stopped the deck. The deck now passes over a
window that misses an edge and judges only the final one, and that case was run again with
`signoff sim signoff/qpll.toml quad_start --corner slow --samples 0 --at rail=0 --at fclk=5.3e9`. The other
17 runs have no window that misses an edge, so the change leaves them alone. Each run takes about 2 CPU
minutes, and the 18 took 41 CPU minutes.

## Not covered

The loops are not closed in this bench, and the clamp is caught by a line falling at the integrator's
slew from mid, not by the loops at start-up. They are closed in the quad bench, which finds each sample's
equilibrium with qpll_qbuf's actuators in place (`doc/quadrature.md`). The start bench above shows only the
first 12 ns from a rail. The settling from either rail and during the band search is not simulated, and the
margins above come from an AC run of one integrator, not
from a closed-loop transient. The integrators' mirror nodes settle in about 0.3 µs, so over the quad bench's
nanoseconds an integrator's output current stays near its value at the run's operating point. Mismatch was
run at tt only. The power bench counts qpll_qloop on its own supply. Nothing is drawn.
