=============
Design review
=============

1. Scope
========

The plan of the stage was reviewed before design by readers who had no part in
it. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, logic sequences, CPU time) and reported only
faults they could show. A second reading of the plan added cases S1 to S5. The
table below keeps each failing case, its severity, the fix and the test or run
that covers it, with what that run showed. A run that has not been made yet is
said so.

2. Findings
===========

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - A PMOS-input latch with its gates at VCM has only about 0.49 V of
       gate drive at ss_cold and regenerates in 2 to 5 ns, longer than the
       1.1 ns from LAT to PH2.
     - blocker
     - Comparator top plates are reset to VRST near VSS, so the pair has
       nearly a full supply of drive.
     - thresholds bench prints delay_ns at 1 mV overdrive at every corner,
       row decision_delay (section 3).
   * - R2
     - At 60 degrees of phase margin the two-pole envelope needs 9.6 tau to
       reach 0.29 mV and misses at the slow corners.
     - major
     - Phase margin of at least 70 degrees as the design target, tau at most
       1.0 ns at the worst corner.
     - settle bench prints the error at 9.5, 10.0, 10.5 and 11.2 ns;
       loops prints main_pm_deg. Judged at the corners in the next step.
   * - R3
     - Levels closer than 9.4 mV to a threshold and 10 mV of systematic
       threshold error allow wrong codes.
     - major
     - Levels at -290.625 + 18.75 k mV, 9.375 mV from every threshold;
       systematic error at most 4 mV.
     - stage bench levels and the nominal thresholds at tt (section 3).
   * - R4
     - With comparator 2 undecided the encoder and the DAC disagreed by one
       code, an output error of 128 LSB.
     - major
     - Output latches freeze UP and DN; the code and the DAC both use the
       frozen DN1 to DN3 and UP4 to UP6.
     - decisions bench, each comparator held undecided in turn, run by
       make check (decisions.mismatches). The logic bench holds each
       comparator of the stage model undecided in turn, with inputs within
       Vref/8 of its threshold (row logic_bench).
   * - R5
     - A transient that counts from t = 0 scores the start-up of the
       switched-capacitor CMFB.
     - major
     - Benches start from .ic near the operating point and warm up at least
       10 periods.
     - stage bench repeats level 1 as conversion 33 (repeat_delta_mv) and
       prints the output common mode at each read point (cm_error_mv).
   * - R6
     - The gain bench would read settling error as finite gain.
     - major
     - PH2 held 200 ns, OTA input read at its end, reltol 1e-6.
     - gain bench read at 200 ns and 400 ns (gain_drift_db).
   * - R7
     - Nodes reached only by capacitors have no valid operating point in
       .ac and .noise.
     - major
     - Those nodes are held at their transient values through 1 Tohm.
     - loops and noise decks print op_delta_mv beside the held values.
       The loops deck also pins the outputs to their transient levels by
       DC chokes in the PH1 operating point, which had found a second
       solution at ss_cold (failure note 60); cm_loop then read
       69.58 degrees there (signoff sim, extracted core).
   * - R8
     - At ss_hot the cascodes leave saturation at the output extremes.
     - major
     - Replica-biased tail drain and VA that track temperature; VC at
       VDD - 0.21 V.
     - gain bench prints Vds - Vdsat of the nine stack devices at both
       output extremes (section 3).
   * - R9
     - The noise budget left out the top-plate parasitic and the PH2
       switches.
     - minor
     - Cu of 100 to 120 fF, OTA and switch share held to 70 uV.
     - noise bench at ss_hot.
   * - R10
     - A residue of exactly +Vref at +FS wraps the backend word.
     - minor
     - Backend saturates, correction clamps to 0 to 1023.
     - logic bench, +-FS and +-1.05 FS through the stage model at design
       values and a saturating backend, expecting 0 and 1023 (row
       logic_bench). 0 failures around the stage model of commit 6e0e412,
       as the earlier bench with an ideal stage written in it.
   * - R11
     - CI time close to its budget.
     - minor
     - One transient for 32 levels, parallel threshold search.
     - Each bench timed once (datasheet, verification section).
   * - S1
     - Settling and model agreement are never simulated with the extracted
       amplifier, so layout parasitics at the cascode and booster nodes can
       cost phase margin unseen.
     - major
     - The drawn OTA, boosters and CMFB are to be extracted by CI and
       included in the stage used by the settle and model benches.
     - model bench at every corner, row model_agreement.
   * - S2
     - A comparator that decides late in PH2 changed UP or DN at the falling
       edge of PH2, where the code is registered.
     - major
     - FRZ, set by PH2 and reset by the next PH1, holds the output latches
       closed until the next sampling phase.
     - decisions bench (undecided comparators) and the clocks block. The
       flow times the code inputs' hold against the PH1 rise that reopens
       the output latches: 0.88 ns of slack at the fast corner.
   * - S3
     - The settle bench could precharge the next-stage load to the answer.
     - major
     - Each measured step follows a conversion with the opposite full-scale
       residue, in the normal and in the held run.
     - settle bench sequence.
   * - S4
     - A threshold search that reloads the netlist draws new mismatch at
       every step and reports thresholds near the mean.
     - major
     - The search changes only the input sources between transients, so
       the draws stay fixed.
     - thresholds bench prints mismatch_drift_uv from one device at the
       first and last step.
   * - S5
     - The common-mode loop was checked only in PH2, where the load is
       heaviest.
     - major
     - The loop is analysed in PH1 and PH2, each with its own load, and the
       lower margin is reported.
     - loops bench, cm_pm_deg.

