=========================================
biopipestage, 2.5-bit pipelined ADC stage
=========================================

1. Description
==============

biopipestage is the front stage of a 10-bit, 40 MS/s pipelined ADC on IHP
SG13G2, built from sg13_lv devices at 1.2 V. It resolves 2.5 bits (stage code
0 to 6) and passes on the residue 4 Vin - D Vref, with D = code - 3 and
Vref = 0.3 V, so that the backend sees the same 0.6 Vpp differential full
scale as the input.

The input is sampled on the bottom plates of a flip-around MDAC of four
240 fF units a side, with the top plates opened first at the early edge
PH1E. At the same edge a flash of six comparators samples the input through
switched-capacitor threshold networks that set the thresholds at
k Vref / 8 (k = +-1, +-3, +-5) from VREFP, VREFN and VCM alone. Each
comparator is a static preamplifier in front of a StrongARM latch, and an
output latch freezes its decision at the rise of PH2. In PH2 one unit flips
around a gain-boosted telescopic OTA and the other three go to VREFP, VREFN
or VCM as the frozen decisions select. The code is formed from the same
frozen signals as the DAC selects, so an undecided comparator gives a code
that matches the DAC.

The OTA has an NMOS input pair, NMOS and PMOS cascodes each regulated by a
folded-cascode booster, and a two-bank switched-capacitor common-mode
feedback. Its bias generator derives the cascode references, the replica
input common mode VCMI and the comparators' reset level VRST from the 20 uA
bias current. The OTA core with its bias, both boosters and the CMFB are
drawn in Magic, and every stage figure of section 4 that involves them is
read on their extracted netlists.

The correction logic merges the stage code with an 8-bit backend word into
the 10-bit output (section 8). The blocks are connected as below.

::

   INP/INN --+--> mdac (4 x 240 fF a side) --> TOPP/TOPN --> amp --> OUTP/OUTN
             |          ^ DAC selects                ota + boost_n + boost_p + cmfb
             +--> flash: 6 x comparator --> DN1..DN3, UP4..UP6 (frozen in PH2)
                             +--> encoder --> D2..D0
   PH1/PH1E/PH2 --> clocks (buffers, complements, LAT, FRZ)   IBIAS --> ota bias

2. Ports
========

The stage is the subcircuit ``stage`` in ip/stage.spice. Its ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - differential input, 0.6 Vpp full scale around VCM, driven through at
       least 50 ohm on each side (section 3)
   * - VREFP, VREFN, VCM
     - in
     - references, 0.75 V, 0.45 V and 0.60 V
   * - IBIAS
     - in
     - bias current, 20 uA into the pin
   * - PH1, PH1E, PH2
     - in
     - non-overlapping clocks with a 25 ns period, driven by 0.1 ns ramps
       through 100 ohm (section 3)
   * - OUTP, OUTN
     - out
     - residue, 4 Vin - D Vref, read by the next stage at the end of PH2
   * - D2, D1, D0
     - out
     - stage code 0 to 6, held from the rise of PH2 to the next rise of PH1
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V

3. Operating conditions
=======================

The stage is specified over the conditions below. The four corners of
section 4 lie at their ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.14
     - 1.20
     - 1.26
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Conversion rate (MS/s)
     - 
     - 40
     - 
   * - PH1 high (ns)
     - 
     - 10.0
     - 
   * - PH1E, end before the fall of PH1 (ns)
     - 
     - 0.3
     - 
   * - PH2 high (ns)
     - 
     - 13.0
     - 
   * - Gaps between PH1 and PH2 (ns)
     - 
     - 1.0
     - 
   * - Residue read after the rise of PH2 (ns)
     - 
     - 12.7
     - 
   * - Source resistance on each input (ohm)
     - 50
     - 
     - 
   * - Clock ramp at the source of PH1, PH1E, PH2 (ns)
     - 
     - 0.1
     - 
   * - Clock source resistance on PH1, PH1E, PH2 (ohm)
     - 
     - 100
     - 

The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V,
85 C) and ff_cold (1.26 V, -40 C), each with the kit's matching MOS,
resistor and capacitor corner.

The residue figures are read with 50 ohm on each input and with the clock
pins driven by 0.1 ns ramps through 100 ohm, as in the stage bench. The
inputs need a driver of at least 50 ohm on each side; a stiffer driver
raises the residue error at ff_cold, and a 25 ohm driver fails the residue
row there. Slower clock edges, such as those of a kit buffer cell on each
clock pin, raise the residue error at ff_cold too, and with 50 ohm inputs
the residue row fails there.

