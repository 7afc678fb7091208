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

5. Threshold search hit its bracket
===================================

The first thresholds run (tt, seed 1) gave thresholds up to 51 mV from ideal,
several at the edge of the +-51.2 mV search bracket. In the output latch the
tail device (2 um) overpowered the release devices (3 um), so both sides
drooped and the latch regenerated on its own mismatch before the integrator
had moved. The latch tail was cut to 1 um and the release devices widened to
6 um.

6. Reference-dependent threshold gain
=====================================

The reference and VCM bottom-plate switches of the threshold network opened
before the top-plate reset, whose gate sits at VRST and turns off last, so
their injection, which depends on the reference level, was stored in the
threshold (+2.1 % gain error, tt). These switches now run on a local late copy
of P2.

7. Reset kick on floating top plates
====================================

When the comparator core reset at the rise of PH1, the channel charge of the
input pair landed on the floating top plates, which went to -0.35 V and leaked
through the reset switch, giving tens of mV of offset. The strobe is now gated
so that the core evaluates from LAT until just after PH2 rises and resets while
the top plates are still held at VRST.

8. Comparator threshold error, still open
=========================================

With mismatch (thresholds bench, tt, 20 samples) the worst threshold error is
15.6 to 51.2 mV against the limit of 25 mV, with a sigma of 17 to 24 mV for
each comparator. Without mismatch the error is 5.95 mV at tt and 20.5 mV at
ss_cold (a gain error of -3 % and -11 %), and the decision delay is 0.69 ns at
tt and 0.92 ns at ss_cold. The first stage of the dynamic comparator gives a
gain of only about 3.5 before the latch trips, so the latch offset dominates,
and the evaluation kick on the top plates passes through input switches whose
resistance depends on the input level.

A second design was tried in bare runs: a PMOS pair with a triode tail
integrating onto a StrongARM latch with NMOS inputs, input switches held until
the decision is frozen, and a wider input switch. Its best version reached
8.35 mV systematic error at tt, 12.05 mV at ss_cold, 0.96 ns of delay at
ss_cold, and an estimated sigma of about 8 mV from one seed. It misses every
target and did not replace the first design. The kick of the tail node through
the pair's gate capacitance lifts both top plates by 0.15 to 0.25 V, which cuts
the first-stage gain and makes the gain error. Cancelling that kick (a dummy
capacitor driven against the tail, or a static low-current preamplifier) is
the next step. Both comparators also evaluate a second time while LAT is high
after PH2 falls, which doubles their supply current; gating the strobe with a
delayed FRZB removes it.

9. Loop holds for the AC and noise decks
========================================

The nodes that only capacitors reach were first held at their transient values
through 1 Tohm. The off switches around them leak about 1 nS, so the hold lost,
the outputs railed to 0.06 to 0.2 V and no operating point was found. Each held
node is now tied through 1 Mohm (noiseless, 1e15 ohm during the transient) to a
source that follows the outputs by the capacitive divider, which keeps the hold
poles near 200 kHz, far below every loop's crossing, and lands the operating
point on the transient's charge state.

10. Booster phase margin
========================

The first loops run (tt) gave 51 and 40 degrees for the two booster loops. The
booster mirrors were drawn at L = 1 um, whose gate capacitance put a pole near
the booster's own crossing. Shorter mirrors (L = 0.3 um) gave 51 and 49
degrees, and a 123 fF capacitor on each booster output moved the crossings to
141 and 167 MHz, still above the main loop's 109 MHz, for 66 degrees on both.

11. Whole-stage operating point
===============================

Newton's method, gmin stepping and source stepping never converge for the
whole stage, and ngspice fell back on its transient operating point, which
worked until a capacitor was added on each booster output (settle bench, tt,
"Transient op failed"). The stage, settle and gain benches now start from
their initial conditions (uic) and warm up for 10 to 12 periods.

12. Undershoot read as a failed measure
=======================================

The decisions bench starts every read at -1 and treated any negative reading
as a measure that had failed. At ss_cold, ss_hot and ff_cold a logic low sits a
few tens of microvolts below ground, so the bench printed no figure. A failed
read is now anything below -0.5 V.

13. Planted fault that stalled its bench
========================================

The first planted fault swapped the inputs of the NMOS-cascode booster and was
aimed at the gain bench. With the booster loop turned positive, the gain bench
at its tight tolerances ran for more than 20 minutes at every corner without
finishing, so the fault could only have ended in a time-out. The planted fault
now leaves out the booster's output capacitor, a slip that moves the
boost_n_loop figure and that the short loops bench reads.

14. Start-up figure of zero
===========================

The first start-up bench ramped the supply over 500 ns, and by the end of the
ramp the residue was already within its band at every corner, so the time
from the end of the ramp read 0 ns. The ramp is now 100 ns, which leaves the
bias, the CMFB and the first conversions to settle after it (73.7 ns after the
ramp at tt, startup bench).

15. Settling at typical with no margin
======================================

The first whole-stage settle run at tt read 0.289 mV against 0.29 mV, with the
error falling by a time constant of about 1.2 ns (beta fu near 138 MHz, the
same as an AC run of the amplifier with 0.6 pF per side). The tail went from
460 uA to 560 uA with the input pair, cascodes and loads scaled to keep their
current densities, which raised the crossing to 159 MHz in the same AC run.
The comparator fixes of items 5 to 7 landed at the same time, and the next
settle run at tt read 0.014 mV, so the share of each change was not
separated.

16. Failed loop read printed as zero
====================================

An error inside a control loop of the loops deck skipped the comparison of
the held nodes, and op_delta_mv was printed as 0. The figure now starts at
1e6 and takes the worst difference only when every node was compared.

17. Notches beside the via pads
===============================

The first CMFB draw had Metal3 spacing errors in Magic's check (M3.b, 8
places). Each via pad was 0.40 um square on a 0.36 um jumper of the same net,
and two pads 0.19 um apart on one jumper left a notch narrower than the
spacing rule. Every pad is now exactly as wide as the wire that leaves it
(0.36 um across a Metal3 jumper or a Metal4 bus).

18. Terminal rows read from labels that do not exist
====================================================

Single-finger devices carry the labels D and S, not D0 and S1. The draw asked
for D0 first, Magic's label search failed without an error and left the box
where it was, so the source links of every single-finger device were drawn
beside the stripes and Magic reported Metal1 spacing errors. The draw now
reads the cell's port list and looks up only the labels that are on it.

19. Jumpers of two rows on one track
====================================

In the first booster draw the rows of 5 um units lined up, so jumpers from
one row to a bus beyond the next row ran on the same track as that row's own
jumpers (the draw's own net check stopped with dozens of pairs closer than
0.25 um). Every row now reaches only a band of buses directly above and below
it, and a net in several bands is joined by a riser in a lane beside the
rows.

20. Tie of the wrong type under an NMOS row
===========================================

The first booster draw put an N+ tie under the NMOS row, because the tie type
was taken from the first letter of the row type, and Magic's check reported
NW.e. NMOS rows now get a substrate (P+) tie and PMOS rows a well (N+) tie.

21. Load units of half the width
================================

LVS of the PMOS-cascode booster found XMSR and XMSO at W = 20 um against
40 um in the schematic, and the extracted unity-gain frequency read 28 MHz at
ss_hot (block_boost_p bench). Each of the two units per device had 2 fingers
where the schematic's 8 fingers need 4. The unit is now 4 fingers of 5 um.

22. Resistors without EXTBlock
==============================

The first OTA GDS failed LVS with no rppd found, and the extracted OTA read a
transconductance of 0.06 mS at ff_cold against 3.4 mS from the schematic
(block_ota bench), because every bias level hung on an open resistor. Magic
writes the kit's rppd cells without EXTBlock (111/0), and its own reading of
the GDS then finds no resistor. make layout now adds EXTBlock over every
resistor body after the draw.

23. Settling at ss_hot set by the main loop
===========================================

With the 13 ns amplification phase the settle bench at ss_hot read 0.291 mV
at 12.7 ns against 0.29 mV, and the reads at 11.2, 11.7, 12.2 and 12.7 ns
(0.736, 0.543, 0.397 and 0.291 mV) fell with one time constant of 1.6 ns. The
loops bench at the same corner put the main loop's crossing at 96.5 MHz with
92 degrees of margin, which is that time constant, while the boosters crossed
at 115 and 130 MHz. The tail therefore went from 560 uA to 640 uA, with the
pair, cascodes and loads widened at their current densities, and the
unit capacitor from 110 fF to 120 fF for the noise (item 24). The settle bench
at ss_hot then read 0.152 mV, falling with 1.46 ns (schematic).

24. Noise at ss_hot
===================

The noise bench at ss_hot read 203.8 uV against 200 uV, 156 uV sampled and
131 uV from the amplification phase. Its new contributor list showed that
the sampled part is the kT/C of the sampling network (the top-plate switch
is its largest resistor), and that a third of the amplifier part came from
the NMOS-cascode booster: its noise at the cascode gate reaches the output
through the capacitance of the cascode source node. A longer input pair
(L = 0.25 um) made it worse (138 uV amplifier part). The unit capacitor went
to 120 fF and the booster's input pair to 20 um, which gave 196.7 uV at
ss_hot (149.7 uV sampled, 127.6 uV amplifier, schematic). The aim of 180 uV
is not reached; the booster would need more current or a lower bandwidth.

25. Booster margin against booster speed
========================================

With the faster main loop the boosters crossed only 1.08 times above it at
ss_hot (loops bench, 123 fF on each booster output). Without the output
capacitor they reached 2.15 times but kept only 56 and 54 degrees at ss_hot.
With 80 fF the NMOS-cascode booster kept 60.3 degrees at ff_cold, and
halving the mirror devices added 2 degrees, because the mirror node carries
less gate capacitance. Its margin at ff_cold stays near 60 to 62 degrees
whatever the capacitor, so the capacitor was set for the margin first: 97 fF
on the NMOS-cascode booster and 80 fF on the PMOS-cascode booster.

