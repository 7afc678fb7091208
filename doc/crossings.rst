=======================
Crossings of the ranges
=======================

1. Conditions
=============

The stage is signed off at tt, ss_cold, ss_hot and ff_cold, where the
resistors and capacitors follow the MOS corner and the supply follows the
temperature. The specification's ranges (supply 1.14 V to 1.26 V, -40 C to
85 C, MOS ss and ff, resistors and capacitors wcs and bcs) also allow the four
crossings below. Each block's shortest bench was run once at each of them,
outside CI. The hbt setting follows the passives, and no HBT is placed in the
stage.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 10 50

   * - Crossing
     - MOS
     - Res, cap
     - Supply
     - Temp
     - Set by
   * - X1
     - ss
     - wcs
     - 1.26 V
     - -40 C
     - corner ss_cold with ``--at vdd=1.26``
   * - X2
     - ff
     - bcs
     - 1.14 V
     - 85 C
     - corner ff_cold with ``--at vdd=1.14 --at temp=85``
   * - X3
     - ss
     - bcs
     - 1.14 V
     - 85 C
     - corner ss_bcs_hot of the scratch configuration
   * - X4
     - ff
     - wcs
     - 1.26 V
     - -40 C
     - corner ff_wcs_cold of the scratch configuration

The runs are made from the root of the project by::

   tclsh scripts/crossings.tcl
   tclsh scripts/crossings.tcl x1_aperture x2_aperture

The script writes a scratch configuration under build/crossings, which
includes the stage configuration and adds the two passive crossings as
corners, because signoff/ must hold only configurations that CI runs. Each
run is one ``signoff sim`` of one bench at one crossing with ``--schematic``,
``--samples 0`` and one core, and at most three run at once. The script then
prints every figure below with the CPU time of its run (user and system, from
/usr/bin/time). The figures of sections 2 to 5 are from the schematic, and
section 6 names the view of each.

2. Loops
========

The loops bench breaks the main, booster and common-mode loops of the OTA,
both boosters and the CMFB in one run. Its figures at each crossing are
listed below against the rows' bounds.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 12

   * - Figure (schematic)
     - Bound
     - X1
     - X2
     - X3
     - X4
     - Status
   * - Main loop, main_pm_deg
     - >= 60 deg
     - 91.8
     - 86.5
     - 88.9
     - 88.1
     - met
   * - NMOS-cascode booster, boost_n_pm_deg
     - >= 60 deg
     - 64.6
     - 62.6
     - 62.3
     - 65.0
     - met
   * - PMOS-cascode booster, boost_p_pm_deg
     - >= 60 deg
     - 64.7
     - 70.7
     - 72.0
     - 65.5
     - met
   * - Common-mode loop, cm_pm_deg
     - >= 45 deg
     - 75.5
     - 81.2
     - 79.7
     - 78.4
     - met
   * - Booster speed, boost_ratio
     - >= 1
     - 1.148
     - 1.317
     - 1.177
     - 1.209
     - met
   * - Held nodes, op_delta_mv
     - <= 2 mV
     - 3.27
     - 3.74
     - 0.33
     - 1.57
     - missed at X1 and X2
   * - CPU time (s)
     -
     - 280
     - 221
     - 228
     - 269
     -

The main loop crosses unity at 150 MHz at X1 and X4 and at 107 MHz at X2 and
X3. The op_delta misses at X1 and X2 came from the held nodes that follow the
outputs. After the loops deck pinned the outputs to their transient levels
by DC chokes in both phases (failure note 60), ``tclsh scripts/crossings.tcl
x1_loops`` and ``x2_loops`` read op_delta_mv at 0.18 mV and 0.60 mV. The
table above predates the booster compensation of failure notes 43 and 65.
Rerun with the series resistor of note 65, the main loop read 92.25 and
86.62 degrees, the NMOS-cascode booster 77.42 and 69.59, the PMOS-cascode
booster 64.66 and 70.63, the common-mode loop 75.54 and 81.19, and
boost_ratio 1.356 and 1.273 (X1 and X2), every row met.

3. Thresholds and decision delay
================================

The thresholds bench was run without mismatch (``--samples 0`` leaves out the
rows that need samples, and the log reads a delvto of zero). Its systematic
error is the largest distance of the six comparator thresholds from their
ideal levels, found by bisection to 0.1 mV. The decision delay is taken at
1 mV of overdrive on the +1/8 comparator.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 12

   * - Figure (schematic)
     - Bound
     - X1
     - X2
     - X3
     - X4
     - Status
   * - Systematic threshold error, error_mv
     - <= 4 mV
     - no figure
     - 0.05
     - 0.75
     - 0.05
     - not measured at X1
   * - Decision delay, delay_ns
     - <= 0.8 ns
     - no figure
     - 0.408
     - 0.698
     - 0.327
     - not measured at X1
   * - CPU time (s)
     -
     - 261
     - 236
     - 225
     - 235
     -

