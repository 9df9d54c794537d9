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
an output takes about 7 µs to cross its whole swing.

With no clock the detectors stop at static levels and an integrator may rest at a rail. Once the clocks
run, the averages settle within about 0.2 µs and each integrator's current takes the sign of its input.
While every spacing lies within 90 ± 25°, every detector's average is linear in its spacing, every
integrator's current is a monotonic function of its input, and the gain matrix is positive definite, so the
equilibrium is the only point at which all three currents vanish. A loop whose needed correction lies
beyond its actuator's range rests at its swing limit.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ck0, ck90, ck180, ck270 | in | lane phases at the spine ends |
| dly0 | out | mid (vdd/2) for the ck0 actuator |
| dly90, dly180, dly270 | out | integrator outputs to the ck90, ck180 and ck270 actuators |

## Results

Every figure is from the schematic (`benches/qloop.sp`), from the runs
`signoff sim signoff/qpll.toml qloop --corner tt,slow,fast --samples 0` on the committed cell and
`signoff sim signoff/qpll.toml qloop --corner tt --samples 16` for the spread. The bench drives
the four spines through 50 Ω from pulse sources (about 37 ps edges) into 200 fF and four lane loads each,
and loads every dly output with 100 fF.

| Figure | tt | slow | fast |
|---|---|---|---|
| Detector gain, detector 0 (mV/deg) | 3.166 | 3.099 | 3.283 |
| Ideal gain vdd/360 (mV/deg) | 3.333 | 3.167 | 3.500 |
| Integrator Gm (µS) | 29.2 | 23.2 | 37.0 |
| Integrator offset, nominal (mV) | 0.021 | 0.578 | -0.431 |
| Output swing, low limit (V) | 0.053 | 0.077 | 0.050 |
| Output swing, high limit (V) | 1.102 | 1.013 | 1.176 |
| Slew at 100 mV of input (V/µs) | 0.143 | 0.120 | 0.169 |
| Time to slew the whole swing (µs) | 7.3 | 7.8 | 6.6 |
| Integrating capacitor, replica (pF) | 12.60 | 13.86 | 11.34 |
| One loop's unity gain g/2π at Ka = 90 °/V (kHz) | 104 | 74 | 152 |
| Slowest mode's time constant (µs) | 2.59 | 3.67 | 1.77 |
| Averaging pole, lowest of four (MHz) | 6.25 | 5.34 | 7.25 |
| Averaging pole over unity gain | 60 | 73 | 48 |
| Ripple at an integrator input, peak to peak (mV) | 3.58 | 2.93 | 4.26 |
| Load added to each spine (fF) | 7.8 | 7.3 | 8.6 |
| Power from vdd (mW) | 0.047 | 0.045 | 0.050 |
| Power drawn from the spines (mW) | 0.256 | 0.220 | 0.296 |
| Power, total (mW) | 0.303 | 0.265 | 0.346 |
| Rest-point spacing error, largest of four (deg) | 0.072 | 0.227 | 0.291 |

The rest-point error in this table is that of the nominal parts. At slow and fast it comes mostly from the
integrators' nominal offset (+0.58 and -0.43 mV), which is common to the three and moves the two end
spacings by about 1.5 times its value in degrees. At tt with 16 mismatch samples the spread is:

| Figure at tt | One sigma over 16 samples |
|---|---|
| Detector offset less the four's mean, each of the four (deg) | 0.16 to 0.25 |
| Integrator offset, each of the three (mV) | 0.31 to 0.45 (0.09 to 0.14°) |
| Integrator Gm (µS) | 0.24 |
| Rest-point spacing error, each of the four (deg) | 0.21 to 0.25 |

Over the 16 samples the largest of the four rest-point errors is 0.30° on average and 0.57° at most, the
slowest mode's time constant lies between 2.55 and 2.64 µs and the power between 0.300 and 0.308 mW.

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
current has fallen to half of its value at mid.

## Not covered

The loops are not closed in this bench. They are closed in the quad bench, which finds each sample's
equilibrium with qpll_qbuf's actuators in place (`doc/quadrature.md`), but the settling from either rail and
during the band search is not simulated, and the margins above come from an AC run of one integrator, not
from a closed-loop transient. The integrators' mirror nodes settle in about 0.3 µs, so over the quad bench's
nanoseconds an integrator's output current stays near its value at the run's operating point. Mismatch was
run at tt only. The power bench counts qpll_qloop on its own supply. Nothing is drawn.
