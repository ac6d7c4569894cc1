Design review
=============

The lane plan was reviewed against the specification before design work, and again later from the specification and the plan alone. Each finding below holds a failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows R1 to R14 come from the first review, rows S1 to S5 from the second, rows L1 to L7 from the review of the first cut, row X1 from the runs at crossed corners, rows C1 and C2 from the calibration bench, rows ML1 to ML5 from the model's landing and row F1 from the flow. Rows D1 to D5 (the tuning DAC and the configuration) and M1 to M5 (the measurement code) come from a review of the landed lane, model and logic, which also probed the measurement functions with synthetic inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1.5 mA injector puts 0.75 mA through each fold sink, so Iinj/Iosc is at most 0.375 against a 2 mA core, and fL/f0 falls to 1.5 to 2.1%. Span, step, offset and re-lock all fail at that locking range.
     - serious
     - Each fold sink carries about 0.95 of the 1.6 mA core tail, Iinj/Iosc is held at 0.65 or more at the tank, loaded Q at most 9, Cp/C at most 1%, and fL/f0 between 2.5 and 3.5% measured locked.
     - Rows locking_range_* and injection_ratio_* of the locked block bench at every corner.
   * - R2
     - Wrapping each phase into (-180, 180] before the zero-detuning phase is removed makes a lock near 180 deg flip sign every cycle and a step across the wrap read 350 deg.
     - serious
     - Per-cycle phase is unwrapped over time, only differences are wrapped, and span, step and codes use phase less the zero-detuning phase.
     - tests/test_phase.py: locked sequence at +-179.9 deg, span across +-180 deg.
   * - R3
     - With the varactor gates at vdd, an NMOS inversion varactor moves through its C-V around tune = vdd - Vt, smeared over about 1 V by the tank swing, while a source follower spans about 0.4 V, so coverage fails in the 10.5 GHz range.
     - serious
     - PMOS varactors with the gate on the tank and the channel and well on tune. Their accumulation edge lies at tune 0.05 to 0.65 V, inside an NMOS follower's window, and the follower's Vgs moves with corner against the core's f0 spread. The core's f0 against tune was settled before the DAC was sized.
     - core_tune block bench inside the tuning bench; rows cover_* at every corner.
   * - R4
     - A string predistorted to the typical C-V curve fails at the far corners, where the curve moves about 0.25 V against fixed taps and k returns to about 2.
     - serious
     - Uniform string, set points as ratios of vdd, one pair a range, k at most 1.5.
     - Rows steepness_* at every corner; the model's step rows once the model lands.
   * - R5
     - Follower and mirror Vt mismatch give about 2.3 mV on tune, which is 4.7 to 6.6 deg of two-lane sigma at a low fL.
     - serious
     - Follower and its mirror at least 20 um2 each, set points as resistor ratios, sigma of tune at most 1 mV.
     - Row offset_sigma and rows offset_8g5 and offset_10g5 (30 samples at -20, 27 and 85 C).
   * - R6
     - A model fitted to a free-running tank misses the locked swing, and 0.5% of f0 error is 10 deg at 0 deg.
     - serious
     - The model is fitted from the locked core-and-injector bench and runs in transient through equation 2.15.
     - Row model_error and rows model_f0_fit_* and model_fl_fit_* at every corner (see also ML2).
   * - R7
     - Lane rows met at stand-in codes would count as met, and fail CI when the model moves the codes by two.
     - serious
     - Until the model chose the codes, the lane bench printed its code-dependent figures under names of its own for non-binding rows, and locked_pm60, apart_pm60, relock and model_error stayed pending. The model now chooses the codes, and those rows are judged.
     - Rows locked_pm60, apart_pm60, relock and model_error at every corner; signoff/pending for those not met.
   * - R8
     - The CPU time of the lane bench, the offset samples and four faults came to about 213 CPU minutes.
     - serious
     - One transient a range stepping through the codes, an offset bench of two lanes from a short free-running run, and faults aimed at short benches. CI must stay under 180 CPU minutes.
     - Wall time of .ci/run and CPU per bench in the README. The last clean-clone run took about 202 CPU minutes, so the budget is not met yet.
   * - R9
     - A lock test on end-to-end drift reads a 200 MHz beat as locked, and re-lock measured against the last cycle of a short run can never read long.
     - minor
     - Lock test is max minus min of the unwrapped phase over 5 ns with equal cycle counts, coverage one step beyond fL, and the final phase from a locked window at least 10 ns after the step.
     - tests/test_phase.py: beat, short run, re-lock cases.
   * - R10
     - "Both codes within 45 deg" leaves out a 38 to 55 deg step.
     - minor
     - Either code within 45 deg of zero detuning.
     - tests/test_phase.py: step straddling 45 deg.
   * - R11
     - A locked phase within the latch aperture can toggle two adjacent codes and split the calibration's run.
     - minor
     - Holes of up to two codes are bridged.
     - Row cal_centred of the calibration bench, whose 200 random lanes hold 25 with a two-code hole inside the run. The fault tests/faults/cal_bridge_one.patch, which bridges one code, brings them to 87%.
   * - R12
     - The offset row is specified on the schematic, but the drawn core would replace its schematic in the offset bench.
     - minor
     - Kept. The offset figure is labelled extracted once the core is drawn.
     - README and datasheet labels.
   * - R13
     - A corner comment called cap bcs thin MIM.
     - minor
     - Corrected in the limits file before it was locked.
     - none needed
   * - R14
     - Trapezoidal integration at a few ps shifts f0 by (w h)^2 / 12.
     - minor
     - A 1 ps step in the lane bench, and a run at half the step.
     - The half-step run at tt moved the lane's phase by up to 9.5 deg (gear), so the item is open and on the pending list.
   * - S1
     - At power-up with no forwarded clock, the latch output never toggles, every code reads locked and calibration picks about code 31 with fail low.
     - serious
     - Calibration raises fail when the longest run includes code 0 or 63, restarts when the reference arrives, and its bench holds static-sample cases.
     - Row cal_cases of the calibration bench: cases stuck_low, stuck_high, dead_oscillator, late_reference, run_touches_low and run_touches_high.
   * - S2
     - With AC-coupled varactor gates, a 25% drag of the gate that decays in 20 ns passes a re-lock measured against a window that is still settling.
     - serious
     - The AC-coupled candidate was not chosen. The varactors are DC-coupled to tune, and the DAC settles within 3 ns. The re-lock row will also take its final phase from a separate settled run once the model chooses the codes.
     - Row dac_settling at every corner; the relock row is pending with this rule.
   * - S3
     - With fL at 2.5% and a step of 0.13 fL, the codes nearest -60 and +60 deg can fall at -53 and +53 deg, 106 deg apart.
     - serious
     - Budget that adjacent codes around -60 and +60 deg are at most 9 deg apart at every corner.
     - Row gap60_10g5 at every corner.
   * - S4
     - The budgets used the weak-injection law. At K = 0.65, equation 2.15 makes a 0.13 fL step about 16 deg.
     - serious
     - The model runs in transient, so it settles where equation 2.15 puts it at any injection ratio, and the offset bench uses equation 2.15 at the measured injection ratio. The step is judged in degrees.
     - Rows step_8g5 and step_10g5 of the model bench at every corner; tests/test_model.py; tests/test_locking.py.
   * - S5
     - The offset bench named no range, so the less sensitive 8.5 GHz range could pass the row.
     - serious
     - Every mismatch draw is evaluated in both ranges, and each range's sigma is held to 4 deg. The locked row reads the 10.5 GHz range.
     - Rows offset_8g5 and offset_10g5.
   * - L1
     - At tt in the 10.5 GHz range the injector's PMOS gates saw 0.17 V peak differential, the pair switched about a quarter of its tail, and 59% of the PMOS current reached the tank through a fold pole at 7 to 11 GHz. Iinj/Iosc was 0.18 to 0.24 and fL/f0 about 1%.
     - serious
     - Coil 2 x 1.2 nH, common-gate devices 28 um by 0.2 um, PMOS tail 1.8 mA with 2.25 mA sinks, core tail 0.65 and 0.9 mA. The coil and fold levers alone reached Iinj/Iosc 0.36 to 0.47 at 300 mV, so the reference minimum at the pins was raised to 600 mV peak-to-peak differential, the most the plan allows. The locked bench now gives fL/f0 of 4.6 to 8.1% and Iinj/Iosc of 0.74 to 0.92 over the four corners. The wider fL spread breaks coverage (cover rows, pending).
     - Rows locking_range_* and injection_ratio_* in the lane bench at every corner; doc/failures.rst holds the attempts.
   * - L2
     - gear2 shifts an oscillator's f0 by about (w h)^2 / 3. The 2 ps gear block benches read f0 0.55% low and the stand-in's codes landed 10 to 25 deg off in the lane.
     - serious
     - Every bench that measures a frequency or phase integrates trapezoidally: the lane and the block benches at 1 ps, the offset bench at 3 ps because it uses only differences between samples. ``make halving`` reruns the lane and the core's f0 at half the step.
     - make halving at tt on the extracted core at commit 7a7afc7: the lane's phase at the pins at the model's 0 and +30 deg codes moved by 0.33 and 0.48 deg and the core's f0 by at most 0.0037 fL (README).
   * - L3
     - Six transmission gates in series at taps of 0.43 to 1.03 V gave a time constant near 1 ns, 4.3 ns up and 6.7 ns down at tt, and the DAC netlist came from a generator.
     - serious
     - A hand-written, hierarchical row and column selection with two switches in series, NMOS, PMOS or transmission gates by tap level, an 80 um2 follower and a 200 uA mirror sink. Its full-scale steps settle in 3.33 ns at tt and 4.35 ns at ss_cold, but steps across the row boundaries take up to 16 ns at ss_cold, where the switches near mid-rail have almost no overdrive. Ten recorded attempts over two architectures leave dac_settling out of reach at the slow corners with the tune and headroom budgets as they are.
     - Rows dac_settling and dac_overshoot at every corner, the dac bench stepping 0 to 63 and across three row boundaries; dac_settling is pending with its best figure.
   * - L4
     - The lane's 12 MHz f0 sigma against a 1% fL gave 11 to 12 deg of offset sigma, and 1.0 to 1.4 mV of tune sigma came from the follower's current mismatch through the whole bias chain.
     - serious
     - The offset bench simulates one whole lane a sample (bias, DAC, follower, core, injector, both buffers), takes the injection strength at the tank from the transient and prints root two times the lane's phase at the typical code nearest zero phase, with the sigma from tune, from the core's own f0 and from the injection strength. Tune sigma is 0.77 to 0.89 mV (0.5 mV budgeted) and the core's own f0 sigma 8.2 MHz (3.5 MHz budgeted), both over their budgets, but the wider locking range makes each MHz cost less phase.
     - Rows offset_sigma, offset_8g5, offset_10g5 (30 samples at -20, 27 and 85 C), offset_code_* on the nominal runs, and the share rows. A clean-clone run gave 1.51 to 1.60 deg (10.5 GHz range) and 1.10 to 1.24 deg (8.5 GHz range) on the extracted core.
   * - L5
     - The input buffer's tail was in triode at both slow corners, the injector's PMOS tail had no margin at ss_hot, gbias sat at 0.11 to 0.15 V, and the tank peaked at 1.6 to 1.7 V across lv gate oxides.
     - serious
     - Off bank nodes held at two thirds of vdd (switch oxide margin +0.39 V at ff_hot), fold nodes at 0.32 to 0.34 V so the sinks keep +36 to +75 mV. The oxide margins against the kit's 1.65 V rating run from +0.25 V to +0.88 V at ff_hot. At tune 0.35 V the smallest margin is +0.25 V, across the varactors; at code 0, where tune is lowest, their margin is much smaller. The input and output buffer tails, the injector's PMOS tail, the cascode bias source and the bias block's NMOS output still miss the 50 mV headroom budget at a slow corner.
     - Operating-point table in doc/failures.rst; the headroom budget is listed on signoff/pending.
   * - L6
     - The locked bench loaded the tank with an ideal 20 fF and drove a sine; the output buffer bench drove 0.35 V a side where ss_hot gives 0.24 V; the input buffer bench was loaded by an ideal 380 fF.
     - minor
     - Every block bench now loads its block with the next stage and the lane's wire loads, and drives a pulse reference with 20 ps edges through the 100 ohm source (the output buffer from 0.25 V a side).
     - The block benches themselves (locked, core_tune, inbuf, outbuf, dac).
   * - L7
     - largest_step read 0 for an empty window, the DAC bench read 0% overshoot for a DAC that did not move, the start-up bench took t90 from the kick of a core that never started, dac_codes printed its points before its failed-operating-point check, and the lock test passed a dead output carrying the reference's leak-through.
     - serious
     - largest_step raises on an empty window; segloc/settling.py raises on a step the wrong way or too small; a core that ends below 100 times its kick reads 1 us; dac_codes prints no point after a failed operating point; the lock test needs 0.2 V peak-to-peak of output in every cycle of its window, an output edge for every reference edge at both ends of the window, and relock_time accepts a window that starts exactly 10 ns after the step. Rows M2 and M3 replace the lock test's edge rule.
     - tests/test_phase.py, tests/test_settling.py, tests/test_injection.py, tests/test_probes.py, tests/test_sim.py.
   * - L8
     - Span was judged on the model alone, which locked where the lane did not; the lane's 10.5 GHz range spanned 102 deg at ff_hot.
     - serious
     - None yet; raising that window broke other rows (design failures).
     - Rows lane_span_*, every code, every corner.
   * - X1
     - The crossed corners (ss at -20 C and 1.26 V, ff at 85 C and 1.14 V, ff at -20 C, and ss, ff and tt with the passive corners swapped) were not run.
     - minor
     - ``make crossings`` runs the shortest bench of each block there (crossings/segloc_crossings.toml). Every block works at every crossing. dac_settling misses at all six (3.12 to 8.38 ns with the steps across the row boundaries), as at the main corners. Iinj/Iosc reaches 1.04 at ss, -20 C, 1.26 V, beyond the range where equation 2.15 has a lock edge, and the smallest margins are at ss with the passive corners swapped (Iinj/Iosc 0.69, outbuf swing 630 mV).
     - The crossings table in the README.
   * - C1
     - With no code locked, an unlocked code whose beat is a multiple of 250 MHz (code 40 beating at exactly 2 GHz) gives a steady sample at the synchroniser. It is the longest run, one code long, and the search ends on it with fail low.
     - serious
     - The search also fails when its longest run spans fewer than 8 codes. The narrowest locked run of the bench's lanes spans 22 codes, and the steepest step with the weakest locking allowed gives about 16.
     - Case no_lock_aliased of the calibration bench, which ended on code 40 with fail low when the rule was taken out.
   * - C2
     - False locks from aliasing were expected at least about 3.7 codes outside the locked run. With a lock edge of 4 to 7% of f0 the beat can reach 250 MHz 3 codes past the edge, so a false lock there is bridged into the run and the centre moves by 1.5 codes.
     - minor
     - None in the logic, because any sampling rate taken from clk aliases the same beats. The 512-cycle window narrows the band that reads as locked to about 0.5 MHz. Over 1000 random lanes 7 missed this way, and a 1024-cycle window, at twice the search time, left 2.
     - Row cal_centred. Every miss of the calibration bench is printed with its aperture codes and aliased codes.
   * - ML1
     - A linear Cp on the tank of a transient model takes nothing off the locking range. With the model's Cp at 5.7% of C, its locked runs gave fL within 10% of equation 2.17 without the Cp/C term, where equation 2.24 would take off two thirds of it. Equation 2.24 counts the injected current at the device, before Cp takes its share.
     - minor
     - The model keeps Cp as a capacitance of the tank beside the injection transconductor, and its fit matches fL measured from two locked runs by the same code as the transistors', so whatever Cp takes is carried in the fitted loss.
     - tests/test_model.py (fL of a known model against equation 2.17); rows model_fl_fit_* at every corner.
   * - ML2
     - The model's f0 per code came from the free-running core, but the locked tank swings more and its varactors follow the swing. At tt the lane's -60 deg codes landed at -41 and -37 deg, and the model missed the lane by up to 13 deg at the pins.
     - serious
     - The locked bench adds a locked run at the free-running f0 at four more tune levels, whose phases give the locked tank's shift of f0 against the 0.35 V level, and the model's f0 per code is the free-running f0 less that shift. Near zero detuning a shift of f0 and a change of the injection path's phase look the same, so only shifts against one level can be told.
     - Row model_error at every corner; tests/test_injection.py (shifts recovered from known runs); doc/failures.rst holds the attempts.
   * - ML3
     - The core_tune and locked benches drove tune from a source through 1 kohm, an ideal stand-in for the DAC. The lane's free-running f0 at code 37 read 35 MHz under core_tune's at the same tune, and the output buffer's bench, driven from a source, read 46.8 deg where the buffer on the locked tank gave 41 deg.
     - serious
     - Both benches drive tune from the DAC's own output stage (cells/segloc_dac_output.spice, the follower and its sink), with the follower's gate behind the selection switches' resistance, and the buffer's phase comes from the locked bench's outputs with their latch loads.
     - Row model_error; the block benches themselves.
   * - ML4
     - With Iinj/Iosc at or above 1 (tt and ss_cold), equation 2.15 locks every detuning, so all 64 codes lock, the span is set by the ends of the code range, and the calibration search, which fails a run that touches code 0 or 63, fails the lane.
     - serious
     - None in the model or the logic. Both follow the transistors, and the coverage rows, which are open, hold the tuning that would put both ends outside lock.
     - Rows cover_* (pending); the calibration bench's named cases with runs at code 0 and 63.
   * - ML5
     - The lane bench stepped through its codes with steps down, which the follower's sink settles with a 2 ns time constant at ss_hot, and the -60 deg code of the 10.5 GHz range had not locked 10 ns after a step down from +60 deg at tt.
     - minor
     - Each lane transient starts at its first code from the operating point and steps only up: 0 to +30 deg (the re-lock), +30 to +60 deg, and -60 deg in a run of its own. The re-lock's final phase comes from the run that starts settled at the +30 deg code.
     - Rows relock, locked_pm60 and apart_pm60 at every corner.
   * - F1
     - The flow repairs one corner by default, and the stock platform leaves about 1 um between the die edge and the power ring, where the clock pin's via met the ring.
     - minor
     - flow/config.mk sets the slow and fast corners with their Liberty, hold and setup margins, the clock tree's cluster size and buffer distance, the track pitches and a core margin of 20 um. The SDC derates cells and nets by 5% early and late.
     - Rows flow_setup, flow_hold and flow_clean.
   * - M1
     - With a final phase given, the re-lock time checked only the last paired cycle and skipped the lock test, and the lane bench never asked whether its stepped run was locked at its end. A 25 ns stepped run whose output dies at 16 ns read 2.65 ns, and so did one with an output edge missing at 22 ns.
     - serious
     - The re-lock time always runs the lock test over the window that ends at the segment's stop and raises when it fails, and the lane bench prints why and reports no re-lock time.
     - tests/test_phase.py: test_relock_of_an_output_that_dies_raises, test_relock_with_an_output_cycle_missing_raises, test_relock_of_a_dead_output_waveform_raises, test_lane_relock_needs_the_stepped_run_locked, each failing before the mend; row relock at every corner.
   * - M2
     - The lock test placed its expected output edges from the first paired output edge, so an output that sits flat with 0.25 V of leak-through and locks only from 9.5 ns of a 12 ns run read locked, and a window or re-lock segment that ran past the record was accepted.
     - serious
     - Each reference edge of the window gets a half-period bin around where the window's mean phase puts its output edge, and every bin must hold exactly one output edge. A window that ends past the record raises.
     - tests/test_phase.py: test_late_lock_after_leak_through_is_unlocked, test_window_past_the_record_raises, test_relock_segment_past_the_record_raises, each failing before the mend.
   * - M3
     - The drift was taken over the window's cycles and the cycle before it, about 5.05 ns at 10.5 GHz instead of the 5 ns of the lock rule.
     - minor
     - The drift covers exactly the window's cycles. An edge lost or gained at the window's start is caught by the bins of M2.
     - tests/test_phase.py: test_drift_leaves_out_the_cycle_before_the_window, test_drift_of_a_ramp_spans_the_window_edges, failing before the mend.
   * - M4
     - largest_step, nearest_code and span returned numbers for phases that hold NaN, span took phase and flag arrays of unequal length, the fundamental took reversed time, and the free-running f0 took a 3 ns record against its 5 ns window and read a missing cycle as a lower f0.
     - serious
     - Each raises on such input. The free-running f0 also raises when any period lies more than 25% from the median.
     - tests/test_phase.py: test_per_code_figures_reject_non_finite_phase, test_per_code_figures_reject_unequal_flags, test_fundamental_rejects_reversed_time; tests/test_injection.py: test_free_running_f0_needs_the_whole_window, test_free_running_f0_with_a_missing_cycle_raises; each failing before the mend.
   * - M5
     - The model's fit returned its eighth run whatever its errors, and only its f0 and fL had rows, so span, step and the chosen codes could come from a model whose K or phase at zero detuning was off.
     - serious
     - A fit that ends outside the rows' bounds (f0 within 0.01 fL, fL within 2%, K within 5%, phase at zero detuning within 1 deg) raises after the bench prints its figures. The tighter targets only stop the iteration early. The model bench prints the K and zero-detuning phase errors.
     - tests/test_model.py: test_fit_ending_outside_its_tolerances_raises, test_fit_errors_of_k_and_offset, failing before the mend; rows model_k_fit_* and model_offset_fit_* at every corner.
