Design review
=============

The lane plan was reviewed against the specification before design work, and again later from the specification and the plan alone. Each finding below holds a failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows R1 to R14 come from the first review and rows S1 to S5 from the second.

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
     - Row model_error. The model is not built yet, so this item waits for it (pending list).
   * - R7
     - Lane rows met at stand-in codes would count as met, and fail CI when the model moves the codes by two.
     - serious
     - The lane bench prints its code-dependent figures under names of its own for non-binding rows, and locked_pm60, apart_pm60, relock and model_error stay pending until the model chooses the codes.
     - signoff/pending and the rows locked_pm60_est, apart_pm60_est, relock_est and standin_error_est.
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
     - Calibration bench. The calibration logic is not built yet (pending list).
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
     - Calibration bench. Not built yet; the rule stands in the pending row of the calibration logic.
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
     - The stand-in and the offset bench use equation 2.15 at the measured injection ratio, and the step is judged in degrees through it.
     - Rows step_standin_* at every corner; tests/test_locking.py.
   * - S5
     - The offset bench named no range, so the less sensitive 8.5 GHz range could pass the row.
     - serious
     - Every mismatch draw is evaluated in both ranges, and each range's sigma is held to 4 deg. The locked row reads the 10.5 GHz range.
     - Rows offset_8g5 and offset_10g5.