26. Gain bench past its time limit
==================================

After the clock split the gain bench at tt did not finish within its 20
minutes. At reltol 1e-6 one period of the whole stage took 96 s of CPU time
against 22 s at 1e-4, and the bench runs 15 periods besides its holds. Runs
of the same deck at tt with reltol 1e-6, 1e-5 and 1e-4 (vntol 1e-8 in all)
gave a least gain of 84.998, 84.997 and 84.997 dB and a drift of 0.005 dB,
so the bench now keeps the stage's reltol of 1e-4 and took 470 s at tt.

27. Output common mode over corners
===================================

The switched-capacitor CMFB leaves the output common mode off VCM by exactly
the difference between CMCTL and VBCM, because its sense capacitors hold
VOCM - VBCM. With the diode-connected load replica the loops bench read the
PH2 output common mode 17 mV low at ss_hot and 3 mV low at ff_cold
(schematic). Giving the replica load the loads' own Vds (a replica cascode
on the booster outputs, so its drain sits at VC) moved the offset but kept a
spread of 16 mV over tt, ss_hot and ff_cold. The rest came from the replica's
NMOS sink, which ran at 0.7 V of drain voltage while the tail runs at 0.15 V.
With the sink held at the tail drain level by a cascode on VCMI the spread
fell to 0.6 mV, and the replica load width was then set from three widths
(6.25, 5.3 and 5.55 um) to 5.5 um, for about -1 to +2 mV at tt and ss_hot
and -4 mV at ff_cold (loops bench, schematic).

28. Stack margin at the output extremes, three attempts
=======================================================