Timing within the 25 ns period is as follows. The MDAC's top plates open at
the fall of PH1E, 9.7 ns into the period, and its input switches at the fall
of PH1 at 10.0 ns; the flash's input switches stay closed through the strobe
LAT and open about 0.25 ns after it. The comparators' output latches hold
UP and DN from the rise of PH2 at 11.0 ns, so D2 to D0 and the DAC selects
are valid from then until the next rise of PH1. The residue is read by the
next stage 12.7 ns after the rise of PH2, 0.3 ns before its fall at
24.0 ns. The correction logic registers the code on the rise of PH2's
complement and puts out the merged word LATENCY periods later.

The design is set by three figures. The supply of 1.14 V at ss_hot must hold
the five saturation voltages of the telescopic stack and the 0.6 Vpp
differential swing, and they take the whole headroom there (stack margin
-46 mV on the schematic, section 5), which is why the cascodes are regulated
by boosters and the loads give up only 0.21 V. The clock rate of 40 MS/s
leaves 12.7 ns of amplification, in which a full-scale residue of 300 mV
must settle to 0.29 mV, about 7 time constants of the closed loop; with
a single-pole response this asks for a closed-loop crossing beta fu of
about 90 MHz or more at ss_hot (103 MHz in the loops bench) and a phase
margin well above 60 degrees, so that the second pole adds no ringing. The
unit capacitor of 240 fF sets the sampled noise inside the 200 uV budget
together with the amplifier and switch noise. Each top plate also carries
about 0.22 pF of OTA input gates, wiring and switches, so the frozen charge
has a variance of kT (4 Cu + Cp) / (4 Cu)^2 a side, and the larger unit
also raises beta = Cu / (4 Cu + Cp) to about 0.2, which shortens the
settling. With the flash's six networks and the next stage the units set
the load that the OTA must settle.

4. Performance
==============

The table below gives every row of the specification and the project's own
rows from the design review, at the four corners. It is generated from the
``signoff run`` named in its first line. The OTA, both boosters and the CMFB
are their extracted netlists (capacitance) in every stage bench, while
comparators, MDAC, clocks and encoder are schematics with junction areas and
estimated wire loads. The rows threshold, decision_delay, search_drift,
undecided_code and aperture_skew therefore come from schematics alone. The
rows model_agreement and sndr come from the model bench (section 7), and
logic_bench, logic_reset, route, antenna, setup_slack and hold_slack from
the logic benches (section 8), on which no analog corner bears. The settle
bench runs at ngspice's default truncation tolerance with steps of at most
100 ps.

.. include:: results.rst

The residue of the 32 levels of the stage bench at tt is shown below
(``make typ``, extracted core). This plot and the three that follow are
drawn by scripts/plots.tcl from the runs they name (``make plots``).

.. image:: residue.png

The judged full-scale step of the model bench's stage run at ss_hot (CI run
of 0f35a92, extracted core) is shown below, read at the times that the fit
uses.

.. image:: step.png

The worst threshold error of each of the 20 mismatch samples at tt (CI run
of 0f35a92, schematic comparators) is shown below against the 25 mV row.

.. image:: thresholds.png

No plot of loop gain and phase is given, because the loops bench prints its
crossings and margins but keeps no AC data in its run folder.

Two rows are not met and stay on signoff/pending with their traces and the
attempts made, which doc/failures.rst records. The output common mode reads
7.68 mV at ss_cold against 5 mV (4.53 mV at ff_cold). The stack margin
(least Vds - Vdsat of the telescopic stack at +-0.3 V output) prints no
figure on the extracted core, whose devices are renumbered, and read
-46 mV at ss_hot in a scratch run on the schematic. The stretch row
ota_gain_stretch (80 dB) is missed at ss_hot (76.98 dB) and gates nothing.

5. Amplifier
============

The OTA draws 720 uA in its tail. The booster of the NMOS cascodes is
compensated by 86 fF in series with about 5 kohm (rppd), whose zero adds
about 11 degrees at its crossing, so that it holds 63.9 degrees at ff_cold
and still crosses above the main loop at ss_cold (failure note 65). The
booster of the PMOS cascodes then sets the booster_speed row (1.067 at
ss_cold, CI run of 0f35a92, loops bench on the extracted core).