After the comparator's input switches were halved and the latches started
decided (failure note 67), ``tclsh scripts/crossings.tcl x1_thresholds``
completed at X1 with error_mv 0.05 mV and delay_ns 0.535 ns, both met
(128 CPU s). The earlier run is described below.

Note that at X1 ngspice stopped in the tenth bisection step with a timestep too
small at node vrefp (1.83 ns into the transient), so the bench printed neither
figure. Both delay transients after the search did complete, and their
strobe-to-decision times in the log are 0.55 ns and 0.51 ns. Because the bench
gives no figure when a search step fails, X1 counts as not measured. At X3 the
error grows with the threshold (0.15 mV, 0.45 mV and 0.75 mV for the inner,
middle and outer pairs), which is a ratio error of the threshold capacitors
and not an offset.

4. Decisions
============

The decisions bench holds each comparator undecided in turn and compares the
encoder's code with the DAC selects, 20 mV either side of every threshold.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 12

   * - Figure (schematic)
     - Bound
     - X1
     - X2
     - X3
     - X4
     - Status
   * - Code against DAC, mismatches
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - CPU time (s)
     -
     - 344
     - 270
     - 276
     - 298
     -

5. Aperture
===========

The aperture bench, the longest of the four, was run at X1 and X2 only. Its
figure is the skew between the effective sampling instants of the MDAC and
the flash on a 37.5 mV/ns ramp.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 12

   * - Figure (schematic)
     - Bound
     - X1
     - X2
     - X3
     - X4
     - Status
   * - Aperture skew, skew_ns
     - <= 0.3 ns
     - 0.340
     - 0.112
     - not run
     - not run
     - missed at X1
   * - CPU time (s)
     -
     - 547
     - 422
     -
     -
     -

At X1 the effective instant of the MDAC falls up to 0.71 ns before the PH1E
edge, at the outer thresholds, and that of the flash 0.37 ns to 0.38 ns before
it. The MDAC lag that keeps the row open at ss_cold is smaller at the higher
supply but still sets the skew. After the flash change of failure note 67,
``tclsh scripts/crossings.tcl x1_aperture`` read skew_ns at 0.113 ns at X1,
met (338 CPU s).

6. Noise
========

The noise bench was run at X1 and X4 by ``tclsh scripts/crossings.tcl
x1_noise x4_noise`` (schematic). X2 and X3, where 85 C meets the kit's
smallest capacitors, are rows of their own in signoff/crossings.toml,
which CI runs with the extracted OTA, boosters and CMFB (corners ff_hot and
ss_bcs_hot). The figures below are for 240 fF units and the bench that
counts the charge on the OTA's input gates (failure note 70).

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 12

   * - Figure
     - Bound
     - X1
     - X2
     - X3
     - X4
     - Status
   * - Input noise, input_uv_rms
     - <= 200 uV
     - 127.8
     - 178.2
     - 184.6
     - 122.2
     - met
   * - Sampled part, sampled_uv_rms
     -
     - 98.0
     - 133.1
     - 137.0
     - 93.8
     -
   * - Amplifier part, amplifier_uv_rms
     -
     - 82.1
     - 118.5
     - 123.7
     - 78.3
     -
   * - Held nodes, op_delta_mv
     - <= 2 mV
     - 0.32
     - 0.46
     - 0.33
     - 0.29
     - met
   * - CPU time (s)
     -
     - 90
     - 402 for both
     -
     - 91
     -

X1 and X4 are schematic figures and X2 and X3 extracted ones, from single
runs (``signoff run signoff/crossings.toml`` for X2 and X3). With 120 fF units and the earlier bench, which read only the voltage
across the units, X2 and X3 read 208.8 uV and 217.6 uV.

7. Runs not made
================

The two cases found at X1 (the thresholds search that stopped and the
aperture skew of 0.340 ns) were met in the reruns of sections 3 and 5, so no
case of the crossings stays open.

The following were not run at the crossings: the aperture bench at X3 and X4,
the threshold rows with mismatch samples (threshold and search_drift), the
stage, settle, gain and startup benches, and the block benches of the drawn
OTA, boosters and CMFB. The loops, thresholds, decisions and aperture
benches were not rerun at the crossings with the 240 fF units. The thresholds and decisions benches were not
rerun at X2 to X4 after the comparator change.
