Design review
=============

The plan was reviewed before any design work by working concrete cases through it. Each finding below has its
failing case, its severity, the fix built into the design, and the test or run that covers it. A run marked
*not yet run* belongs to a part of the design that is not built yet, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The monitor reads 128 counts too many when the residual is 64 or more, because cnt6 rises at 64, 192, 320.
       A count of 4095 reads 4223 and trips loss of lock, and the gain step reads a ΔN of 264.
     - serious
     - The logic counts falling edges of cnt6 (the carries) and reads cnt[6:0] three reference cycles after the
       window closes.
     - ``tests/test_monitor.py`` (4095, 4096, 4097, 4160, 4164 and the rising-edge slip); the ``presc`` bench with
       residuals above and below 64 (row monitor_count); the logic bench around the model (*not yet run*).
   * - 2
     - An unbuffered RC at vrest carries the proportional current, giving 33° of phase margin at 20 pF and a
       calibration step 1.75 times too large.
     - serious
     - vrest and vmid come from unity-gain buffers after the RC, under 100 Ω from 10 kHz to 20 MHz, ±160 µA.
     - The ``bias`` bench (output impedance at 2 MHz, noise at 1 MHz, current range); loop_pm and loop_bw from the
       model (*not yet run*).
   * - 3
     - With the varactor gate or channel on the tank, the C-V step sits far from 0.6 V and Kp falls below 0.65 of
       nominal.
     - serious
     - Both varactors are AC-coupled through MIM and biased from vvar through rppd, vvar tracking the varactor
       threshold.
     - The ``vco`` bench prints the control voltage of peak Kp and peak Ki at every corner (0.57 to 0.62 V on the
       schematic, 0.6 V intended).
   * - 4
     - At minimum length VGS,n + \|VGS,p\| exceeds 1.2 V, so the tail is in triode.
     - serious
     - The GA holds VGS,n + \|VGS,p\| + VDS,tail at most the corner's vdd with VDS,tail at least 0.15 V, with longer
       gates and moderate inversion.
     - The GA's constraint in ``tests/test_vco_sizes.py``; the ``vco`` bench prints the tail's VDS and the core
       current at every corner.
   * - 5
     - A binary band search leaves up to a full band step, beyond the main varactor's reach, so vint rails.
     - serious
     - The two bands that bracket the target are measured and the nearer is kept. Each half of vint covers 0.75 of
       the largest band step at the slow corner. A window comparator on vint joins the lock test.
     - The ``vco`` bench prints each half's reach against the largest step (row vco_overlap); the ``vwin`` bench;
       the logic bench cases and lock_time (*not yet run*).
   * - 6
     - From a cold start vrest reaches 27% of its value after 1 µs, so the band search picks an unreachable band.
     - serious
     - fast_start shorts the filter resistors of vrest and vmid for the first microsecond, and vmid is buffered.
     - The ``bias`` bench prints vrest's settling time to 1 mV from pd release with fast_start; lock_time from the
       model (*not yet run*).
   * - 7
     - The transistor loop run is too long for CI at 1.5 to 2 µs a corner.
     - serious
     - One ``loop`` bench a corner, preset at the fitted lock voltage with 100 to 150 ps of error, 0.8 to 1 µs.
     - The CPU time of the typical ``loop`` run, in the README's results table. A 100 ns scratch run at tt took
       595 s (24 ms a step for 973 kit instances), so the 0.8 µs run needs about 80 minutes and the fix does not
       hold yet. The lock rows stand in ``signoff/pending``.
   * - 8
     - With Kp at 0.55 of nominal k would be 36 and calibration fails, although k = 31 still meets the rows.
     - moderate
     - k is clamped to 1 to 31 with a flag. Calibration fails on ΔN of 0 or less (checked before the division) or
       below 62.
     - Logic bench cases with ΔN of 75, 61, 0 and negative (*not yet run*).
   * - 9
     - 0.7° one-sigma spacing error leaves no room for the scatter of a 20-sample estimate.
     - moderate
     - The budget is 0.55° one sigma, with converter input devices of about 5 µm².
     - quad_error, 20 samples at each corner (the ``quad`` bench).
   * - 10
     - After lock no tuning range is kept for temperature drift. Calibrated cold with vint high, a warming part
       moves the VCO by about 0.7 MHz/°C if vvar does not track the varactor threshold, so vint leaves its window
       after some 12 °C and locked drops. Every row calibrates and measures at one temperature.
     - serious
     - vvar is made as vrest plus the VGS of a diode-connected NMOS, so it tracks the varactor threshold. The main
       varactor's reach must also hold the drift over -40 to 125 °C and the supply range, on top of half a band
       step.
     - The ``drift`` bench and the project's row drift_window: it calibrates at one temperature extreme and
       checks vint at the other with the codes held. The case holds on the schematic at every corner (the
       oscillator falls 212 to 250 MHz from -40 to 125 °C, mostly through the bias current), so the row is
       listed in ``signoff/pending``.