The noise estimate adds in power two .noise runs at the static operating
points of P1 and P2, with 50 ohm of source resistance on each input and every
floating node held at its transient level. The sampled part is the
top-plate charge over 4 Cu, read as the voltage across the units plus the
charge on the OTA's input gates, integrated from 1 MHz to 100 GHz. The
amplifier part is the differential output noise in P2 over the gain of 4,
integrated from 1 kHz to 100 GHz. The MDAC's own top-plate wiring and
switch diffusions stay outside the charge probe; with 120 fF units they
made 2 % of the sampled power. At ss_hot (extracted core, single ``signoff sim`` run) the total is
167.0 uV, 124.6 uV sampled and 111.2 uV amplifier. The five largest
contributors are the top-plate switches, the short between the plates at
19.0 % (PMOS) and 8.3 % (NMOS) and the switches to VCMI at 3.8 % (PMOS,
each) and 1.5 % (NMOS). Of the amplifier part the OTA gives 44 % and the
NMOS-cascode booster 29 %: the booster's noise sits on the cascode source,
which the input pair, with 0.17 V across it at the hot corners, turns into
output current. At 85 C and 1.14 V with the kit's smallest capacitors the
estimate reads 178.2 uV (ff) and 184.6 uV (ss) in signoff/crossings.toml.

The least Vds - Vdsat of the telescopic stack at +-0.3 V output reads
-46 mV at ss_hot on the schematic (scratch run of the gain bench). The five
saturation voltages add up to the whole headroom there, and three attempts
are recorded in doc/failures.rst. The gain row is still met at ss_hot
(76.98 dB extracted, CI run of 0f35a92).

6. Comparators
==============

Each comparator's threshold network uses 3 um x 3 um cap_cmim units, which
lie below the 7 um to 75 um side that the kit's capacitor model states. Their
value and mismatch are therefore extrapolated. The threshold row is judged
over 20 fixed-seed mismatch samples at tt, and the systematic error without
mismatch at every corner. The correction range of Vref / 8 = 37.5 mV leaves
12.5 mV beyond the 25 mV threshold limit for skew and noise.

7. Model
========

model/stage_model.sv holds the stage as a real-number SystemVerilog model
for records too long for ngspice. One call of ``convert`` samples the MDAC
input with a kT/C draw, compares the flash input against six thresholds,
forms the code from the frozen decisions, applies the DAC and integrates the
amplification up to the read, 12.7 ns after PH2 rises. The amplifier is a
slew-limited loop with time constant tau and a second pole, tracking a
target that settles a share of each step with a slower doublet time
constant. The static target is::

    Vres = (Gin Vin - Gdac D Vref + Vos + k3 Vres^3) / (1 + 1 / (A beta))

with the fitted input gain Gin, DAC gain Gdac, offset Vos and cubic term k3.
The model keeps the last residue, because the next stage's units start each
PH2 from it. Its members are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Member
     - Kind
     - Function
   * - PARAMS, SEED
     - parameters
     - parameter file when no plusarg names one, seed of the noise and offset draws
   * - +model_params=FILE
     - plusarg
     - parameter file, one "name value" pair a line in SI units; an unknown name or an unparsed line is fatal
   * - undecided
     - int
     - comparator 1 to 6 held undecided (neither UP nor DN), 0 for none
   * - offset_sigma
     - real
     - sigma (V) of the seeded threshold offsets, drawn at time 0 and by ``redraw()``
   * - noise_on
     - real
     - 0 turns both noise draws off
   * - convert(vin_mdac, vin_flash, code, residue)
     - task
     - one conversion with the inputs at the MDAC's and the flash's sampling instants
   * - skew_s()
     - function
     - flash sampling instant minus the MDAC's (s)
   * - full_scale()
     - function
     - Vref (V), the input and residue full scale

Without a parameter file the model takes design values: ideal capacitor
ratios, Vref = 0.3 V, thresholds at k Vref / 8, no offset draw, 80 dB of DC
gain, tau of 1.0 ns and noise on.

The model bench (``make model CORNER=...``, a command bench of the stage
configuration) fits the parameters at its corner from three ngspice runs
with the extracted OTA, boosters and CMFB, and writes them to model.params
in its run folder only. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 34 52

   * - Run
     - Circuit
     - What it gives
   * - block
     - amplifier, MDAC, clocks and next-stage load, decisions from bench
       sources frozen through PH2
     - six conversions at +300, -100, -300, +100, +300 and -30 mV with
       D = 3, -1, -3, 2, 3, -1, none of them the judged step; static terms
       from the reads at 12.7 ns, dynamics from the reads from 6 ns on, DC
       gain from the OTA input at the end of two held steps
   * - thresholds
     - flash fixture of the thresholds bench, no mismatch
     - each threshold, from the preamplifier output at the strobe
   * - stage
     - whole stage
     - the judged step, -300 mV then +300 mV, read 12.7 ns after PH2 rises

