# Lock runs

The loop is simulated twice from the same start: once on behavioural blocks, as the reference for the model, and once with every analog block as transistors. Both start from preset codes and voltages with the feedback edge about 125 ps late at the PFD, and both report the same two figures, measured on the PFD inputs (ref_clk and fb_clk).

| Figure | Meaning |
|---|---|
| initial_error_ps | PFD phase error at the first reference edge of the run, positive when fb_clk lags ref_clk |
| phase_error_ps | largest absolute PFD phase error over the last ten reference cycles |

Edges are the rising crossings of vdd/2, interpolated linearly, and each reference edge is paired with the nearest feedback edge. The extraction (`qpll/lockfig.py`) raises an error when there are fewer than eleven reference edges or when a pairing is ambiguous, so that a slipped or missing cycle never yields a number.

## Behavioural run

`benches/loop_behavioural.sp` is a plain ngspice deck that needs no PDK. Run it with

    ngspice -b benches/loop_behavioural.sp

The oscillator integrates its frequency offset into a phase node (Kp 1.0 GHz/V on vfine, Ki 200 MHz/V on vint), the divide-by-32 is a function of that phase, and the tri-state PFD is two set-reset states on small capacitors with a 100 ps reset delay. The pumps (100 µA each) drive the filter of the design (4 kΩ to a 0.6 V vrest, 3.3 pF and 20 pF). It runs 1 µs at a 4 ps step in about 10 s. The error overshoots to about -18 ps after 0.4 µs and then decays with the integral zero.

## Transistor run

The `loop` bench (`benches/loop.py`) closes the loop on `spice/qpll_top.spice`, which holds every leaf cell, the coil, four lane loads on each output with its 1 mm spine, and the estimated wire loads. Run it at typical with

    make lock

or at any corner with `signoff sim signoff/qpll.toml loop --corner NAME`. The bench takes these steps:

1. It picks a first band from a few short runs of the oscillator alone (`qpll/tuning.py`), starting in band 8 and stepping by the measured band step, and measures Kp in that band.
2. It solves the operating point of the whole loop with div_rst high and the reference low, and stores every node voltage.
3. It measures the oscillator inside the whole IP with the pumps off (16 ns runs), moves by the nominal band step of 47 MHz, and interpolates the lock voltage of vint from two points. These runs are needed because the oscillator alone runs about 190 MHz faster than inside the IP at typical.
4. It runs the first 28 ns of the deck with the reference held low, to find the first fb_clk edge after div_rst is released at 6 ns and the latency from the reference source to ref_clk.
5. It runs the closed loop for 0.8 µs with trapezoidal integration and a 4 ps maximum step, the reference timed so that the PFD sees the feedback edge 125 ps late.
6. It extracts the figures, prints them and writes `lock_transient.png` into the run folder.

The deck presets the band, ptrim = 20 (100 µA), pump_en high and every other control low. The transient starts (`uic`) from the stored operating point, with vint at the lock voltage and vfine at vrest. The stored point is used because ngspice reaches the full loop's operating point only through its pseudo-transient fallback, which ignores `.ic`. The deck kicks the tank with a 100 ps current pulse at 50 ps and the divider ring with a differential pulse at 2 ns. Both are needed because a noiseless simulation never leaves a balanced operating point.

Note that ngspice cannot preset the internal nodes of the PDK's OSDI devices, so the first nanosecond after the start lifts vfine by about 130 mV and vint by about 10 mV. vfine returns to vrest through the filter resistor in a few tens of ns. The in-IP tuning runs see the same lift and correct their frequency by Kp times the mean lift of vfine over the measured window.

| Printed figure | Unit | Meaning |
|---|---|---|
| phase_error_ps | ps | as above, row lock_typical (tt) and lock_corners, at most 25 |
| initial_error_ps | ps | as above, row lock_start, 100 to 1000 |
| cpu_seconds | s | CPU time of the closed-loop run alone |
| lock_band | | band code used |
| vint_lock_v | V | preset of vint |

When the environment variable `QPLL_PLOT_TO` holds a path relative to the project root, the bench also copies its figure there. `make lock` sets it to `doc/lock_transient.png`.

## Status

The behavioural run locks: `ngspice -b benches/loop_behavioural.sp` printed phase_error_ps = 4.08 and initial_error_ps = 123.4 (behavioural model, 1 µs at 4 ps, about 9 s of CPU).

The transistor run does not lock yet, so there is no `doc/lock_transient.png`. A 0.3 µs scratch run of the `loop` deck at tt (band 13, vint 0.6435 V, first PFD error 125 ps, schematic) lost lock. The note on the feedback chain in `doc/failures/` traces it to the start: the `uic` start from the stored operating point leaves qpll_bias unsettled, which starves fb_tap so that div16 misses six cycles in the first period, and which makes the tuning runs inside the IP read the oscillator about 240 MHz slow, so that band 13 is chosen where band 8 is right. A `.nodeset` start removed both effects in 20 ns runs with the pumps off, and has not been run closed-loop yet. The whole IP costs about 24 ms a step (973 kit instances), so the 0.8 µs run needs about 80 minutes of CPU against the bench's 45. Both are described in the loop notes under `doc/failures/`, and the lock rows stand in `signoff/pending`.