The gain bench reads Vds - Vdsat (the model's vdss) of the nine stack devices
at -0.3 and +0.3 V of differential output. At ss_hot the NMOS cascode on the
low side read -60 mV, the tail -11 mV and the PMOS cascode on the high side
-4 mV (640 uA tail, schematic). Three attempts were recorded, each with the
gain bench at ss_hot (reltol 1e-4):

1. NMOS bias unit at 1.33 uA/um with the tail at 480 um, NMOS cascodes at
   110 um and VC at VDD - 0.20 V: tail +7 mV, PMOS cascode +23 mV, NMOS
   cascode -72 mV, because the output common mode sat 17 mV low.
2. The load replica of item 27, which brought the common mode to VCM: NMOS
   cascode -46 mV, PMOS cascode -4 mV, tail +8 mV, pair +15 mV. This is the
   design kept.
3. Cascodes and loads at twice the width (replica scaled with them): the
   cascode's Vdsat fell only from 0.156 to 0.145 V, the main loop's crossing
   fell from 102 to 84 MHz, which the settling row cannot spare, and the
   margin read -72 mV with the common mode moved.

At ss_hot the Vdsat of tail, pair, NMOS cascode, PMOS cascode and load add to
0.84 V (0.160, 0.157, 0.156, 0.181 and 0.185 V), which is all that the
1.14 V supply leaves beside the 0.3 V swing of each output, and the weak
inversion floor near 0.14 V at 85 C leaves little to gain from width. The
row stays open with -46 mV at ss_hot. The gain row still holds (79.6 dB at
ss_hot), because the boosters hold the cascode sources.

29. Operating point of the AC and noise decks at ss_hot
=======================================================

The loops and noise decks missed their 2 mV bound at the slow corners (3.2 mV
at ss_hot). Reading the transient near the end of each phase (9.2 ns into
P1 and 12.2 ns into P2) in place of mid-phase brought it to 2.7 mV, and the
worst node is still the top plate in P1. A scratch run of the loops deck at
ss_hot printed VCMI at 0.6267 V in the transient and 0.6296 V in the DC
solution, with the top plate equal to VCMI in both, so the difference is a
DC shift of VCMI in operation: VCMI leaves the replica through about
9.4 kohm (the diode and its 6.9 kohm source resistor), and each period the
top plates return some charge to it. Whether switch injection or the pair's
gate capacitance to the tail node carries most of it was not separated.
Lowering that impedance costs replica current that the power row cannot
spare, so the row stays open.
30. Buses that ran out to the widest row
========================================

The OTA redrawn at the new sizes passed DRC and LVS, but its extracted
netlist (signoff extract) carried 40.1 fF of wiring on INN against 26.7 fF
on INP, 25 fF between AN and AP and 15 fF between AN and INN. Every riser
lane lay beyond the widest row (the tail), so each bus of the narrow input
pair rows ran about 80 um out to it, beside the other buses of its band.
Each riser now takes the first free lane beside the rows it passes, which
gave 10.9 fF on INP, 13.1 fF on INN and 12.7 fF between AN and AP, and
850 fF of wiring in all against 950 fF.

31. Noise listing read wrong on the extracted core
==================================================

The noise bench at ss_hot on the stage with the extracted OTA stopped in its
post script with noise sources adding to 1400 V rms against a total of
0.47 mV rms. The kit's rppd resistors name their noise sources with spaces
("body thermal noise"), which the listing's reader skipped, and the value
that 'print all' gives a resistor's device total is not its total, so the
reader counted that value instead. In the schematic run these values were
near 10 uV and passed unseen. The reader now takes a name up to the equals
sign, so every resistor source is counted and its device total is skipped.

32. Booster margins at ff_cold on the extracted core
====================================================

With the extracted OTA, boosters and CMFB in the stage, the loops bench at
ff_cold read 57.7 degrees for the NMOS-cascode booster and 54.6 degrees for
the PMOS-cascode booster, against 62.4 and 61.9 degrees on the schematic, and
the booster crossings fell from 188 and 255 MHz to 166 and 213 MHz. In both
boosters the two folding nodes ran as neighbouring buses in two bands (14.8 fF
between them in the PMOS-cascode booster, 9.6 fF in the other), and the
mirror node ran beside the output (9.4 fF). Both pairs swing apart, so each
coupling loads its nodes twice over. The sinks and cascodes now sit in the
middle row, so the folding nodes and the mirror node each join two
neighbouring rows, and no such pair of buses runs side by side. The folding
node of the PMOS-cascode booster went from 44 fF to 30 fF and its mirror node
from 23 fF to 15.5 fF. The loops bench at ff_cold then read 60.6 and 57.9
degrees, so the PMOS-cascode booster still misses by 2.1 degrees. The
largest wiring left in its loop is on CP and CN in the OTA (71 fF and 78 fF,
about half of it to VDD along the load row), which was not traced further.

33. Settling at ss_hot on the extracted core
============================================

The settle bench at ss_hot with the extracted core read 0.949 mV against
0.29 mV (0.152 mV on the schematic). Of the error at 12.7 ns, 0.65 mV changed
sign with the step and fell with a time constant of about 1.9 ns, and 0.30 mV
kept its sign and hardly fell between the reads. Scratch reruns with the
wiring capacitors of one block removed put the constant part on the CMFB
(0.004 mV without its wiring, 0.29 mV without the OTA's, 0.29 mV without the
boosters'). In the CMFB the OUTN bus ran beside CMCTL (9.1 fF) while OUTP ran
beside a capacitor node, so the common-mode correction reached the two
outputs unequally. Each output now lies between CMCTL and a reference bus
(10.4 fF and 9.2 fF to CMCTL), and the constant part fell to 0.06 mV.

The part that follows the step is the main loop. Without the OTA's wiring it
was 0.42 mV, without the CMFB's 0.47 mV. The loops bench at ss_hot puts the
main loop's crossing at 90.1 MHz against 102 MHz on the schematic, because
each output carries about 75 fF of wiring (53 fF in the OTA, 23 fF in the
CMFB). The settle bench at ss_hot now reads 0.695 mV. The schematic's
0.152 mV leaves room for only about 6 % more time constant, so the row needs
a faster amplifier or an output node with far less wiring than this row
style gives.

34. Comparator spread traced to the output latch
================================================

The threshold spread of the double-tail comparator was traced on one sample
(thresholds bench, tt, seed 13, schematic) by rerunning scratch copies of the
run's netlist with the mismatch draw kept on one device group and removed from
every other device. With every draw on, the +37.5 mV threshold sat at -2.05 mV
and the worst error was 39.55 mV. The output latch pair and its tail alone
moved the thresholds by up to 28.1 mV, the input pair and its tail alone by
up to 14.7 mV, and the input switches with their dummies by up to 2.2 mV. The
latch decided while its release devices were near cut-off, after a first-stage
gain of only about 3.5, so its own offset reached the input almost undivided.
The core was replaced by a static preamplifier (PMOS pair with cascodes and
kit resistor loads) in front of a PMOS-input StrongARM latch, so the strobe no
longer kicks the top plates and the latch offset is divided by the
preamplifier gain of 3.8 to 5.6. The thresholds bench now prints that gain
(first_stage_gain) and the input-to-top-plate gain (top_plate_gain) at the
strobe, and takes VRST from the amplifier's bias branch. With the final sizes
the worst threshold error over 20 samples at tt is 16.55 mV (sigma 6.4 mV)
and the error without mismatch is at most 0.55 mV at every corner.

35. Crossed preamplifier outputs
================================

The first run of the new comparator (thresholds bench, tt, schematic) put all
six thresholds at the edge of the search bracket, 51.15 mV from ideal, because
the cascodes crossed the preamplifier outputs and every decision had the wrong
sign. Such a result is now refused by the measurement, which fails a search
that ends within one step of its bracket. The cascode drains now go to the
output of their own side.

36. Decision delay at the slow corners
======================================

The first preamplifier and StrongARM design decided in 0.60 ns at tt, 0.97 ns
at ss_cold, 0.87 ns at ss_hot and 0.42 ns at ff_cold (thresholds bench,
schematic, 1 mV overdrive) against 0.8 ns. One strobe at ss_cold showed where
the time went: 74 ps to the latch tail gate, 90 ps to charge the pair drains,
about 200 ps for QP and QN to climb together to the latch trip point near
0.5 V, then regeneration with a time constant of about 95 ps from a
difference of about 7 mV, and about 150 ps through the output latch. The
strobe also kicked the preamplifier outputs up by 0.1 to 0.2 V through the
latch pair's gate capacitance, which cut the latch pair's drive. At ss_cold
Vtn + abs(Vtp) is within about 0.1 V of the supply, and the regeneration time
constant did not move with the width (1 um to 3 um) or length (0.13 um to
0.25 um) of the cross-coupled pair, nor with a larger latch pair or a higher
preamplifier output level. The delay was brought down by the parts around the
regeneration: an upsized output path (0.89 ns at ss_cold), then a strobe
inverter in place of the freeze-gated NAND, pair drains that are not reset
but settle near abs(Vtp) through the cross-coupled pair, an 8 um tail and 3 um
cross-coupled PMOS. The latch now evaluates once a period and holds its
decision until LAT falls. Shorting the pair drains in reset (item 20) cost
about 20 ps at ss_cold (0.803 ns), which a 5 um latch pair won back. The
delay is now 0.78 ns at ss_cold, with little margin.

The first ff_cold run of this version printed a negative delay, because the
latch still held a decision from the clearing period when the output latches
opened at the rise of PH1, and the bench took that edge. The bench now counts
only an edge after the strobe.

37. Aperture skew at ss_cold
============================

The first aperture bench put the MDAC's effective sampling instant 0.47 ns
before the PH1E edge at tt and 1.30 ns before it at ss_cold, against 0.69 ns
and 0.84 to 1.15 ns for the flash (skew 0.23 ns and 0.48 ns, schematic). The
flash's inner comparators lagged the outer ones by 0.3 ns at ss_cold, because
their input switches sit near mid-level, where the transmission gates have
least drive. The flash input switches were doubled and the preamplifier loads
cut from 38 kohm to 25 kohm, which brought the flash to 0.30 to 0.47 ns at
ss_cold, and the MDAC's top-plate switch was doubled.

The MDAC figures of that bench were wrong at tt. The amplifier core that
loads the top plates had its outputs held through 10 kohm each, so its
differential gain of about 40 multiplied its gate-drain capacitance onto the
top plates. Its outputs are now the MDAC's, shorted in PH1 as in the stage,
which gave 0.30 ns for the MDAC and 0.31 ns for the flash at tt (skew
0.02 ns).

At ss_cold the MDAC still lags by 1.36 ns, and the skew is 1.06 ns. A ramp run
showed the top plates 13 mV from VCMI on each side while tracking, because
VCMI sits at 0.67 V at ss_cold, where the top-plate NMOS is off and the PMOS
has about 0.1 V of overdrive (about 1.5 kohm at the doubled width), and the
bottom plates 7.7 mV behind the source (input switch time constant about
0.4 ns). The top-plate switch alone cannot close this, and the MDAC's input
switches and the level of VCMI were left as they are. The row stays open at
ss_cold.

The bench now ramps the MDAC through each threshold in turn, so each
comparator is compared with the MDAC at its own level. A change to the
latch that left its pair drains floating in reset moved the flash to 0.71 ns
at tt (aperture bench), because the idle pair kept a difference from the
preamplifier outputs of the last few nanoseconds. The drains are now shorted
together in reset.

38. Aperture bench start-up and reads
=====================================

The first aperture runs found no operating point (gmin and source stepping
failed at tt), because the MDAC top plates float at t = 0. They now have
1 Gohm to VCMI. A measure of the top plates with find at 18.9 ns failed as
out of interval in later steps of the search, so the held charge is read at
the last time point of each run.

39. Drawn OTA behind the load replica
=====================================

The OTA layout still carried the first load replica (XMNL straight to VBCM
and XMPL as a diode), so the extraction of the OTA at the 720 uA netlist
failed LVS with 12 NMOS against 13, 13 PMOS against 15 and 28 nets against
30. XMNLC now sits in the NMOS bias row and XMRC1 and XMRC2 in the PMOS bias
row, which takes GPP and GPN up to that row by risers. Two draws stopped on
the way. An empty track that moved the upper rows by 0.7 um left a 5 nm
sliver of diffusion around a tie contact under the NMOS bias row (Magic DRC,
Cnt.c), which a track of 1.4 um cleared. Empty tracks beside both CMFB
outputs ran the middle band into the P1B bus, so only one was kept.

40. Output and cascode source wiring on the extracted core
==========================================================

The cascode and load rows of the OTA now hold the N half on the left and the
P half on the right, so OUTN and OUTP, CN and CP, and GNN and GNP each share
one track. The output bus lies between the two cascode rows and serves both,
and the PMOS cascode sources reach the load row's bus, so none of these nets
has a riser. Empty tracks separate the output and cascode source buses from
VDD and the gate buses, and the OTA's drain vias cover only the middle 40 %
of each finger. In the CMFB the output and CMCTL switches moved beside the
capacitors. The table below gives the extracted capacitance of each net to
all other nets (signoff extract), OTA and CMFB together for the outputs.

.. list-table::
   :header-rows: 1

   * - Net
     - Layout of 38dce3a (fF)
     - Redrawn (fF)
   * - OUTP
     - 73.0 (47.1 OTA, 25.9 CMFB)
     - 49.1 (37.2 OTA, 11.9 CMFB)
   * - OUTN
     - 76.1 (52.8 OTA, 23.3 CMFB)
     - 49.4 (36.5 OTA, 12.9 CMFB)
   * - CP
     - 70.6
     - 55.2
   * - CN
     - 78.0
     - 53.1
   * - GPP
     - 12.3
     - 27.1
   * - GPN
     - 15.9
     - 28.2

The outputs keep two thirds of their wiring, not under half. Of each
output's 37 fF in the OTA, 26 fF is the cascodes' own Metal1 stripes, drain
against source on every finger (16.3 fF to CP from the 26 PMOS fingers at
0.2 um and 10.2 fF to AP from the 22 NMOS fingers), and about half of the
23 fF between CP and VDD is the loads' stripes in the same way. These grow
with the devices and no bus plan removes them. The booster outputs GPP and
GPN doubled because of the risers to the replica cascodes, with 7.1 fF
between the two risers.

41. Settling at ss_hot on the redrawn core
==========================================

With the redrawn OTA and CMFB of note 35 in the stage, the settle bench at
ss_hot on the extracted core read 0.324 mV against 0.29 mV, where the
schematic at the 720 uA sizes reads 0.082 mV. The error fell by a factor of
0.77 every 0.5 ns (a time constant of 1.9 ns) against 0.66 (1.2 ns) on the
schematic, and the loops bench at ss_hot put the main loop's crossing at
96.4 MHz against 108.4 MHz on the schematic. Scratch reruns of the extracted
deck with the wiring capacitors of one block removed gave the following
errors at ss_hot.

.. list-table::
   :header-rows: 1

   * - Wiring removed
     - Settling error (mV)
   * - none
     - 0.324
   * - OTA
     - 0.221
   * - boost_n and boost_p
     - 0.356
   * - CMFB
     - 0.188
   * - all four blocks
     - 0.123

Without the OTA's wiring the main loop's crossing rose only to 101.7 MHz, and
the CMFB's wiring weighed more than its 12 fF on each output. In each phase
one bank's capacitor nodes join the outputs and CMCTL, and the middle band
of the CMFB ran AON between ACP and ACN, so OUTN carried 19.5 fF to CMCTL in
the amplifying phase against 12.9 fF on OUTP. With the band reordered, each
output node has one CMCTL node beside it (12.9 and 11.6 fF in that phase,
15.5 and 14.2 fF in the other), and the settle bench at ss_hot reads
0.316 mV, still 9 % over the row. With no wiring at all the deck still reads
0.123 mV against 0.082 mV, so part of the loss lies in the extracted devices
themselves, which was not separated further. The stripes of note 35 set a
floor of about 26 fF on each output in this row style, so the row needs a
faster amplifier at ss_hot rather than a further cut of the wiring.

42. Operating point rows on the redrawn core
============================================

On the extracted core with the reordered CMFB, the held nodes of the loops
and noise decks at ss_hot differed from the transient by 2.95 mV against
2 mV (2.90 mV on the schematic at the 720 uA sizes), while ff_cold read
1.15 mV. The extracted wiring leaves this row where the schematic has it,
so the cause is the slow common mode at ss_hot already listed among the open
rows, which was not traced further here. The noise bench at ss_hot read
199.9 uV against 200 uV on the same core, which leaves no margin.

43. Settling against booster margin on the redrawn core
=======================================================

With the OTA at 720 uA and 110 fF units the extracted core read 0.316 mV at
ss_hot (settle bench), and scratch reruns without one block's wiring put
most of the loss on the OTA and the CMFB. The NMOS cascodes went back from
110 to 70 um, which lightens both the outputs and the cascode sources, and
the units back to 120 fF for the noise. The extracted core then read
0.25 mV at ss_hot and 190.6 uV of noise, but the NMOS-cascode booster kept
only 58.6 degrees at ff_cold (loops bench), because its lighter cascode
gates made it faster. Its capacitor went from 123 to 152 fF, which gave
60.5 degrees at ff_cold and 0.258 mV at ss_hot, at the cost of the
booster_speed row at ss_cold (0.94: the booster crossed at 140 MHz against
the main loop's 150 MHz). The row stays open, because a smaller capacitor
would lose the stability row at ff_cold.

44. First conversion after the warm-up
======================================

The stage bench at ss_cold (schematic) read the output common mode 22.5 mV
below VCM at the first conversion and within 3 to 8 mV from the second one
on, and the residue of the first level differed from its repeat as
conversion 33 by 0.29 mV (0.24 mV at ss_hot). Starting VBCM and the CMFB
banks at their levels did not change the first conversion, so the offset is
not the bias start-up. The warm-up holds the input at 0 V (code 3, no DAC
step), so the first conversion is also the first full-scale residue step.
Whether that step or the length of the warm-up leaves the offset was not
traced; the repeat_level and output_common_mode rows stay open.

45. Residue error at ff_cold follows the input
==============================================

The stage bench at ff_cold (extracted core) read 1.547 mV against 1.2 mV.
The error follows the input level, not the residue: it is about 0.0053
times the level in every code, so the sampled input is 0.13 % too large
while the DAC term is right. The gain bench at ff_cold read 90.98 dB on
the same core, so finite gain is not the cause. A scratch rerun of the
first two conversions at ff_cold (extracted core) shows the input nodes
and the bottom plates kicked by about 1 mV as the top-plate switches open
on P1E. Feeding the flash from its own copy of the input source moved the
first conversion's error from -1.52 to -1.32 mV, so the comparators give
about an eighth of it and the MDAC itself the rest. Doubling the input switches
(8u/16u) gave -1.30 mV, so the input switch resistance is not the main
path either. The same scratch run with a half-size P1E driver (3u/6u) read
-1.05 mV, and with the top-plate switches back at 6u/12u -0.50 mV (-0.49
mV at the second conversion against -1.45 mV). The charge of the
top-plate switches, doubled to 12u/24u for the aperture row, sets most of
the error. The row stays open until the switch size is chosen again
against the aperture row, which the wider switch was meant to close.

46. Check counted passing blocks as failed
==========================================

The last CI run ended with 55 passed and 4 failed, and its log tail did not
say which. A run of scripts/check.tcl on a clean clone with the CMFB
configuration alone showed the cause: the harness took only a last line of
exactly "SIGNOFF PASS" as a pass, while signoff writes the block's name and
counts after it ("SIGNOFF PASS cmfb: 6 passed; ..."), so each of the four
drawn blocks counted as a failure although its sign-off passed. The verdict
is now read by its first two words, and the end of the log lists every
failed item and the CPU time of the run. The same clone, again with the
CMFB configuration alone, then gave 55 passed and 0 failed.

47. Gain bench on the extracted core
====================================

The clean-clone run with the drawn OTA, boosters and CMFB gave no value
for ota_gain and gain_drift at any corner: the gain bench read the stack
devices' Vds and Vdsat through @device parameters, and the extraction
renumbers those devices, so ngspice stopped each read with "no such
vector" and the run printed no figure. The bench now reads node voltages
only (signoff sim at tt read 84.87 dB, at ff_cold 90.98 dB). The price is
the stack_margin row, which needs Vdsat and now has no figure on the
extracted core; it stays on the pending list.

48. Planted booster fault after a size change
=============================================

The same run reported the faults check as an error: the patch of the
booster fault removed a capacitor line written for the earlier 123 fF
size, and after the change to 152 fF it no longer applied. The patch was
regenerated against the current netlist and drawing and checked with
patch --dry-run. A planted fault has to be regenerated with every change
to the lines it touches.

49. Warm-up from a bias at 0 V
==============================

The stage and settle benches set initial conditions only on the outputs, the
top plates, VBCM, CMCTL and the CMFB banks, all at their tt levels, and left
the bias network at 0 V. IBIAS then charges the gates of the tail and of
every NMOS copy from the bench's 20 uA, and a trace of the stage bench at
ss_hot and ss_cold (extracted core, one read in each phase of every warm-up
period) showed CMCTL at 1.2 V after 24 ns and the output common mode near
0 V from the third to the eighth period. The CMFB then removes about 0.45 of
the remaining error each period, so the first conversions still carried it.
The stage bench at ss_hot read the PH2 common mode 12.7, 5.7 and 1.2 mV
above VCM at conversions 1 to 3 and -0.5 to -1.8 mV from the fourth on, and
note 44 saw the same at ss_cold.

The benches now start from the levels that the stage holds at the start of
a period with zero residue, read at each corner after 16 periods of the
stage bench (benches/parts/start.sp). The bias nodes, the amplifier stack,
the booster outputs, CMCTL and both CMFB banks are set, and a deck picks its
column from the supply and from the temperature of a probe that a 1 ps
transient reads before the run.

50. Output common mode in PH2
=============================

Once settled, the output common mode at the end of PH2 sits below VCM at
every corner (stage bench, extracted core, mean of conversions 5 and 6 after
the old warm-up). It splits into the difference between CMCTL and VBCM,
which is the load replica's share, and the difference between the voltage
across the sense capacitors with bank A and the voltage to which bank B is
refreshed in the same phase (VOCM - VBCM), which is the CMFB's own share.
The table below gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output CM - VCM (mV)
     - CMCTL - VBCM (mV)
     - Sense voltage - refresh voltage (mV)
   * - tt
     - -4.1
     - +4.0
     - -8.1
   * - ss_cold
     - -9.3
     - -1.3
     - -8.0
   * - ss_hot
     - -1.1
     - +6.4
     - -7.4
   * - ff_cold
     - -8.3
     - +1.0
     - -9.3

The CMFB's share is nearly the same at every corner and changes sign in PH1,
where the output common mode reads 15 to 19 mV above VCM, so the sense
capacitors lose about 8 mV of charge each time a bank is switched in. That
is the size of the channel charge and clock feedthrough of the cmfb_tg
switches (NMOS 0.5/0.3 um, PMOS 1/0.2 um) on the 20 fF bank capacitors. The
replica's share moves by 7.7 mV over the corners. At ss_cold and ff_cold the
output_common_mode row therefore misses its 5 mV whatever the start state.
The amplifier and CMFB are drawn and were left as they are. Larger bank
capacitors, smaller or charge-balanced switches, or a refresh level that
takes the injection into account would each act on the CMFB's share.

51. Repeated level after a full-scale residue
=============================================

With the start state of note 49 the stage bench at ss_cold (extracted core)
read the output common mode within 9.0 to 9.8 mV below VCM from conversion 1
on, but the residue of conversion 33 differed from conversion 1 by 0.317 mV.
Conversion 33 follows the +262 mV residue of the last level, while
conversion 1 followed the zero residue of the warm-up, so the two settle
from steps of 525 mV and 262 mV. The difference is the settling error that
the settle bench reads, not a start-up. The warm-up now converts the last
level, so conversion 1 follows the same residue as conversion 33.

The settle bench at ss_hot read 0.201 mV with the new start state against
0.258 mV before. Its step conversions came after the same warm-up, which
still left the output common mode some 6 mV off at the second conversion.

52. Merged fingers do not simulate as drawn fingers
===================================================

Magic writes the drawn OTA as 361 single-finger devices, the boosters as 86
and 80 and the CMFB as 32, so the extracted core costs about half of the
device evaluations of a stage run. A scratch script merged parallel fingers
with the same gate, bulk, length, finger width and diffusion nets into one
device with ng fingers and the summed junction areas and perimeters (28
devices for the OTA, 22 for each booster) and the stage configuration took
it through its extracted key. The runs at tt took 802 s for the stage bench
against 1046 s, and 300 s for the gain bench against 442 s.

The figures moved more than their margins allow. The settle bench at ss_hot
read 0.079 mV against 0.201 mV with Magic's netlist, and the stage bench at
tt read residue errors about 0.12 mV larger at the ends of the range
(0.796 against 0.683 mV). A single device in the kit's model shows the
cause: four 5 um fingers as four devices carry 9.7 fF of gate-source overlap
capacitance (mos_ss, 85 C), the same fingers as one device with ng = 4 only
6.7 fF, while the current, gm and intrinsic capacitances agree exactly. The
merged netlist is therefore not the drawn circuit, and the stage configuration
keeps Magic's extraction. The schematic's ng devices carry the lower overlap
capacitance too, which is one part of the difference between the schematic
and the extracted core.

53. Output common mode is not the CMFB switches' charge
=======================================================

Note 50 put the CMFB's share of the output common-mode error on the charge of
the cmfb_tg switches. A scratch run of the CMFB alone disproves that. With
both outputs held at VOCM, VBCM at the level that the stage holds at each
corner, the 0.7 pF of the load gates on CMCTL and the stage's phases for
2 us, CMCTL settled within 0.03 mV (tt), 0.005 mV (ss_cold) and 0.07 mV
(ff_cold) of VBCM, so switching the banks leaves no error of its own. The two
banks balance their charge over a period, so the CMFB holds the mean of the
PH1 and PH2 sense voltages at VOCM - VBCM, and the output common mode, which
reads 15 to 19 mV above VCM in PH1, lies below it in PH2. The row stays open
until the difference between the phases is traced in the stage.

54. Shorter stage warm-up
=========================

With the settled start state of note 49 the stage bench was run at ss_cold
(extracted core) with 3 and 5 warm-up periods in place of 10, which would
have saved 16 % and 12 % of its periods. After 5 periods the output common
mode of conversion 1 still read 94.6 mV below VCM and its residue error
10.8 mV (28.3 and 9.0 mV of common-mode error at conversions 2 and 3), after
3 periods 196 mV and 22.3 mV, while 10 periods give 9.0 to 9.8 mV from the
first conversion on. The start state holds the levels of a period with zero
residue, and the warm-up at the full-scale level moves the CMFB banks away
from them, which the common-mode loop removes only over several periods. The
bench keeps its 10 periods. Cutting the stage bench's 32 levels is no option
either, since the specification defines the residue and code rows over them.

55. VCMI in the operating-point rows
====================================

The loops bench at ss_cold (extracted core) read op_delta_mv at 5.83 mV,
from the top plates in the P1 configuration (0.6798 V in the transient,
0.6856 V in the operating point). The warm-up was not the cause. Reads of
every period settled within 0.01 mV by the eighth period, and at the end
of P1 the top plates sat at VCMI in both solutions, so VCMI itself differs.
When P1E closes the top-plate switches at the start of P1, their channel
charge pulls VCMI down by 67 mV at ss_cold (the PMOS half of each switch
carries most of the channel at a VCMI of 0.68 V). VCMI then recovers through
the replica's 9.4 kohm with the top plates on it, about 1.3 pF in all, a
time constant longer than the phase, so it ends P1 5.5 mV below its DC
level. In P2 it returns to within 1 mV of that level. This is a DC level
of the running stage that no operating point without clocks can show.

The loops and noise decks now read VCMI beside the held nodes and hold it
at its transient value for the AC and noise runs. An operating point with
VCMI tied to its transient value gives the current of that tie, and the
tie is then replaced by a bench current source of the same value, so VCMI
keeps its own impedance in the AC and noise runs. VCMI is counted in
op_delta_mv. The loops bench at ss_cold then read 0.57 mV, the worst node
being a next-stage plate in P2, which follows the outputs.

The warm-up of both decks also started from fixed levels of 0.70 V on
CMCTL, VBCM and the CMFB banks, 0.11 V above their levels at ss_cold, so the
outputs sat near 0.05 V for the first four periods. The initial operating
point now ties CMCTL and the bank capacitors to VBCM and the top plates to
VCMI, and the floating MDAC and next-stage plates start at VCM. The
operating point then converges by gmin stepping without the transient
fallback, every held node comes within 0.1 mV of its value after twelve
periods by the fifth, and the decks warm up for four periods instead of
twelve.

With the four-period warm-up the loops bench read op_delta_mv at 0.23 mV at
tt, 0.54 mV at ss_cold and 0.61 mV at ff_cold, and the noise bench 0.38 mV at
ss_hot (extracted core). Against the runs with twelve periods and 40 points
a decade, phase margins moved by at most 0.04 degrees and crossings by at
most 0.03 MHz.

56. Aperture skew at ss_hot
===========================

The aperture bench at ss_hot (extracted OTA, schematic MDAC and
comparators) read skew_ns at 0.457 ns against 0.3 ns. The flash samples
0.39 to 0.43 ns before the PH1E edge, as at the other corners, but the MDAC
samples 0.76 to 0.85 ns before it. This is the lag of the MDAC's top-plate
switch seen at ss_cold (1.255 ns there), smaller because VCMI sits at 0.63 V
instead of 0.69 V. The searches of the bench moved no instant by more than
one step (0.011 ns) at tt and ss_cold, so the figure is the circuit's. No
fix yet; the row stays open with ss_cold.

57. Operating points of the loops deck
======================================

Each operating point of the loops deck takes about 10 s at ss_cold, because
Newton's method fails from the initial guess and dynamic gmin stepping
finishes the job. The 18 operating points (two for each phase, one before
every AC run) cost twice the transient. A scratch run with option noopiter
went straight to the older gmin stepping, which failed, and no operating
point was found, so the option is not used.

58. Top-plate switch against residue and aperture
=================================================

The top-plate switches, doubled to 12u/24u for the aperture row (note 37),
left the stage bench at ff_cold (extracted core) at 1.547 mV through their
channel charge (note 45). The aperture bench at ss_cold (schematic MDAC and
flash, extracted amplifier core) still read a skew of 1.253 ns. The MDAC
sampled 1.46 to 1.62 ns before the PH1E edge and the flash 0.37 to 0.54 ns.
At ss_cold VCMI sits at 0.68 V, where the switch's NMOS is near cut-off and
its PMOS, with its well at VDD, has about 0.1 V of overdrive.

The MDAC alone was taken from the aperture bench and ramped through
+37.5 mV on both slopes at ss_cold. The table below gives its sampling
instant before the PH1E edge, as the mean of the two slopes.

.. list-table::
   :header-rows: 1

   * - Top-plate switch
     - PMOS well
     - Input switches
     - MDAC instant (ns)
   * - 3u/6u
     - VDD
     - 4u/8u
     - 2.03
   * - 6u/12u
     - VDD
     - 4u/8u
     - 1.40
   * - 12u/24u
     - VDD
     - 4u/8u
     - 1.53
   * - 24u/48u
     - VDD
     - 4u/8u
     - 1.02
   * - 100u/200u
     - VDD
     - 4u/8u
     - 0.46
   * - 1u/24u
     - VCMI
     - 4u/8u
     - 1.43
   * - 6u/12u
     - VCMI
     - 4u/8u
     - 1.08
   * - 12u/24u
     - VCMI
     - 4u/8u
     - 1.04
   * - 6u/12u
     - VCMI
     - 8u/16u
     - 0.87
   * - 12u/24u
     - VCMI
     - 8u/16u
     - 0.82
   * - 6u/12u
     - VCMI
     - 16u/32u
     - 0.80

With the PMOS well on VCMI the switch width hardly matters between 6u/12u
and 12u/24u, and the NMOS still carries part of the current at ss_cold.
The top-plate switches are now 6u/12u with their PMOS in a well tied to
VCMI, and the input switches 8u/16u. Their charge at ff_cold stays close to
that of the plain 6u/12u switch. A shortened stage bench at ff_cold
(extracted core, first conversion) read -0.62 mV against -0.50 mV for the
plain 6u/12u switch and -1.52 mV for 12u/24u.

The table below gives the figures of the new MDAC.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Before
     - After
   * - stage (extracted core)
     - ff_cold
     - residue error (mV)
     - 1.547
     - 0.559
   * - stage (extracted core)
     - tt
     - residue error (mV)
     - 0.68
     - 0.327
   * - aperture (schematic MDAC and flash)
     - ss_cold
     - skew (ns)
     - 1.253
     - 0.602
   * - aperture (schematic MDAC and flash)
     - ss_cold
     - MDAC instant (ns)
     - 1.46 to 1.62
     - 0.79 to 0.97
   * - aperture (schematic MDAC and flash)
     - tt
     - skew (ns)
     - 0.09
     - 0.115
   * - aperture (schematic MDAC and flash)
     - ss_hot
     - skew (ns)
     - not run
     - 0.345
   * - aperture (schematic MDAC and flash)
     - ff_cold
     - skew (ns)
     - not run
     - 0.174

At ss_hot the MDAC alone moved from 0.80 to 0.68 ns (+37.5 mV, mean of both
slopes), and the aperture bench puts the flash at 0.40 to 0.43 ns there.

The residue row is met at ff_cold and tt, and the stage at tt still reads
1.629 mW. The aperture row is not, at ss_cold or ss_hot, because the
MDAC's instant cannot reach the flash's 0.37 to 0.54 ns at ss_cold without
top-plate switches whose charge would lose the residue row again. The flash
has to sample later at ss_cold than at tt, as the MDAC does. A scratch run
of the aperture bench at ss_cold with the comparators' input switches and
dummies at half width (0.6u/1.2u and 0.3u/0.6u) moved the flash to 0.65 to
0.97 ns and the skew to 0.324 ns. That change was not taken, because its
inner and outer comparators lie 0.32 ns apart and the thresholds bench was
not run on it. Sampling the flash on its own top plates at PH1E, as the
MDAC does, remains the way to make both follow the same switch over the
corners.

On both slopes the MDAC's outer rows read instants about 0.17 ns apart (0.79 and
0.97 ns, and 1.46 and 1.62 ns before the change), so its held level at
187.5 mV is about 3.3 mV off the line through the +-100 mV levels. This
spread sets the worst skew on the outer rows and was not traced.

59. Second operating point of the loops deck in PH1
===================================================

After the change of note 58 the loops bench at ss_cold (extracted core) read
the common-mode loop at 94.96 degrees in PH1 against 69.5 degrees before,
while every PH2 figure stayed within 0.4 degrees of the earlier run. Its
operating-point rows showed why. In PH1 the operating point put both
outputs at 0.244 V, while the transient holds them at 0.604 V. The outputs
are free in DC apart from the holds that track them, so the stack has more
than one solution, and the solver took another one than the circuit runs
at. The held nodes and VCMI stayed within 0.92 mV, which is why
loops_operating_point, which leaves the outputs out, still passed. The bench
now leaves out the margins of a phase whose operating point puts the
outputs more than 20 mV from the transient (2.5 to 3.4 mV at the other
corners), so the cm_loop row prints no figure at ss_cold and stays open
until the PH1 operating point is pinned to the transient's solution. A
scratch run with a .nodeset of both outputs at 0.6 V moved the PH1 solution
to 0.687 V, still 83 mV from the transient, so a starting guess alone does
not pin it.

60. Second operating point of the loops deck in PH1, traced
===========================================================


The PH1 operating point of the loops bench at ss_cold (extracted core) was
printed node by node beside the transient's values at the end of PH1. The
NMOS-cascode booster's outputs GNP and GNN sat at 1.139 V against 0.835 V in
the transient, the cascode sources AP and AN at 0.238 V against 0.325 V, and
both outputs at 0.244 V. The booster had railed, the cascodes were in their
linear region and the stack balanced there, so the solution is a second one
of the DC problem, not of the circuit running at 40 MS/s. CMCTL also sat
55 mV from the level of its tracking hold, so about 55 nA leaves that node at
DC in this state.

A 1 kH choke beside each tracking hold (a DC short that is open at the AC
frequencies) pinned CMCTL, but the solver then failed in every stepping
method and the transient operating point landed on the same railed state. It
was dropped. Starting guesses (.nodeset) for the stack and booster nodes at
the levels of the stage's settled start state, per corner, put the PH1
operating point within 2.6 mV of the transient at ss_cold in one run, but a
rerun of the same guesses with the chokes taken out of the netlist landed on
the railed state again, so guesses alone depend on the solver's path. The
deck now pins the outputs instead. A 1 kH choke from each output to its
transient level makes the outputs a DC source for the stack, which has one
solution then, and leaves the AC runs untouched from 100 kHz up. With the
guesses kept and the chokes in PH1, the PH1 operating point at ss_cold put
every held node within 0.90 mV of the transient and the common-mode loop
read 69.58 degrees in PH1, as before the change of note 58 (69.5). The
crossing X2 (ff, 1.14 V, 85 C) then still read op_delta_mv at 2.45 mV, from
next-stage plates that follow outputs left 2.5 mV off in PH2 by the tracking
holds, so the chokes now act in both phases. The loops bench at ss_cold and
ff_cold (extracted core) then read op_delta_mv at 0.29 and 0.24 mV with
every margin within 0.05 degrees of the PH1-only runs, and X1 and X2 read
0.18 and 0.60 mV.

61. Output common mode with both CMFB banks sensing in PH2
==========================================================

Note 53 left the output common mode as the mean of the PH1 and PH2 sense
voltages of the two banks. To test that cause, bank B was reclocked in a
scratch copy (schematic and layout) to refresh in P1 and sense in P2 like
bank A, so the loop's equilibrium would be set in PH2 alone. The stage bench
at ss_cold (extracted core) read the output common mode at -6.2 to -6.9 mV
from VCM at the read points, against -6.7 to -7.7 mV before, and 9.9 mV worst
at the first conversion. So the phase difference is not the cause. In an
equilibrium set in PH2 alone the output common mode is VOCM + (CMCTL - VBCM),
which puts CMCTL about 6 mV below the replica's VBCM at ss_cold. The
replica that makes VBCM does not reproduce the current balance of the stack
in PH2 there, and its error changes over the corners (2.72 mV at tt and
1.74 mV at ss_hot in the last CI run). The change was not kept, since it also lost the bank nodes'
names in the extraction (the two banks became alike). The replica's error
is not traced further.
======================
62. Start state lost at the first time step
===========================================

The first runs of the model bench at tt (extracted core) read both outputs
at 1.11 V at t = 0 and the output common mode at 1.19 V through the first
period, although start.sp sets the outputs to 0.597 V. A scratch deck with
one cap_cmim showed the cause. The kit's cap_cmim puts its plate behind
55 mohm to an internal node that no .ic reaches, so with uic that node
starts at 0 V and pulls the plate node off its initial condition in the
first step. Every node of start.sp that reaches a capacitor unit (top
plates, CMFB banks, outputs through the next-stage load) starts wrong, and
the stage and settle benches, which run start.sp with uic, start close to
the railed state of note 49. The stage bench at tt read the outputs at
1.11 V at t = 0 as well. Their ten warm-up periods hide it.

The model bench runs without uic, so the operating point holds the .ic
nodes and solves the rest. The amplifier and MDAC converge so by
themselves. The whole stage converges only with every comparator's latch
and output latch set to its decision at zero input (comparators 1 to 3
above, 4 to 6 below) and the code at 3. Dynamic gmin stepping then finds
it in about 35 s at tt.

63. Common mode of the first conversions
========================================

With the start state of start.sp applied through the operating point, the
block run of the model bench at tt (extracted core, amplifier and MDAC)
read the output common mode at 0.640 V in the first period, 0.582 V in the
second and 0.597 V from the fifth on, and the residue of the same
conversion (+300 mV in, D = 3) at 300.734 mV in the second period and at
300.250 mV in the sixth. At full scale the residue follows the common mode
by about 0.03 mV for each mV (0.055 mV at ss_hot), so a conversion read
before the common mode settles is off by far more than the 0.15 mV that the
model is allowed. At ss_hot the first period read 0.825 V.

A start state read from the same block after 30 zero-input periods gave the
same common mode in every period within 0.4 mV, so the start state was not
the cause. After the first period the top plates sat 70 mV low and VCMI
5.7 mV low. The MDAC's bottom plates reach only switches, and at the start
of a period all of them are open, so the operating point put the plates at
0 V. When PH1 opened, they rose by 0.6 V, and the charge that this coupled
through the top plates into VCMI (9.4 kohm with about 1.3 pF, note 55) upset
the bias for several periods. The next stage's units and the flash's
networks float in the same way.

The model bench now gives these plates their levels after a PH2 with zero
residue (MDAC and next-stage units at VCM, flash input units at VCM,
reference units at their references, comparator top plates at VRST). At
ss_hot the output common mode then read 0.6003 V in the first period,
0.6029, 0.6025 and 0.6018 V in the next three and 0.6014 V after that,
in the block run and in the whole stage alike. The block run converts at
zero input for three periods before its first read and the stage run for
two, so every block read and the stage's judged read lie within 0.4 mV of
the settled level at ss_hot. The
stage and settle benches, which start from start.sp with uic, have the same
floating plates.

64. Model fitted to the start of amplification
==============================================

The first fits of the model bench at tt (extracted core) took the
amplifier's dynamics from every read of the block run from 0.5 ns or 4 ns
on. The model's slew-limited loop cannot follow the first nanoseconds,
where the top plates and the next stage's units share charge, so the
simplex bent the doublet and the second pole to fit them (a doublet share
of -9.5 at 72 ps in one run) and left 0.15 to 0.27 mV of error at the read.
The static terms, which are fitted to the reads less the model's own
settling error, inherited it, and the model missed the stage on the
full-scale step by 0.19 mV. Fitted from the reads from 6 ns on, the same
logs gave 0.04 mV. The static terms fitted to the raw reads at 12.7 ns
alone predicted the stage within 0.02 mV at tt, where settling ends well
before the read, which showed that the dynamics, not the static terms, were
at fault.

65. Booster speed against margin, series resistor
=================================================

With 152 fF on each output the NMOS-cascode booster crossed at 140.4 MHz
at ss_cold against the main loop's 151.6 MHz (loops bench, extracted core,
boost_ratio 0.926) and kept 60.4 degrees at ff_cold. Scratch runs of the
loops bench at ff_cold on the schematic show why no capacitor alone met
both rows. With 152 fF the booster crossed at 176.5 MHz with 62.84 degrees,
and with 86 fF at 229.5 MHz with 58.72 degrees. The capacitor fell by 43 %,
but the crossing rose by only 30 %, because OUT also carries the gate of the
OTA's NMOS cascode. The two crossings put about 130 fF there besides the
capacitor. The capacitor therefore moves the crossing only weakly, while
the lag of the booster's inner nodes follows the crossing, so every size
traded margin against speed near 60 degrees.

A 0.5 um x 10 um rppd (about 5 kohm) now sits between OUT and the
capacitor, which shrinks to 7.5 um x 7.5 um (about 86 fF). The resistor
puts a zero near 370 MHz, and a pole follows near 600 MHz, set by the
resistor with the capacitor and the cascode gate in series. Between the two
the network leads by about 11 degrees at the crossing, and the same
bench read 70.01 degrees at 250.2 MHz (ff_cold, schematic). The resistor is
drawn beside the lanes on each side, between the output bus and the
capacitor's top plate.

The table lists the runs before and after the change, all on the extracted
core unless the view says schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner, view
     - 152 fF
     - 5 kohm and 86 fF
   * - boost_ratio
     - loops, ss_cold, extracted
     - 0.926
     - 1.065
   * - boost_n_fu_mhz
     - loops, ss_cold, extracted
     - 140.4
     - 206.6
   * - main_fu_mhz
     - loops, ss_cold, extracted
     - 151.6
     - 159.1
   * - boost_n_pm_deg
     - loops, ff_cold, extracted
     - 60.4
     - 64.6
   * - boost_n_pm_deg
     - loops, tt, extracted
     - 63.4
     - 68.7
   * - boost_n_pm_deg
     - loops, ss_cold, extracted
     - 64.8
     - 71.9
   * - boost_n_pm_deg
     - loops, ss_hot, extracted
     - 66.2
     - 72.3
   * - boost_ratio
     - loops, ff_cold, extracted
     - 1.24
     - 1.449
   * - boost_n_pm_deg
     - loops, ff_cold, schematic
     - 62.84
     - 70.01
   * - boost_n_fu_mhz
     - loops, ff_cold, schematic
     - 176.5
     - 250.2
   * - error_mv
     - settle, ss_hot, extracted
     - 0.188
     - 0.189
   * - input_uv_rms
     - noise, ss_hot, extracted
     - 196.6
     - 199.7
   * - dc_gain_db
     - gain, ss_hot, extracted
     - 76.95
     - 76.94

The ratio reads 1.258 at tt and 1.094 at ss_hot (loops bench, extracted
core) and is now set by the PMOS-cascode booster at every corner, which
crosses at 169.5 MHz at ss_cold. The main loop's crossing at ss_cold also
rose, which was not traced. The noise row is
left with 0.3 uV of room at ss_hot. A scratch noise run at ss_hot with
152 fF (extracted core) read 196.59 uV. Against it, the NMOS-cascode
booster's devices rose from 74.3 to 80.6 uV rms at the input, because the
smaller capacitor passes their noise over a wider band. The two resistors
add 13.3 uV rms (0.4 % of the input-referred power), and the sampled part
rose from 149.5 to 150.5 uV rms. The bench's five largest contributors are
still the MDAC's switches and the input source resistor.

66. MDAC row spread in the aperture bench
=========================================

The aperture bench at ss_cold (schematic MDAC and flash, extracted
amplifier core) read the MDAC's outer rows 0.80 and 0.97 ns before the PH1E
edge on each slope, with the order of the two rows swapped between the
slopes, and its inner rows 0.86 to 0.88 ns. The MDAC, the amplifier core and
the clocks were taken from the bench netlist and rerun alone at ss_cold with
DC levels from 37.5 to 225 mV. The held top-plate difference grows faster
than the level. Against the line through the levels of +-0.1 V, which the
bench took as its gain, the held level at 187.5 mV reads 2.4 mV high, which
is 3.7 mV at the input and 0.1 ns on the ramp. The floating top plates read
the sampled charge through the gate capacitance of the amplifier's input
pair, and that capacitance changes with the differential level. In the
stage the top plates sit at virtual ground in PH2, so this is the bench's
readout and not the MDAC's sampling.

A cubic through the held levels at +-37.5 and +-187.5 mV predicts the level
at 100 mV within 10 uV and at 225 mV within 0.3 mV. Read through that cubic,
the same ramp runs put the MDAC at 0.80 to 0.88 ns at ss_cold. The spread
that remains is the input switches', which conduct more away from
mid-level: the instant is 0.80 ns where the level at the sampling instant is
220 mV and 0.87 ns near mid-level. The bench now runs its four DC steps with
the MDAC at +-37.5 and +-187.5 mV in place of +-0.1 V and 0 V, and reads
every ramp through the cubic, with no added transient. The MDAC alone read
through the cubic is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MDAC instant (ns)
     - Cubic term at 187.5 mV (mV at the input)
   * - tt
     - 0.38
     - 3.7
   * - ss_cold
     - 0.80 to 0.88
     - 3.7
   * - ss_hot
     - 0.66 to 0.69
     - 2.9
   * - ff_cold
     - 0.21
     - 4.8

67. Flash sampling instant against the MDAC's
=============================================

The input switches of the flash stay closed through the strobe, so on a
ramp the top plates follow the input through the input TG and Ci, and the
preamplifier (load time constant about 0.35 ns) lags them further. One
comparator was rerun alone at ss_cold and tt (scratch deck with VRST from a
source and the clocks loaded by one comparator, so every instant lies about
0.09 ns further before the edge than in the aperture bench). The table
below gives its instant before the PH1E edge, as the mean of both slopes.

.. list-table::
   :header-rows: 1

   * - Input TG
     - ss_cold, row 6 (ns)
     - ss_cold, row 3 (ns)
     - tt, row 6 (ns)
     - tt, row 3 (ns)
   * - 1.2u/2.4u, L = 0.3 um
     - 0.47
     - 0.63
     - 0.41
     - 0.41
   * - 0.6u/1.2u, L = 0.3 um
     - 0.76
     - 1.05
     - 0.55
     - 0.56
   * - 0.6u/1.2u, PMOS at L = 0.2 um
     - 0.70
     - 1.04
     - 0.51
     - 0.53

The preamplifier and the strobe give a lag that hardly moves over the
corners. Only the input TG grows slow at ss_cold, because near mid-level
its NMOS is close to cut-off and its PMOS, with its well at VDD, has little
overdrive, much as the MDAC's top-plate TG has at VCMI. The
MDAC lags by 0.38 ns at tt and 0.84 ns at ss_cold, so the input TG must
carry most of that difference. The inner comparators lag the outer ones
because their inputs sit nearer mid-level. A PMOS at 0.2 um did not narrow
that spread.

Sampling on the flash's own top plates at PH1E was not taken. The top
plates would sit at VRST (0.2 V) until PH1E, where an NMOS switch has at
least 0.4 V of overdrive at every corner and cannot follow the MDAC's
top-plate TG at VCMI. The sampled difference would also reach the
preamplifier only once the bottom plates are switched after PH1E, and the
strobe must follow within about 0.3 ns for a decision of 0.8 ns at ss_cold
to be frozen before PH2. With a load time constant of 0.35 ns the
preamplifier passes only about 0.58 of the signal by then, while its own
offset and the latch's are at their full value, so the mismatch part of the
threshold error (22.55 mV worst at tt) would grow by about 1.7. This is an
estimate from the time constant, not a run.

The input TG and its dummies were halved (0.6u/1.2u and 0.3u/0.6u). The
thresholds bench at ss_cold (schematic) then read a decision delay of
0.801 ns against 0.796 ns, over the row. The delay runs start from the
bisected threshold of comparator 4, which moved by 0.1 mV, and a shift of
that size moved the delay by 3.6 ps at tt, so much of the change may be the
bench's grid. A scratch rerun with a strobe inverter NMOS of 4.5 um read
0.801 ns, and one with the latch input pair at 6 um read 0.788 ns, so the
pair is now 6 um.
The ramp brackets of the aperture bench are re-centred for the later flash
(0.27 to 1.13 ns, 0.5 mV steps, six steps as before). Each StrongARM of
that bench now starts decided, as in the thresholds bench, because one
search step at ss_hot stopped with a time step too small at VREFP about
1.2 ns into the run, where the latches fell out of their balanced
operating point.

The table below gives the figures before and after the change (schematic
comparators and MDAC, extracted amplifier core in the aperture and stage
benches). The earlier aperture figures were read with the line through
+-0.1 V. Read through the cubic, the same runs put the earlier flash
0.45 ns from the MDAC at ss_cold.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Before
     - After
   * - aperture
     - tt
     - skew (ns)
     - 0.115
     - 0.155
   * - aperture
     - ss_cold
     - skew (ns)
     - 0.602
     - 0.131
   * - aperture
     - ss_hot
     - skew (ns)
     - 0.345
     - 0.064
   * - aperture
     - ff_cold
     - skew (ns)
     - 0.174
     - 0.203
   * - aperture
     - ss_cold
     - flash instant (ns)
     - 0.37 to 0.54
     - 0.68 to 1.00
   * - aperture
     - ss_cold
     - MDAC instant (ns)
     - 0.79 to 0.97
     - 0.80 to 0.88
   * - thresholds
     - tt, ss_cold, ss_hot, ff_cold
     - decision delay (ns)
     - 0.476, 0.796, 0.701, 0.332
     - 0.470, 0.788, 0.696, 0.328
   * - thresholds
     - tt, ss_cold, ss_hot, ff_cold
     - error without mismatch (mV)
     - not run, 0.55, not run, not run
     - 0.05, 0.25, 0.35, 0.05
   * - thresholds, 20 samples
     - tt
     - worst error (mV)
     - 22.55
     - 21.35
   * - decisions
     - tt, ss_cold, ff_cold
     - mismatches
     - 0
     - 0, 0, 0
   * - stage
     - ss_cold
     - residue error (mV), wrong codes
     - 0.257, 0
     - 0.256, 0
   * - stage
     - ff_cold
     - residue error (mV), wrong codes
     - 0.559, 0
     - 0.512, 0
   * - stage
     - tt
     - residue error (mV), wrong codes, power (mW)
     - 0.327, 0, 1.629
     - 0.320, 0, 1.626

At ss_cold the flash now lags the input 0.13 ns more than the MDAC on the
inner rows and up to 0.12 ns less on the outer rows. At tt and ff_cold it
lags 0.15 and 0.20 ns more, because there the preamplifier's fixed lag is
most of its own.

68. Output common mode with the whole load on CMCTL
===================================================

If the replica's current ratio set the error of note 61, putting both halves
of the PMOS load on CMCTL would halve the change of CMCTL that a given
current error needs, and so halve the error. In a scratch copy both halves
took CMCTL. The stage bench at ss_cold with the schematic core read the
output common mode settling at -5.6 to -5.8 mV from VCM over the 33
conversions (10.2 mV at the first one, since the start state was left as it
was), against -6.2 to -7.7 mV for the extracted core in the CI run of
46311b1. No schematic run of the unchanged core was made, but the error was
clearly not halved, so the replica's current ratio is not the whole cause.
The change was not kept, and the row stays open at ss_cold and ff_cold.

69. Model bench stage run stopped at ff_cold
============================================

An early version of the model bench (commit 9c56542, run in a scratch merge
with the SNDR bench) stopped its whole-stage run at ff_cold with a time step
too small at VREFP, so the bench gave no figure there. That deck started the
stage from start.sp with uic, with the flash's latches balanced and its
plates at the operating point's levels. The bench now starts from an
operating point with the flash decided at zero input and every floating
plate at its level after a PH2 with zero residue (notes 62 and 63), like
the aperture bench's decided latches (note 67). Its stage run then finished
at every corner, in single runs and in two clean-clone CI runs. Which of the
changes removed the stop was not traced.

70. Noise at 85 C with the smallest capacitors
==============================================

The signed-off corners reach 85 C only as ss_hot, with the kit's wcs
(largest) capacitors. The noise bench with the extracted core, run in the
configuration signoff/crossings.toml at 85 C and 1.14 V with bcs capacitors,
read 208.8 uV at ff and 217.6 uV at ss (152.2 and 158.9 uV sampled, 142.9
and 148.6 uV amplifier) against 200 uV, with 120 fF units.

The five largest contributors at both crossings were the top-plate switches
(the sampled part is the kT/C of the sampling network, 67 to 70 % of it in
the top-plate switches, the largest resistor) and the input source
resistance. Grouped by block, the amplifier part took 45 to 49 % of its
power from the NMOS-cascode booster, 31 to 32 % from the OTA, 6 to 8 % from
the MDAC's P2 switches, 4 to 5 % from the next-stage load and 3 to 4 % from
the PMOS-cascode booster. On the schematic at ss, bcs, 1.14 V and 85 C the
booster's input pair, sinks and mirror gave 40, 37 and 22 % of its noise.
Its input-referred noise sits on the cascode source, and the input pair,
with 0.17 V across it there, has an intrinsic gain of only about four, so a
booster input device reached the output at nine tenths of the density of an
OTA input device from 1 to 60 MHz.

The trace also showed that the bench under-read the sampled part. It read
the voltage across the units, while the error that reaches the residue is
the top-plate charge frozen at P1E over 4 Cu. The OTA's input gates hold
about 0.21 pF more on each top plate (from the ratio of the two readings of
the top-plate switch), so the sampled noise is kT (4 Cu + Cp) / (4 Cu)^2 a
side, and the voltage across the units reads less than even kT / 4 Cu.
Integrating the top-plate switch current onto four units read 220.3 uV
sampled at ss, bcs, 1.14 V and 85 C (265.7 uV in all), 197.9 uV at ss_hot
(237.4 uV) and 185.2 uV at tt (218.9 uV), so the row was missed at every
corner. The bench now adds the charge on the OTA's gates, integrated from
the main-loop break source onto four reference units, and starts the
sampled part at 1 MHz, below which the probe integrates gate leakage. It
reads 217.8 uV sampled at the first of these cases against 220.3 uV with
the switch current; the difference is the MDAC's own top-plate wiring and
switch diffusion, which stay outside the probe. A known-answer deck
(tests/cases/sampled_charge.sp) checks the probe against kT (Cs + Cg) / Cs^2.
The noise and loops decks also share the output chokes of note 60 now,
because the P1 operating point of the noise deck at ss_cold had found the
same second solution (outputs at 0.241 V against 0.603 V).

Scratch attempts at ss, bcs, 1.14 V and 85 C on the schematic, with the
voltage reading: units of 150 fF with their switches scaled read 200.5 uV
(219.4 uV before); twice the booster's compensation capacitor removed only
17 % of its noise (215.9 uV), so its noise lies inside its loop band; a
booster with a 60 uA tail, 30 um input devices, 10 uA cascode branches and
1.5 times the compensation removed 41 % of its noise at the same current
(209.6 uV) but kept only 57.4 degrees at ff_cold with the larger units
(loops bench), because its 10 uA branches starved there; a wider booster
input pair changed nothing.

The fix is larger units, because the gate capacitance stays and beta rises
with Cu. With 240 fF units the charge reading gives 151.3, 139.3, 167.0 and
135.0 uV at tt, ss_cold, ss_hot and ff_cold, and 178.2 and 184.6 uV at the
two hot crossings (noise bench, extracted core). The settle bench at ss_hot
at the default truncation tolerance and a 100 ps step read 0.144 mV against
0.227 mV before. The sampling network needed more than scaling, which
note 71 records.

71. Sampling network with 240 fF units
======================================

With 240 fF units and every MDAC switch at twice the width, the stage bench
read 0.78 mV of residue error at tt (0.32 mV before) and 2.42 mV at ss_cold,
with 0.42 mV between the repeated level and the first conversion, and the
aperture bench read 0.82 ns at ss_cold. Scratch stage runs with one change
each gave 1.02 mV at tt with the old clock buffers, 0.29 mV with the input
switches back at 8u/16u and 0.23 mV with the top-plate switches back at
6u/12u, so the channel charge of the wider switches set the error at tt.
At ss_cold the top-plate switches at 6u/12u left 0.74 mV of the last
residue on the top plates at the P1E edge after a full-scale step
(0.05 mV before), because the PMOS that conducts there now drives about
1.7 times the capacitance; the first conversion after the warm-up read
4.2 mV off and the aperture 0.87 ns. A short between the two top plates on
P1E cleared the difference, but with the input switches at 16u/32u it read
1.67 mV at tt and 1.72 mV at ss_cold, with an error that grew with the
code, and 0.41 ns of aperture skew at ss_cold. With the input switches at
8u/16u, the switches to VCMI at 6u/12u and the short at 8u/16u the stage
read 0.69, 0.55, 0.35 and 1.06 mV at tt, ss_cold, ss_hot and ff_cold, and
the aperture bench 0.213, 0.243, 0.172 and 0.229 ns. The DAC switches and
their select drivers are at twice the width and the feedback switch at 1.5
times, the P2 buffer at 8u/16u.

The row repeat_level is missed with these units: 0.141 mV at ss_cold and
0.072 mV at ss_hot against 0.05 mV (0.006 and 0.013 mV with 120 fF units).
At ss_cold the first conversion after the ten warm-up periods at the top
level reads -0.428 mV, conversions 2 and 3 read -0.303 and -0.322 mV and
the repeated level at conversion 33 -0.287 mV. The start state
(benches/parts/start.sp) was read again at the end of 16 periods of the
new stage at every corner, and the stage bench then gave the same figures
to the microvolt; note 72 gives the cause. The startup bench needed three more
periods: the residue after the supply ramp now settles 149 ns after it at
ss_cold and ss_hot (99 ns at most before), and the bench wants five reads
inside its band after that, so it runs 16 conversions.

72. Stage bench start state lost under uic
==========================================

Trace of the repeat_level miss of note 71, stage bench at ss_cold, scratch
runs with the extracted core. Reads of VCMI at the end of each P1 went
521, 465, 454, 518, 579, 619, 642, 655, 662 and 666 mV over the ten
warm-up periods and 669.4, 670.8, 671.6 and 672.1 mV at conversions 1 to 4,
then 672.7 to 673.1 mV at every level from conversion 7 to 32 (673.3 mV at
33); the top-plate common mode followed it. The first conversion was therefore
sampled 3.6 mV below the settled level, and the 0.14 mV of repeat_level is
that start-up tail, not a memory of the level. With VCMI held by an ideal
source the same deck read 0.002 mV, and with 4 pF more on VCMI 0.173 mV
(0.243 mV with 8 pF), since the extra capacitance slows the recovery. The
deck with 4 pF more read the same 0.173 mV with the default truncation
tolerance and a 100 ps step as with trtol 20 and 400 ps, so the step
settings are not the cause.

The start was far from start.sp: at t = 0 a deck run with uic read VCMI at
1.065 V, PBIAS at 1.178 V and the outputs at 1.22 V, against 0.687, 0.572
and 0.588 V in start.sp, and the outputs stayed at the rail through the
first two periods. Note 63 found the cap_cmim half of this: with uic the
kit's cap_cmim pulls the plate nodes off their .ic values. The nodes on
transistors alone (PBIAS, VCMI) take their first solution instead, and the
ten warm-up periods, which hid the error with 120 fF units, no longer do.
The re-read levels of note 71 reached the deck only through these .ic
lines, which is why they changed no figure. The model bench already
started from the operating point with the start.sp nodes held; the same
operating point converged for the stage bench at ss_cold in 16 CPU seconds,
and VCMI, PBIAS, IBIAS, OUTP and TOPP, the nodes read, sat at their
start.sp values at t = 0.

Fix: the stage bench runs its transient without uic, from that operating
point. signoff sim of the stage bench then read repeat_level 0.006, 0.022
and 0.025 mV at tt, ss_cold and ss_hot, residue error 0.672, 0.546 and
0.354 mV, output common mode 0.86, 7.68 and 2.80 mV, and power 1.654 mW at
tt. A start-up error of the top-plate common mode falls by about 0.62 a
period at ss_cold (conversions 1 to 4 above): the top plates reach VCMI
only through the replica's 9.4 kohm within each P1, and with about 2.5 pF
of top plates and VCMI that is a time constant near 24 ns against 10 ns of
P1 (about 9 ns with 120 fF units; both estimates from the element values,
not runs). The settled VCMI moves by under 0.4 mV over the 32 levels. The
settle bench then still started with uic (note 73).

73. Settling read at a loosened tolerance and a uic start
========================================================

The settle bench ran with truncation tolerance 20, a largest step of
400 ps and a uic start, and its comment said that the tolerance left the
figure unchanged, a claim from an earlier design. signoff sim of the
settle bench on the design of af64bb5 (extracted core) read the settling
error at ss_hot as 0.096 mV with those settings, 0.124 mV with the default
tolerance and a 100 ps step (0.125 mV with 50 ps), and 0.136 mV with the
default tolerance, 100 ps and the start from the operating point with the
start.sp nodes held (0.136 mV with 50 ps). At ss_cold the same three
settings read 0.083, 0.075 and 0.061 mV. So the loose tolerance took
0.03 mV off the ss_hot figure, and the uic start, which loses the start.sp
levels as in note 72, 0.012 mV more; the margin to the 0.29 mV row was
quoted as 0.19 mV.

The ten warm-up periods did not hide the start either. Reads at the end
of each period from the operating point at ss_hot: the first period pulled
TOPP from 0.630 to 0.455 V and OUTP to 1.00 V, and TOPP was still 3.0 and
0.95 mV short of its start.sp level at the ends of periods 9 and 10. In
the operating point PH1 is low and every MDAC switch open, so the units'
charge is set by the 1 Tohm shunts rather than by the input and VCMI (from
the switch phases; the plate voltages were not read). With 30
warm-up periods the ss_hot figure read 0.144 mV from the operating point
and 0.144 mV with uic, so the bench with ten read 0.008 mV low.

Fix: the settle bench keeps the default tolerance and a 100 ps largest
step, starts from the operating point, as the stage bench does, and its
clocks (benches/parts/settle_sources.sp) start with PH1 and PH1E high, so
that the operating point charges the units as in P1. With ten warm-up
periods it read 0.145 mV at ss_hot (0.146 mV with a 50 ps step). Its CPU
time at ss_hot went from about 7 to 11 to 13 minutes (scratch runs, up to
eight at once), and the bench's sum over the four corners in CI from 27 to
55 minutes.

The stage, gain and startup benches, whose comments quoted the same old
settle figure, keep trtol 20; at ss_hot the default tolerance (and 100 ps
for the stage bench) read the residue error 0.015 mV higher, repeat_level
0.007 mV higher, the gain 0.007 dB higher and the same start-up time, and
at ff_cold the stage bench's residue error and repeat_level within
0.003 mV. Their comments now give these reads.