3. Review of the first transistor-level stage
=============================================

The first stage at transistor level was reviewed again, with its netlists,
benches and the logs of one sign-off run. The comparator's spread was traced
by rerunning one sample with the mismatch draw kept on one device group. The
findings and what answered them are listed below. Runs are `signoff sim` of
one bench at one corner unless the text says otherwise, and every figure is
from the schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - T1
     - Random threshold error of 51 mV worst over 20 samples, set by the
       output latch pair behind a first stage with a gain of 3.5.
     - blocker
     - Static preamplifier (PMOS pair, cascodes, kit resistor loads) in
       front of a StrongARM latch.
     - thresholds bench, 20 samples at tt: 22.55 mV worst (sample 13),
       first-stage gain 4.6. The worst sample read 16.55 and 18.15 mV in
       earlier revisions of the bench, which placed the extracted OTA ahead
       of the comparators, so the comparators drew other mismatch values
       from the same seed. The seed-13 trace is in doc/failures.rst.
   * - T2
     - Systematic threshold error up to 21 mV at the slow corners from the
       strobe kick through input-dependent switches.
     - major
     - The static preamplifier gives no strobe kick on the top plates; the
       input switches stay closed through the strobe.
     - thresholds bench without mismatch: at most 0.55 mV at every corner.
   * - T3
     - The regenerating stage was a double-tail latch, not a StrongARM.
     - major
     - PMOS-input StrongARM latch behind the preamplifier.
     - decision delay 0.48, 0.80, 0.70 and 0.33 ns at tt, ss_cold, ss_hot
       and ff_cold (row decision_delay), with all six comparators on the
       input of comparator 4 as in the flash.
   * - T4
     - Settling 0.733 mV at ss_hot, set by the main loop at 1.7 ns with
       boosters no faster than the closed loop.
     - major
     - 13 ns amplification, 720 uA tail with lighter cascodes, booster
       capacitors set for margin first, a series resistor on the
       NMOS-cascode booster's capacitor.
     - settle bench every corner; loops bench prints main_fu_mhz,
       boost_n_fu_mhz, boost_p_fu_mhz and boost_ratio (row booster_speed).
   * - T5
     - Noise 203.9 uV at ss_hot with no breakdown.
     - major
     - The noise bench lists its five largest contributors; 120 fF units
       and a quieter NMOS-cascode booster.
     - noise bench every corner (section 4).
   * - T6
     - A threshold search that ends at its bracket printed the bracket.
     - minor
     - The measurement fails a search that ends within one step of its
       bracket.
     - tcltest thresholds-bracket-edge on tests/cases/.
   * - T7
     - Stack devices out of saturation at the output extremes.
     - major
     - Project row stack_margin; three attempts in doc/failures.rst.
     - Open: the five saturation voltages add to the whole headroom at
       ss_hot (section 4).
   * - T8
     - AC and noise operating points 3 to 4.5 mV from the transient.
     - minor
     - Reads near the end of each phase, and VCMI held at its running
       level, which sits up to 5.5 mV below its DC level.
     - Rows loops_operating_point and noise_operating_point, at most
       0.61 mV at every corner (loops and noise benches).
   * - T9
     - Output common mode 3.5 to 11.4 mV off VCM.
     - minor
     - Load replica with the stack's own drain voltages.
     - Project row output_common_mode, at most 5 mV (section 4). Open at
       7.74 mV (ss_cold) and 7.63 mV (ff_cold) in the CI run of 46311b1.
       With both CMFB banks sensing in PH2 (scratch run, ss_cold) it read
       6.2 to 6.9 mV, so the replica that makes VBCM sets it, not the two
       phases (failure note 61).
   * - T10
     - CI took 229 CPU minutes.
     - major
     - Start-up run cut to 13 periods, settled start states, gain bench
       at the stage's reltol, truncation tolerance 20 to 50 in the
       transient decks, shorter threshold and aperture searches, no delay
       runs in mismatch samples, one transient for the decisions bench.
     - .ci/run timed on a clean clone (section 4).
   * - T11
     - Comparator units of 3 um lie below the capacitor model's range.
     - minor
     - Kept, and stated at the units and in the datasheet.
     - None; a caveat.
   * - T12
     - The thresholds bench took VRST from an ideal source.
     - minor
     - The bench takes VRST from a copy of the OTA's reference units and
       reset branch, with their sizes.
     - thresholds bench, every corner.
   * - T13
     - MDAC and flash sample up to 1.1 ns apart.
     - major
     - Top-plate switches at 6u/12u with their PMOS well on VCMI, input
       switches at 8u/16u. Wider top-plate switches cost the residue row
       at ff_cold. Flash input TG halved, so the flash lags the input about
       as much as the MDAC at every corner, and the bench reads the MDAC's
       held charge through a cubic of DC levels.
     - aperture bench, row aperture_skew: 0.213 ns at tt, 0.243 ns at
       ss_cold, 0.172 ns at ss_hot and 0.229 ns at ff_cold (CI run of
       0f35a92). Met. The
       logic bench and make sndr give the stage model's flash its input
       skew_s() after the MDAC's; the logic bench adds a full-scale sine
       near Nyquist and 37.5 mV/ns ramps with the 0.3 ns of the row.
   * - T14
     - Opening the flash input switches first stores input-dependent
       charge.
     - major
     - Input switches stay closed through the strobe.
     - thresholds bench without mismatch, as T2.
   * - T15
     - The CPU estimate was four times too low.
     - major
     - Each bench timed; the budget is tracked in signoff/pending.
     - Section 4.
   * - T16
     - Noise bench omitted the OTA gate charge; stage read 219 to 266 uV.
     - major
     - 240 fF units, top-plate short; probe counts gate charge.
     - noise bench, every corner; signoff/crossings.toml at 85 C, bcs.
   * - T17
     - Settle bench ran at truncation tolerance 20, 400 ps steps and a uic
       start; it read 0.05 mV low at ss_hot.
     - minor
     - Default tolerance, 100 ps steps, start from the operating point with
       PH1 high.
     - settle bench, every corner.
   * - T18
     - Residue figures were read only with 50 ohm input sources; no
       document said.
     - minor
     - Input drive stated at the ports and operating conditions.
     - stage bench at ff_cold with 25 ohm inputs, 10 ohm references
       (scratch run): residue row missed.
   * - T19
     - Residue figures were read only with 0.1 ns clock ramps through
       100 ohm; no document said.
     - minor
     - Clock drive stated at the ports and operating conditions.
     - an issue's stage run, not rerun here: extracted, ff_cold, kit buffer
       clocks, trtol 1, 1.221 mV.

