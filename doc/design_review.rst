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
       residuals above and below 64 (row monitor_count); the logic bench around the model (case monitor_decoding: eight windows with residuals above and below 64, all exact) and its planted fault ``carry_rising_edge``, which counts on rising edges and fails the bench.
   * - 2
     - An unbuffered RC at vrest carries the proportional current, giving 33° of phase margin at 20 pF and a
       calibration step 1.75 times too large.
     - serious
     - vrest and vmid come from unity-gain buffers after the RC, under 100 Ω from 10 kHz to 20 MHz, ±160 µA.
     - The ``bias`` bench (output impedance at 2 MHz, noise at 1 MHz, current range); loop_pm and loop_bw from the
       model bench, which fits the vrest buffer's output impedance (7.9 Ω at 1 MHz at tt) into the filter network.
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
       the logic bench cases band_edge_low, band_edge_high and between_bands, and lock_time from the model bench's cold start at every corner.
   * - 6
     - From a cold start vrest reaches 27% of its value after 1 µs, so the band search picks an unreachable band.
     - serious
     - fast_start shorts the filter resistors of vrest and vmid for the first microsecond, and vmid is buffered.
     - The ``bias`` bench prints vrest's settling time to 1 mV from pd release with fast_start; lock_time from the
       model bench's cold start, which takes the bias settling from the bias bench's power-up case (22.15 µs at every corner, with the controller's bias wait lengthened to cover slow).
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
     - Logic bench cases gain_above_minimum (ΔN 51, k clamped to 31), gain_below_minimum (ΔN 42), gain_zero and gain_negative; since finding 14 the smallest ΔN is 47.
   * - 9
     - 0.7° one-sigma spacing error leaves no room for the scatter of a 20-sample estimate.
     - moderate
     - The budget is 0.55° one sigma. qpll_vcobuf's input pair, loads and coupling capacitors were enlarged,
       which cut its share from 1.48 to 0.49° at tt. qpll_qbuf alone still takes 6.1° mean plus three sigma
       at tt, so the row is not met (``doc/quadrature.md``) and stands in ``signoff/pending``.
     - quad_error, 20 samples at each corner with the divider extracted (the ``quad`` bench).
   * - 10
     - After lock no tuning range is kept for temperature drift. Calibrated cold with vint high, a warming part
       moves the VCO by about 0.7 MHz/°C if vvar does not track the varactor threshold, so vint leaves its window
       after some 12 °C and locked drops. Every row calibrates and measures at one temperature.
     - serious
     - vvar is made as vrest plus the VGS of a diode-connected NMOS, so it tracks the varactor threshold. The main
       varactor's reach must also hold the drift over -40 to 125 °C and the supply range, on top of half a band
       step.
     - The ``drift`` bench and the project's row drift_window: it calibrates at one temperature extreme and
       checks vint at the other with the codes held. The case fails on the schematic at every corner (the
       oscillator falls 212 to 250 MHz from -40 to 125 °C, mostly through the bias current), so the row is
       listed in ``signoff/pending``.

Review of the first cut
-----------------------

The first cut (every leaf in transistors, the GA-sized oscillator and the behavioural loop) was reviewed in the
same way. The figures below are from the schematic, and each names its bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The whole IP costs about 24 ms a 4 ps step, so the 0.8 µs lock run needs about 80 CPU minutes a corner and
       the ``loop`` bench timed out at every corner.
     - serious
     - The ``loop`` bench makes two runs at every corner: a settling run with the bias, reference buffer, PFD,
       pumps, filter and window comparator in transistors around an oscillator and dividers fitted at that
       corner, and two ten-cycle runs of the whole IP started in lock, with a lead and with a lag. The whole
       deck's lock at typical is ``make lock-full``.
     - lock_typical, lock_corners and lock_start from the settling run; the project's rows lock_count and
       lock_sign from the ten-cycle runs; the CPU time and CI's wall time in the README.
   * - 12
     - The loop started with ``uic`` from a pseudo-transient point that left the bias unsettled, fb_tap lost its
       swing and div16 dropped six cycles.
     - serious
     - Every large deck starts from a real operating point solved from ``.nodeset`` values (with a 10 GΩ shunt
       on every node and a gmin of 0.1 nS, without which the whole IP does not converge). fb_tap and mon_tap are
       taken from the restored lane spines through two inverters, and the other two spines carry the same
       load. The converters and slicers of qpll_qbuf were redesigned so that they restore the phases at the
       slow corner on the real bias.
     - lock_count from the ten-cycle runs; the ``qbuf`` bench with the ibias_cml line at 70, 100 and 150% of
       nominal (fb_tap swing and duty, division by 16); the power-up case of the ``bias`` bench at every corner.
   * - 13
     - The fine varactor puts about 2 pF on vfine beside the 3.3 pF MIM, so the filter pole falls to about
       8 MHz.
     - serious
     - The Cp MIM is cut to 1.73 pF, which with the varactor makes 3.28 pF at vrest at tt (``filter`` bench). The ``filter``
       bench is loaded with qpll_vco and computes the pole, the zero and fc from the gains it measures.
     - The ``filter`` bench at every corner; the settling run, whose varactor capacitance comes from AC runs
       of qpll_vco; loop_pm and loop_bw from the model bench, which fits Cp, C and the varactors' capacitance at every corner, and its planted fault ``cint_unit_on_vfine``, which puts one unit of C on vfine.
   * - 14
     - With 5 µA units the trim sits near its clamp, and the constant-gm pump reference moves Ip R by 1.5 times
       over temperature.
     - serious
     - 7 µA units (k = 20 gives 140 µA), and the pump reference is the filtered supply divider forced across an
       rppd of the filter resistor's width, so ibias_cp times R moves by 1.2% from -40 to 125 °C.
     - The ``cp_prop`` bench; the temperature sweep of the ``bias`` bench; the drift bench's case calibrated at one
       temperature and fitted at the other extreme with the codes held (its margin and bandwidth stay within the rows, but the band no longer reaches 4.8 GHz, as finding 18 says), and the logic bench cases at ΔN 51 and 42.
   * - 15
     - The tail mirror gate and vvar carry unfiltered bias noise into the oscillator.
     - serious
     - The tail's mirror diode sits in qpll_bias behind an 80 kΩ and 20 pF low-pass (about 100 kHz), and vvar
       behind 1.6 MΩ and 5 pF (about 20 kHz). fast_start shorts both resistors. At 1 MHz the noise fell from
       86.9 to 8.75 nV/√Hz on the tail gate and from 27.8 to 1.46 nV/√Hz on vvar (scratch noise runs at tt).
     - The noise figures of the ``bias`` bench; the jitter row from the model bench, which prints each source's share. The tail gate line is still the largest source at tt, and the oscillator's free-running phase noise misses the plan (listed in ``signoff/pending``).
   * - 16
     - The buffer and quadrature benches fed ideal currents and an ideal sine, which hid the bias that broke the
       loop.
     - serious
     - The ``vcobuf``, ``qdiv``, ``qbuf`` and ``quad`` benches take their bias from qpll_bias and their clock
       from the oscillator's own tank, with cases at 70% and 150% of the ibias_cml line, and the taps are loaded
       by div16 and presc. The ``vco`` bench loads the tank with qpll_vcobuf.
     - Those benches at every corner.
   * - 17
     - The GA's extended front holds one design, so the pick by least gain spread decides nothing.
     - serious
     - Partly fixed. The Kp window gives way to the trim code at every corner, the Ki window to a ceiling at
       every corner, the tail window to a swing window, and the drift at held codes is a constraint. The GA of 80
       for 100 generations and its local search reach 423 near-optimal designs from seed 7, and the pick by
       least spread changed, so the oscillator was resized and the filter's shunt MIM grown (``doc/vco_sizing.md``).
       Runs from seeds 1, 2 and 3 reach other groups of designs and none holds the pick.
     - ``make vco-seeds`` and its record ``doc/vco_seeds.md``; the GA's test from its seed; the vco, model and
       loop rows in CI run G; the seeds' miss is listed in ``signoff/pending``.
   * - 18
     - At held codes the oscillator falls 120 to 270 MHz from -40 to 125 °C, ten times the main varactor's spare
       reach.
     - serious
     - Not fixed yet. The tail current still comes from the constant-gm core (the tail supply current moves
       from 2.38 to 3.80 mA over the range at tt), and vvar does not track the varactor's C-V centre.
     - The ``drift`` bench and the row drift_window (margin -1350 mV at tt on the committed cells; a trial rework of the tail and vvar lines reached -418, -440 and -192 mV at tt, slow and fast), listed in ``signoff/pending``; the drift bench's held-codes case.

Review of the landed loop
-------------------------

The loop as it first locked at every corner was reviewed in the same way. Findings 19, 21, 25 and 26 change the
clock path, the oscillator and the bias, and their fixes are later work that has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Each phase has its own single-ended chain after half of a CML converter, so every threshold that a slow
       edge crosses turns its offset into a duty error and a spacing error (qpll_qbuf alone 6.1° mean plus
       three sigma at tt).
     - serious
     - Later work: convert once, differentially, with steep edges after the converter and true and
       complement tied by cross-coupled inverters, and continuous duty and quadrature loops where the share is
       still too large.
     - quad_error at every corner and the qbuf bench (*not yet run* on a new qpll_qbuf); the row stands in
       ``signoff/pending``.
   * - 20
     - ref_clk came from qpll_refbuf's large driver on 50 fF and fb_clk from div16's small stage on 30 fF, so
       the detector's dynamic flops fired dn later than up and the pumps' charge crossed zero at about -11 ps in
       the whole IP, while the pump fit drove both inputs alike and saw +2 ps.
     - serious
     - div16's output stage is qpll_refbuf's two stages and fb_clk is routed as long as ref_clk (50 fF), so both
       detector inputs have the same driver and load; the pump fit drives the detector through qpll_refbuf and
       div16 with the top level's loads (``doc/failures/pfd-input-drivers.md``). A reset pulse of about 150 ps
       at slow made the pumps' charge near zero rise up to 2.6 times faster than their static current, so the
       pulse is unchanged (``doc/failures/pfd-reset-pulse-pumps.md``).
     - lock_sign at every corner (attempt 3, ``signoff/pending`` while it misses); the ``loop`` bench prints
       the pump fit's charge at zero error beside the ten-cycle runs' (pump_fit_int_zero_fc,
       ten_cycle_int_zero_fc).
   * - 21
     - At held codes the oscillator falls 100 to 250 MHz from -40 to 125 °C against 40 to 60 MHz of main
       varactor reach, and its free-running noise is about -98 dBc/Hz at 1 MHz through the tail gate line.
     - serious
     - Later work: a slow tracking path that holds vint at vmid after lock, with its varactor in the GA's tank,
       and the tail gate filter moved near 10 kHz.
     - drift_window and the drift bench's held-codes case (*not yet run* with a tracking path); the model bench's
       oscillator noise; both stand in ``signoff/pending``.
   * - 22
     - The trim set the static product Kp Ip R, while near zero error the detector and pumps deliver 13 to 20%
       more, so the bandwidth after trim sat at 2.39 to 2.70 MHz and one code from the limit at fast. The
       agreement row only compared the model with the settling run, whose oscillator is the model's own fit.
     - serious
     - GAIN_TARGET resets to 1780, 2048 scaled to centre the bandwidth near 2.2 MHz (``doc/qpll_ctrl.md``). The
       model bench prints the bandwidth at the codes on either side and the small-signal to static ratio; the
       ``loop`` bench runs the model from each ten-cycle run's first error and prints the difference
       (ten_cycle_model_error_pct).
     - loop_bw and loop_pm at every corner; bw_code_below_mhz, bw_code_above_mhz and prop_gain_ratio of the
       model bench; ten_cycle_model_error_pct of the ``loop`` bench, a printed figure that no row holds.
   * - 23
     - CI took about 93 of its 120 minutes: the 60 quad samples, the loop bench starting 36 minutes in, and two
       planted faults each rerunning the whole model bench, held-codes case included, at every corner.
     - serious
     - The held-codes case moved to the ``drift`` bench, the quad samples start from a generated preset
       oscillating state, the loop bench's ten-cycle runs start from the lock point beside the other block fits
       (an earlier release of the divider broke their start and was taken back,
       ``doc/failures/loop-ten-cycle-early-release.md``), every ngspice run logs its own CPU time, and an
       ngspice run whose deck, included files and instantiated cells equalled one already run was copied, not
       run again. CI run F took 74 minutes, still over the 45 aimed at, with the loop bench's whole-IP runs
       ending the spec check. The run store broke the rule that benches share no results and was taken out
       again (finding 27).
     - CI's wall time and each bench's CPU time in the README, from a CI run on a clean clone
       (``benches/run_times.py``).
   * - 24
     - One garbled monitor window in the band search sent the controller to a band that cannot reach 4.8 GHz,
       where it waited for lock for ever with locked and cal_error both low.
     - serious
     - A lock timeout of eight windows after release recalibrates up to three times and then raises cal_error
       with cause 4; a search whose counts do not rise with the band code, or disagree with the gain
       measurement, is repeated up to three times (cause 5); a failed gain check is retried
       (``doc/qpll_ctrl.md``).
     - The logic bench cases garbled_search_start, garbled_search_step, garbled_gain_search_band,
       garbled_gain_neighbour, garbled_track, lock_timeout, timeout_retry_locks and search_repeats_exhausted, and
       the reset test in the new states.
   * - 25
     - The ibias_cml line spans 2.2 times across the crossings, so at slow, 1.14 V and -40 °C the divider stops
       dividing and qbuf finds no operating point, and at fast, 1.14 V and 125 °C div16 stops counting.
     - serious
     - The ibias_cml line is now vfilt across rppd, matched to the CML loads, times ten plus four units of the
       constant-gm core, which rise with heat (``doc/failures/crossings-bias-cml-line.md``): 204.8 µA at tt and
       166.7 to 228.3 µA over the crossings. The oscillator's tail current is not reworked yet.
     - ``make crossings`` (``doc/crossings.md``): vcobuf, qdiv and the quad run without mismatch meet every
       criterion at all four crossings; qbuf misses its 70 and 150% cases at slow_cold, which
       ``signoff/pending`` lists as qbuf_slow_cold.
   * - 26
     - At ss, 1.14 V and -40 °C the varactors' steep part moves to about 0.51 V, the cubic tuning fit turns over
       in the flat part and the loop and model benches stop.
     - serious
     - Later work: vvar that keeps the steep part at the middle of the control range, a lock band chosen by the
       reach left towards the target, and a monotone tuning fit.
     - The loop and model benches at the slow-cold and fast-hot-low crossings (*not yet run*).
   * - 27
     - A run store under ``build/ngspice-runs`` shared ngspice runs between benches, corners, planted faults and
       make targets: the faults on loop_pm took 279 and 228 of their runs from the spec check, and a reused run
       lost the operating point that the ten-cycle runs write with ``print all``.
     - serious
     - The store is gone and every bench simulates every run it uses in its own folder
       (``doc/failures/ci-run-store.md``). The CPU was cut where it goes: the pumps' static currents from one
       run of operating points, their charge against the error from one transient that steps the error, the
       detector's edges from its drivers alone, a power-up run of the bias of its own, oscillator runs of 7 ns
       and a power bench of short runs of each block.
     - ``tests/test_ngspice.py`` (every run simulates, a stale output is not read); CI's bench table in the
       README, from a clean clone, with each bench's CPU and wall time.
   * - 28
     - lock_sign is met by ten-cycle runs that end near ±15 ps, outside the pumps' offset zone, and the whole
       IP's static phase offset is printed nowhere. The fast start kept 0.91 MHz of offset, about 1.26 ps of
       drift a cycle, against which the model was compared.
     - moderate
     - The loop bench prints the whole IP's static phase offset (ten_cycle_static_offset_ps, where the integral
       pump's net charge crosses zero in the ten-cycle runs) beside the pump fit's (pump_fit_static_offset_ps)
       and each pump's zero-error charge, and the model is started off its lock voltage by the offset that the
       IP's start keeps. The proportional pump's zero-error charge is not removed yet.
     - The ``loop`` bench's ten_cycle_static_offset_ps (-0.60, -3.32 and +1.53 ps at tt, slow and fast in the CI
       run of commit b887dca) and ten_cycle_model_error_pct (5.05, 7.61 and 7.20%, against 30.6% at fast
       before); ``signoff/pending`` holds the offset at slow, over 3 ps, and the proportional pump's zero-error
       charge.
   * - 29
     - The planted pump fault doubled only the sources of the integral pump's output, which gave 129 and 181 µA
       against 106 and 104 µA, and was caught by 0.03° at one corner.
     - serious
     - The fault now doubles the whole output stack, sources and cascodes, and its first lines give the
       integral currents that its fit measures at each corner (205, 178 and 237 µA up at tt, slow and fast).
     - The fault's loop_pm at every corner (52.13, 57.42 and 49.20°, caught at tt and fast) and its fit's
       int_up_ua and int_dn_ua, in the README.
   * - 30
     - The GA's phase noise leaves out the tail line, which sets the oscillator's noise about 18 dB above the
       GA's figure.
     - serious
     - The tail line is quieter (1.95 to 2.01 nV/√Hz at 1 MHz, the tail current from the pump reference behind a
       50 kHz filter). Later work: the bias lines' noise times their pushing in the GA's phase noise and a new GA
       run; a trial of both on a copy of the model found no design that meets every constraint.
     - The model bench's free-running noise, -105.2, -111.5 and -101.3 dBc/Hz in CI run K; against the GA's
       figure at every corner: *not yet run*.
   * - 31
     - The oscillator's tail current follows the constant-gm core, so at ss, 1.14 V and -40 °C the tank swings
       0.30 V, and the GA never looks at the crossings.
     - serious
     - Later work: the tail and the CML currents set from the stable voltage over rppd, with the quadrature
       work, and the crossings in the GA's constraints.
     - ``make crossings`` on the clock path with the CML line rebuilt (``doc/crossings.md``). The tail current now
       comes from the pump reference (bias bench, note *Bias: a tail current from the pump reference settles
       after the controller's bias wait*). The oscillator with that tail at the crossings and the GA's crossing
       constraints: *not yet run*.

Review after the tail change
----------------------------

The design of CI run K, with the oscillator's tail current taken from the pump reference, was reviewed in the same
way, together with a clean-clone run of it. The review changed the plan in two places (the spacing loops at the
spine ends and the GA's phase-noise constraint), and a reading of those two changes added findings 39 to 43. Where
a cover reads *not yet run*, you are looking at later work that has no run behind it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - At ss, 1.14 V and -40 °C the pump reference comes up only after fast start, so the tail gate settles
       27.0 µs after pd release, while the controller has no bias input and opens its first search window at
       3.03 µs. The gate is then 0.38 V off and the oscillator does not run, so the cold start ends in cal_error.
     - serious
     - MNSL pulls gpcp down at power-up until vx_cp nears vfilt, and MNVPU lifts vvar during fast start, so with
       pd released 20 µs after the supply ramp (the datasheet's least rst_n low time) every bias output settles
       within 1.45 µs of pd release at the three corners and four crossings
       (``doc/failures/bias-slow-cold-reference-start.md``).
     - The project rows cold_lock and cold_cal_error (cold bench, model with the RTL at ss, 1.14 V, -40 °C); the
       bias bench at the four crossings.
   * - 33
     - The tail reference is half the supply over rppd, so the tail current follows vdd (3.33, 3.64 and
       3.93 mA at 1.14, 1.20 and 1.26 V at tt), and vvar and vrest move with it. A 60 mV supply move after
       calibration shifts the oscillator by tens of MHz, and the schematic's comment says the opposite.
     - serious
     - Later work, with the temperature and supply work: a tail that holds over supply and temperature, vvar and
       vrest references that hold over supply, a held-codes supply case in the drift bench with its own row, and
       the comment made true.
     - The drift bench's supply case (row supply_window) and the bias bench's tail current against vdd (*not yet
       run*).
   * - 34
     - The quad bench's preset predates the tail change, so run K's quad figures at slow and fast start from a
       stale state.
     - serious
     - The preset was written again from the committed cells and again with the spacing loops in the clock path,
       and the deck fails when its first coil-current peak is more than 2% off the preset's (it reads +0.43 to
       +0.55% on nominal parts). Nine kicked starts agree with the preset within 0.03° (``doc/quad_cycles.md``).
     - The quad bench's start check in every sample (preset_peak_error_pct); the kicked comparison at three
       corners, three seeds each. The check does not catch a stale slow block (-0.97% for a tank 12.6% high),
       which ``doc/quadrature.md`` says.
   * - 35
     - CI took 76 minutes and 537 CPU minutes. The two planted faults on loop_pm reran the whole model bench at
       every corner, 112 of the faults' 119 CPU minutes.
     - serious
     - The pump fault ``cp_int_double_output`` is aimed at the project's row cp_int_up, which with cp_int_down
       holds the cp_int bench's up and down currents inside 60 to 140 µA at every corner, so the fault reruns
       the cp_int bench (2.2 to 2.8 CPU minutes a corner) instead of the model bench (18 to 19). The spec check
       runs the same bench for the two rows, so the pair costs about 15 CPU minutes where the fault took about
       56. ``cint_unit_on_vfine`` is the one fault on a model row, judged on loop_pm_typical (the margin at tt
       alone) so that it reruns the model bench at one corner.
     - The fault's currents at every corner in its patch's first lines; CI's bench table and the CPU total of
       the clean-clone run, reported in the README.
   * - 36
     - At the slow corner a target just under half a band step above the lock band's centre needs vint above
       0.85 V, so the part loses lock, recalibrates into the same band three times and raises cal_error.
     - moderate
     - Later work, with the temperature and supply work: the tracking path, which takes the residual off vint
       after lock. Until it stands, the band is chosen by the reach left inside 0.35 to 0.85 V.
     - A logic bench case on the slow fit with the target 0.45 of a band step above the lock band's centre
       (*not yet run*).
   * - 37
     - No CMOS buffer within the power meets the spacing budget. The inverter chain alone gives 0.91° one sigma
       at tt for 7.2 mW.
     - plan change
     - qpll_qloop: four pass-gate spacing detectors, averaging RCs and three gm-C integrators at the spine ends,
       driving MOS-varactor delay controls in every phase of qpll_qbuf (ck0's held at mid). The spacing stays
       untrimmed and the datasheet gives it with the loops open beside it.
     - quad_error with the loops at equilibrium at every corner, the loops-open figure beside it (README,
       ``doc/quadrature.md``); the initial slope from either rail at three clock frequencies in 12 ns
       (``make quad-start``, ``doc/qloop.md``), one case of 18 failing at slow and 5.3 GHz; the settling from
       either rail is *not yet run* (pending quad_loops_settling).
   * - 38
     - A GA run with the tracking branch, the bias lines' noise and the crossings found no feasible design from
       four seeds, because its -115 dBc/Hz was the plan's own goal and its model misreads the drift at held codes.
     - plan change
     - Later work, with the temperature and supply work: the GA holds the phase noise at the committed design's
       bench figures or better once its model agrees with the benches, and the held-codes margin with the
       tracking varactor is a constraint.
     - The GA's figures for the pick against the model bench's noise and the drift bench at every corner (*not
       yet run*).
   * - 39
     - Two short runs with held sources do not find the spacing loops' equilibrium.
     - serious, plan fixed
     - The quad deck measures each detector's average directly over whole ck0 periods, takes each integrator's
       offset and conductances from operating points on the same draw, holds the averaging nodes where each
       equals its detector's average by the detector's measured sag, takes Newton steps through a Jacobian that
       starts from the gain matrix and is corrected by Broyden's update (a loop at its swing limit stays there),
       moves the control lines by a charge, and releases the nodes for a last window with no bench source in the
       loops; an operating point at the final inputs gives the residual (at most 0.05°), and a sample that does
       not converge in eight steps fails.
     - Every quad sample's residual_deg and loop_steps; tt samples 1 to 3 run on for 25 ns after their last
       window (``doc/quadrature.md``).
   * - 40
     - The second quad run and the loops' settling run are not paid for in CPU.
     - serious, plan fixed
     - The pump fault moved to a short row (finding 35), and the equilibrium steps continue the first run's
       transient by ``stop`` and ``resume`` instead of a second run from the preset. Scaled integrating
       capacitors would move the loops' crossovers onto the integrators' own poles, so the settling is not shown
       that way.
     - The CPU total and wall time of each clean-clone CI run in the README and its bench table in
       ``doc/ci.md`` (run M: 577 CPU minutes, over run K's 537); the settling run is *not yet run* (pending
       quad_loops_settling).
   * - 41
     - The GA's model is 2 to 16 dB, 120 MHz and 0.2 V from the benches on the committed sizes (-116.0 against
       -105.2 dBc/Hz at tt, +17.5 against -118 MHz of drift at held codes), so bench figures cannot bound it.
     - serious, plan fixed
     - Later work, with the temperature and supply work: bring the GA's model to the benches on the committed
       sizes and on the copy with the tracking branch at every corner (noise within 2 dB, drift within 10 MHz,
       headroom within 30 mV, pushing within 20%), then search.
     - A test that evaluates the GA's model on both sizings against the recorded bench figures (*not yet run*).
   * - 42
     - ±6° of loop range is 2.45 sigma at slow, and a slicer-bias actuator turns spacing into duty.
     - serious, plan fixed
     - MOS varactors on the second, third and fourth nodes of each phase move both edges alike; ck0 carries the
       same actuator at mid; the advance reaches 15.4, 11.0 and 12.7° at tt, slow and fast and the retard two to
       three times that; each phase's duty with the loops open and closed is printed beside the row.
     - qbuf bench's actuator cases; the quad row's duties and loops_at_limit. At slow the chain stops with the
       control at 0.25 V, so each line has a low clamp in qpll_qloop (0.411 V at slow, qloop bench); the advance
       at slow stays short of the loops-open error (pending qbuf_actuator_slow).
   * - 43
     - At ss, 1.14 V and -40 °C waiting for bias_ok gives about 46 µs to lock against 40, and a time-out that
       keeps 40 µs fires with the tail about 7 mV off.
     - serious, plan fixed
     - Later work, with the temperature and supply work: fast_start held until bias_ok and then 2 µs of settling,
       bias_ok over the tail, pump and vvar lines, forced low at zero reference current, and a time-out that
       toggles pd once and then raises cal_error with its own cause.
     - The model's cold start at slow_cold with the bias bench's settling times, and the bias bench at slow_cold
       with the reference's start-up device removed (*not yet run*).
   * - 44
     - The bias bench held fast_start high in power-down; driven as qpll_ctrl drives it, the tail settles 21.1 µs
       after a pd release 0.1 µs after the ramp at slow_cold (schematic).
     - moderate
     - Datasheet: rst_n low 20 µs.
     - Bias bench; cold_lock.