The block and stage runs start from an operating point with every floating
plate at its level after a PH2 with zero residue (failure note 63) and warm
up for three and two periods, fewer than the ten periods of the other
transient benches. Their output common mode lies within 0.4 mV of its
settled level from the first period on at ss_hot, which is what the ten
periods are there to reach.

The bench runs the model on the stage run's sequence and prints
residue_delta_mv, the difference of the two residues at the read (row
model_agreement). The flash skew is the aperture bench's figure at the
corner and the amplifier's noise share the noise bench's figure less the
kT/C estimate, because the fit runs neither a ramp nor a .noise; both are
labelled as such in the parameter file. The same bench then runs a coherent
1024-sample sine of 509 cycles at -0.5 dBFS through the model with an ideal
8-bit backend that saturates at 0 and 255 (design review R10), with the
flash sampling skew_s() after the MDAC, and prints sndr_db (row sndr,
stretch). The fitted figures that the model bench printed
in the CI run of commit 0f35a92 are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Stage residue of the +300 mV step after -300 mV (mV)
     - 300.671
     - 300.177
     - 299.953
     - 301.083
   * - Model residue of the same step (mV)
     - 300.638
     - 300.212
     - 299.932
     - 300.957
   * - DC gain from the held steps (dB)
     - 86.17
     - 89.23
     - 78.23
     - 92.03
   * - Input gain (V/V)
     - 4.0034
     - 4.0015
     - 4.0015
     - 4.0051
   * - Settling time constant of the block run's tail (ns)
     - 1.25
     - 2.06
     - 1.63
     - 0.98
   * - Fastest output slope of the block run (V/us)
     - 181
     - 342
     - 225
     - 196
   * - Sampled noise, kT/C estimate (uV rms)
     - 104
     - 92
     - 113
     - 92
   * - Amplifier noise, from the noise bench (uV rms)
     - 110
     - 105
     - 123
     - 99
   * - Flash skew taken from the aperture bench (ns)
     - 0.213
     - 0.243
     - 0.172
     - 0.229
   * - SNDR of the model (dB)
     - 58.76
     - 59.07
     - 58.34
     - 59.24

The spectrum of the model with design values (``make sndr``, 58.55 dB) is
shown below.

.. image:: spectrum.png

The planted fault tests/faults/mdac_unit_reference.patch ties the N-side
high switch of DAC unit 3 to VREFP. On a patched copy at tt the bench read
residue_delta_mv at 126.6 mV, with the fitted DAC gain at 1.042, so the row
fails (``signoff sim`` of the model bench).

8. Correction logic
===================

rtl/correction.sv registers the stage code on the rise of PH2's complement,
delays it by the backend latency (LATENCY, 4 periods by default) and forms
128 D + B clamped to 0 to 1023. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ph2b
     - in
     - complement of PH2, code registered on its rise
   * - reset_n
     - in
     - asynchronous reset, active low
   * - code[2:0]
     - in
     - stage code 0 to 6
   * - backend[7:0]
     - in
     - backend word of the sample LATENCY periods earlier
   * - word[9:0]
     - out
     - 128 D + B, clamped to 0 to 1023

The Icarus testbench (rtl/correction_tb.sv, ``make logic-bench``) drives the
logic from the stage model at design values, with the model's residue
through the ideal saturating 8-bit backend. Every word must equal 128 D + B
of its own sample exactly and lie within 1 LSB of an ideal 10-bit quantiser
of the input. The bench turns the model's noise off (noise_on), so only the
model's finite gain can move a backend decision next to a code edge. The
cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Case
     - Inputs
     - Expected
   * - Exact words
     - codes 0 to 7 with backend words 0, 1, 127, 128, 254, 255, and 4,000
       random words
     - 128 D + B, clamped to 1023
   * - Full scale (R10)
     - +-FS and +-1.05 FS
     - 0 and 1023
   * - Design values
     - a ramp of 513 levels and 500 random inputs over +-1.05 FS
     - ideal quantiser
   * - Threshold offsets
     - three seeded draws at 8.33 mV sigma, 200 inputs each
     - ideal quantiser
   * - Undecided comparator (R4)
     - each comparator held undecided in turn, 100 inputs near its threshold
     - ideal quantiser
   * - Aperture skew (T13)
     - near-Nyquist sine and 37.5 mV/ns ramps, flash at skew_s() and at
       0.3 ns after the MDAC
     - ideal quantiser