4. Runs
=======

The runs below are `signoff sim` of one bench at one corner, or the CI
run a row names, made when each row was written or last updated, on the
design of that time; the present figures are those of the datasheet's
results table. The drawn OTA, boosters and CMFB are extracted unless a
line says schematic; the comparators, MDAC, clocks and encoder are
schematics in every run. The table gives what each run showed.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Id
     - Run
     - Result
   * - R1, T3
     - thresholds bench without mismatch, every corner (schematic)
     - decision delay 0.476 ns at tt, 0.796 ns at ss_cold, 0.701 ns at
       ss_hot and 0.332 ns at ff_cold, within the 0.8 ns of row
       decision_delay.
   * - R2, T4
     - settle bench at ss_hot; loops bench at ss_hot, ss_cold and ff_cold
     - 0.189 mV at 12.7 ns (0.508, 0.365 and 0.262 mV at 11.2, 11.7 and
       12.2 ns) against 0.29 mV. Main loop 85.7 to 94.4 degrees. Booster
       crossings over the main loop's: 1.45 at ff_cold, 1.07 at ss_cold and
       1.09 at ss_hot (row booster_speed, met).
   * - R3, T1, T2, T14
     - thresholds bench, 20 samples at tt; without mismatch at every
       corner; stage bench at tt, ss_cold and ss_hot (schematic)
     - 22.55 mV worst over 20 samples (sample 13), first-stage gain 4.6;
       systematic
       error at most 0.55 mV; no wrong code in the three stage runs
       (residue error 0.48, 0.38 and 0.26 mV).
   * - R4
     - decisions bench at tt (schematic); the model's own bench
     - mismatches = 0. The model with each comparator held undecided in
       turn gives a code within one of the ideal and the residue of that
       code in all 350 cases.
   * - R5, T9
     - stage bench at every corner, with a settled start state and the
       warm-up at the last level
     - repeat_delta_mv 0.002, 0.006, 0.013 and 0.005 mV at tt, ss_cold,
       ss_hot and ff_cold against 0.05 mV. The output common mode reads
       2.7, 7.7, 1.7 and 7.6 mV off VCM against 5 mV (row
       output_common_mode, open).
   * - R6
     - gain bench at tt (schematic), reltol 1e-6, 1e-5 and 1e-4
     - 84.998, 84.997 and 84.997 dB; gain_drift_db 0.005 dB.
   * - R7, T8
     - loops and noise benches, every corner
     - op_delta_mv at most 0.61 mV (loops bench, ff_cold) with VCMI held
       at its running level, which sits up to 5.5 mV below its DC level.
   * - R8, T7
     - gain bench at ss_hot (schematic), stack margins at +-0.3 V output
     - NMOS cascode -46 mV, PMOS cascode -4 mV; three attempts in
       doc/failures.rst. Open.
   * - R9, T5
     - noise bench at ss_hot
     - 196.6 uV (149.5 uV sampled, 127.7 uV amplifier), the five largest
       contributors printed; the top-plate switches lead the sampled part.
   * - S1
     - settle, loops, noise and model benches with the extracted core
     - as R2 and R9; the stage configuration lists the four drawn blocks
       with their layouts. The model, fitted from block runs at each
       corner, meets the whole stage on the full-scale step within 0.042,
       0.020, 0.010 and 0.083 mV at tt, ss_cold, ss_hot and ff_cold against
       0.15 mV.
   * - S4
     - thresholds bench, 20 samples at tt
     - mismatch_drift_uv 0 in every sample.
   * - T6
     - tcltest thresholds-bracket-edge
     - a search that ends at its bracket fails.
   * - T13
     - aperture bench at every corner (schematic)
     - skew 0.213, 0.243, 0.172 and 0.229 ns at tt, ss_cold, ss_hot and
       ff_cold against 0.3 ns (CI run of 0f35a92; 0.602 ns at ss_cold before the flash input
       TG change, 1.25 ns before the switch change). Met. The model takes
       these figures as the flash's lag behind the MDAC (skew_s), for the
       SNDR run.
