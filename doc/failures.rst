===============
Design failures
===============

Each failure met while the stage was built is kept here with its cause and the
fix that followed. Runs are named by bench and corner.


1. Mirror ratios
================

The first amplifier netlist drew wide devices as single fingers (up to 230 um).
In this kit's models a wide single finger carries markedly less current per
micrometre than the same width in 5 um fingers (a PMOS of 20 um in one finger
gave 23 uA where two 10 um fingers gave 36 uA, mos_tt), so the tail, the loads
and the booster sources did not follow the bias unit. Every analog device is
now drawn in fingers of 5 um or less, and each mirror uses the finger width of
its reference.

2. Bias currents above the unit
===============================

The bias units run at 1 to 2 uA/um, and their copies at high drain voltage
carried about 18 % more than the reference (24 uA against 20 uA, operating
point at tt), so VA, the tail drain level and VRST came out 20 % high. The
current references moved to L = 1 um and the level resistors were set at the
currents that the mirrors deliver, which brought VA to 0.318 V, the tail drain
to 0.149 V and VRST to 0.200 V at tt.

3. Output common-mode offset
============================

The first stage run at tt (stage bench) read the output common mode 11 mV
below VCM. The load replica that sets VBCM is diode connected at about 0.7 V
drain voltage, while the loads sit at 0.21 V, so at the same gate voltage the
loads carry less and the CMFB half has to make up the difference. The replica
was narrowed from 8 um to 7.6 um, which brought CMCTL to within 1 mV of VBCM in
the amplifier's operating point at tt.

4. Gain bench operating point
=============================

With the tolerances that the gain read needs (reltol 1e-6, vntol 1e-8) the
operating point of the whole stage never converged, and ngspice stopped with
"Transient op failed, timestep too small" (gain bench, tt). Looser settings
(reltol 1e-5 alone, or with gmin and source stepping) failed too. The gain
bench now starts from its initial conditions (uic) and its warm-up brings up
the bias and the common mode before the first held level.