The reset test (rtl/correction_reset_tb.sv) fails on any unknown output bit
after reset. The planted fault tests/faults/correction_delay_short.patch
merges each backend word with the next sample's code, and the bench fails
on it. The stock OpenROAD flow on sg13g2_stdcell (flow/, one short script)
runs at the slow and fast corners with a 5 % derate. In the CI run of
commit 0f35a92 the bench read 0 failures and the reset test 0 unknown bits,
and the flow 0 route and 0 antenna violations, 11.79 ns of setup slack and
0.141 ns of hold slack.

9. Layout
=========

The four drawn blocks pass DRC on the kit's deck and LVS in Netgen in their
own configurations (signoff/ota.toml, boost_n.toml, boost_p.toml and
cmfb.toml). Their sizes and the margins to the kit rules that the
specification asks to be measured (``make kit-rules``, run on the layouts of
this revision) are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 21 21

   * - Block
     - Size (um)
     - LU.b, farthest N+ from a tie (um)
     - Least space beside wide Metal1 (um)
     - Least space beside wide Metal5 (um)
   * - ota
     - 167.37 x 104.37
     - 5.88 (limit 20)
     - 0.315 (rule 0.22)
     - 1.000 (rule 0.24)
   * - boost_n
     - 124.04 x 34.99
     - 5.88 (limit 20)
     - 0.370 (rule 0.22)
     - 1.000 (rule 0.24)
   * - boost_p
     - 155.84 x 34.59
     - 5.88 (limit 20)
     - 0.375 (rule 0.22)
     - 1.000 (rule 0.24)
   * - cmfb
     - 100.92 x 28.09
     - 1.66 (limit 20)
     - 0.315 (rule 0.22)
     - 1.000 (rule 0.24)

No block has Metal2 to Metal4 wider than 0.39 um or TopMetal2 wider than
5 um, so those rules do not apply. Pictures of the blocks are
doc/layout_ota.png, doc/layout_boost_n.png, doc/layout_boost_p.png and
doc/layout_cmfb.png.

10. Energy per conversion
=========================

At 1.654 mW and 40 MS/s the stage spends 41.4 pJ per conversion at tt,
including its OTA, bias, comparators and clock buffers (stage bench,
extracted core, CI run of 0f35a92). The only published comparison on hand is Table 4-7 of
"Design of an Operational Amplifier for High Performance Pipelined ADCs in
65nm CMOS" (Payami, 2012), which lists amplifiers for pipelined ADCs rather
than whole 10-bit converters. Its 12-bit, 40 MHz entry (90 dB of DC gain at a
feedback gain of 4, 260 MHz GBW) draws 3.9 mW for the amplifier alone, or
97.5 pJ per conversion, and the thesis's own 65 nm amplifier 135 mW at
300 MHz, or 450 pJ. No 10-bit converter with a measured energy figure is in
the references, so no figure of merit is quoted.

11. Verification
================

Every figure of this datasheet comes from ngspice benches (benches/) run by
``signoff``, from the model bench, or from the Icarus and OpenROAD benches of
the logic. The time of each bench in the CI run of commit f2203c1 is listed
below, as the sum over its runs of each run folder's first to last write.
Eight runs shared the eight cores and each ngspice run is one thread, so
the sums stand close to CPU minutes, except for the model bench, which runs
its three ngspice decks at once and so takes more CPU than its sum. The
planted faults rerun their rows on patched copies on top of this (624 s of
wall time for the three faults of the stage configuration).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - Minutes, summed over runs
     - Runs
   * - stage
     - 108.3
     - 32 levels and a repeated first level after 10 warm-up periods from the operating point
   * - settle
     - 54.5
     - full-scale steps against PH2 held
   * - thresholds
     - 45.8
     - four corners and 20 mismatch samples at tt
   * - aperture
     - 36.6
     - ramps through each threshold
   * - startup
     - 35.5
     - supply ramp from zero
   * - loops
     - 19.7
     - PH1 and PH2 operating points, AC loop gains
   * - gain
     - 18.7
     - PH2 held 200 and 400 ns
   * - model
     - 17.9
     - block, thresholds and stage runs, fit, agreement and SNDR
   * - noise
     - 12.8
     - .noise in both phases
   * - decisions
     - 10.2
     - each comparator held undecided
   * - flow
     - 4.0
     - OpenROAD at the slow and fast corners, no analog corner
   * - logic
     - 0.1
     - Icarus bench around the model and reset test, no analog corner

The whole CI run (.ci/run on a clean clone of f2203c1, CI=true, empty HOME,
8 cores) took 410 CPU minutes (user and system time) and 67 minutes of wall
time, and ended 163 passed, 0 failed. The project's budget of 200 CPU minutes is not met
and stands on signoff/pending.
