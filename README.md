# biopipestage

biopipestage is the 2.5-bit front stage of a 10-bit, 40 MS/s pipelined ADC on
IHP SG13G2, built with sg13_lv devices at 1.2 V. The input is sampled on the
bottom plates of a flip-around MDAC and, at the same edge, compared by a flash
of six comparators with switched-capacitor thresholds, each a static
preamplifier in front of a StrongARM latch. In the
amplification phase the feedback capacitor flips around a gain-boosted
telescopic OTA and three DAC units subtract D times Vref, so the residue is
4 Vin - D Vref with D from -3 to +3 (code 0 to 6). Each booster also holds the
common mode of the cascode sources that it senses at a bias level (VA for the
NMOS cascodes, VC for the PMOS cascodes), so the stack keeps its headroom at
the lowest supply. The full scale is 0.6 Vpp differential. The OTA core (with
its bias), both boosters and the CMFB are drawn in Magic, and the stage
benches simulate their extracted netlists.

```
 INP/INN --+--> mdac (4 x 120 fF a side, TG switches) --> TOPP/TOPN --> amp --> OUTP/OUTN
           |          ^ DAC selects                           ota + boost_n + boost_p + cmfb
           +--> flash: 6 x comparator --> DN1..DN3, UP4..UP6 (frozen in PH2)
                           +--> encoder --> D2..D0
 PH1/PH1E/PH2 --> clocks (buffers, complements, LAT, FRZ)   IBIAS --> ota bias
```

## 1 Ports

The stage is the subcircuit `stage` in ip/stage.spice. Its ports are listed
below.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, 0.6 Vpp full scale around VCM |
| VREFP, VREFN, VCM | in | references, 0.75 V, 0.45 V and 0.60 V |
| IBIAS | in | bias current, 20 uA into the pin |
| PH1, PH1E, PH2 | in | non-overlapping clocks, 25 ns period: PH1 10.0 ns, PH1E ending 0.3 ns before PH1, PH2 13.0 ns, 1.0 ns gaps |
| OUTP, OUTN | out | residue, 4 Vin - D Vref |
| D2, D1, D0 | out | stage code 0 to 6, held from PH2 rise to the next PH1 rise |
| VDD, VSS | supply | 1.14 V to 1.26 V |

## 2 Results

The figures below come from the `signoff run` of signoff/biopipestage.toml in
the clean-clone CI run of commit 4434305 (59 passed, 0 failed, SIGNOFF OPEN
with every failure on signoff/pending). The amplifier rows are read with the
extracted OTA, boosters and CMFB. Comparators, MDAC, clocks and encoder are
schematics in every run, so the comparator rows have only a schematic
figure. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot
(1.14 V, 85 C) and ff_cold (1.26 V, -40 C).

| Row | Limit | View | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Residue settling error (mV) | <= 0.29 | extracted | 0.007 | 0.102 | 0.188 | 0.003 | met |
| OTA DC gain, least segment (dB) | >= 72 | extracted | 85.19 | 88.86 | 76.95 | 91.20 | met |
| Residue error (mV) | <= 1.2 | extracted | 0.327 | 0.257 | 0.269 | 0.559 | met |
| Wrong codes | 0 | extracted | 0 | 0 | 0 | 0 | met |
| Threshold error, worst of 20 samples (mV) | <= 25 | schematic | 22.55 | | | | met |
| Decision delay at 1 mV (ns) | <= 0.8 | schematic | 0.476 | 0.796 | 0.701 | 0.332 | met |
| Power (mW) | <= 1.7 | extracted | 1.629 | | | | met |
| Input noise, estimate from .noise (uV rms) | <= 200 | extracted | 176.1 | 165.1 | 196.6 | 154.8 | met |
| Phase margin, flip-around (deg) | >= 60 | extracted | 87.7 | 94.7 | 90.6 | 85.6 | met |
| NMOS-cascode booster loop margin (deg) | >= 60 | extracted | 63.4 | 64.8 | 66.2 | 60.4 | met |
| PMOS-cascode booster loop margin (deg) | >= 60 | extracted | 64.3 | 63.5 | 67.1 | 61.6 | met |
| Common-mode loop margin (deg) | >= 45 | extracted | 76.2 | no figure | 74.7 | 77.4 | open at ss_cold |
| Start-up after a 100 ns supply ramp (ns) | <= 2000 | extracted | 73.7 | 123.7 | 98.7 | 73.7 | met |
| Aperture skew, MDAC against flash (ns) | <= 0.3 | schematic | 0.116 | 0.603 | 0.346 | 0.174 | open |
| Model against stage (mV) | <= 0.15 | model | 0.042 | 0.020 | 0.010 | 0.083 | met |

The model row comes from single `signoff sim` runs of the model bench at
each corner (section 3), which simulate the whole stage with the extracted
core as well.

The same benches at ss_hot with every block as a schematic (`signoff sim
--schematic` of commit 88d9029, whose circuits 4434305 keeps) give the
comparison of the two views below, at the corner where the amplifier rows
are tightest.

| Row at ss_hot | Limit | Schematic | Extracted |
|---|---|---|---|
| Residue settling error (mV) | <= 0.29 | 0.004 | 0.188 |
| OTA DC gain, least segment (dB) | >= 72 | 77.25 | 76.95 |
| Input noise, estimate from .noise (uV rms) | <= 200 | 198.8 | 196.6 |

The correction logic (rtl/correction.sv) is judged by its own benches, on
which no analog corner bears. The Icarus bench drives it from the stage
model (model/stage_model.sv) at design values. In `signoff sim` of the logic
bench on this revision merged with the stage model of commit 6e0e412, in a
clean clone, it read 0 failures over 7,189 samples, with no word more than
1 LSB from the ideal quantiser, and the reset test 0 unknown output bits
(about 3 CPU seconds for both). The stock ORFS flow on sg13g2_stdcell (slow
and fast corners, 5 % derate), last run on commit 46311b1, read 0 route and
0 antenna violations, 11.79 ns of setup slack and 0.141 ns of hold slack.

The SNDR row (stretch, at least 57 dB) is read from the model. The model
bench of the same merge, which runs scripts/sndr_run.tcl with the
parameters that it fits at each corner, gave the figures below. The SNDR
run takes 9 to 12 CPU seconds of each corner's model bench.

| Corner | SNDR (dB) | SFDR (dB) | Flash skew (ns) |
|---|---|---|---|
| tt | 58.09 | 76.91 | 0.116 |
| ss_cold | 58.33 | 76.41 | 0.603 |
| ss_hot | 57.41 | 75.72 | 0.346 |
| ff_cold | 58.75 | 78.30 | 0.174 |

With design values the same model gives 58.44 dB (`make sndr`).

The project's own rows from the design review that still miss are on
signoff/pending: output common mode, aperture skew, the common-mode loop's
PH1 operating point at ss_cold and the stack margin. The drawn blocks each pass DRC and LVS in their own configurations
(signoff/ota.toml, boost_n.toml, boost_p.toml, cmfb.toml).

## 3 Real-number model

The stage is also modelled in SystemVerilog (module `stage_model` in
model/stage_model.sv), for records too long for ngspice. One call of
`convert` samples the MDAC input with a kT/C draw, compares the flash input
against six thresholds, forms the code from the frozen decisions, applies
the DAC and integrates the amplification up to the read, 12.7 ns after PH2
rises. The amplifier is a slew-limited loop with time constant tau and a
second pole, tracking a target that settles a share of each step with a
slower doublet time constant. The static target is the fitted input gain
times the sampled input, less the fitted DAC gain times D Vref, plus an
offset and a cubic term of the residue, divided by 1 + 1/(A beta). The model
keeps the last residue, because the next stage's units start each PH2 from
it. Its members are listed below.

| Member | Kind | Function |
|---|---|---|
| PARAMS, SEED | parameters | parameter file when no plusarg names one, seed of the noise and offset draws |
| +model_params=FILE | plusarg | parameter file, one "name value" pair a line in SI units, '#' starts a comment; an unknown name or an unparsed line is fatal |
| undecided | int | comparator 1 to 6 held undecided (neither UP nor DN), 0 for none |
| offset_sigma | real | sigma (V) of the seeded threshold offsets, drawn at time 0 and by `redraw()` |
| noise_on | real | 0 turns both noise draws off |
| convert(vin_mdac, vin_flash, code, residue) | task | one conversion: differential inputs at the MDAC's and the flash's instants, code 0 to 6, differential residue (V) |
| skew_s() | function | flash sampling instant minus the MDAC's (s) |
| full_scale() | function | Vref (V): the input full scale is +-Vref, and so is the residue range |

Without a parameter file the model takes design values: ideal capacitor
ratios, Vref = 0.3 V, thresholds at k Vref/8 (k = +-1, +-3, +-5), no offset
draw, 80 dB of DC gain, tau of 1.0 ns and noise on.

The model bench (`make model CORNER=...`) fits the parameters at one corner
from ngspice runs with the extracted OTA, boosters and CMFB, and writes them
to model.params in its run folder. The table below lists its runs.

| Run | Circuit | What it gives |
|---|---|---|
| block | amplifier, MDAC, clocks and next-stage load; decisions from bench sources frozen through PH2 | six conversions at +300, -100, -300, +100, +300 and -30 mV with D = 3, -1, -3, 2, 3, -1 after three warm-up periods; the static terms from the reads at 12.7 ns, the dynamics from the reads from 6 ns on, the DC gain from the OTA input at the end of the two held steps |
| thresholds | the thresholds bench's flash fixture, no mismatch | each threshold from the preamplifier output at the strobe, 8 mV either side |
| stage | whole stage | the judged step, -300 mV then +300 mV in after two warm-up periods, read 12.7 ns after PH2 rises |

The bench then runs the model on the stage run's sequence and prints
residue_delta_mv, the difference of the two residues at the read. The
flash skew comes from the aperture bench and the amplifier noise share
from the noise bench, because the fit runs neither a ramp nor a .noise. The
SNDR run, when scripts/sndr_run.tcl is present, is chained after the fit
with the same parameter file. The table below gives the fitted figures that
the bench prints at each corner.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Stage residue of the +300 mV step after -300 mV (mV) | 300.27 | 299.98 | 299.61 | 300.56 |
| Model residue of the same step (mV) | 300.23 | 299.96 | 299.62 | 300.47 |
| DC gain from the held steps (dB) | 85.96 | 89.26 | 77.98 | 91.77 |
| Input gain (V/V) | 4.0009 | 4.0004 | 4.0012 | 4.0020 |
| Settling time constant from 4 ns to the read (ns) | 1.10 | 2.06 | 1.48 | 1.11 |
| Fastest output slope (V/us) | 190 | 370 | 253 | 195 |
| Largest threshold error, no mismatch (mV) | 0.002 | 0.004 | 0.002 | 0.002 |
| Sampled noise, kT/C estimate (uV rms) | 140 | 123 | 153 | 123 |
| Amplifier noise, from the noise bench (uV rms) | 107 | 110 | 123 | 93 |
| Output common mode at the judged read, against VCM (mV) | -1.80 | -6.71 | 1.82 | -6.78 |
| CPU time of the block, stage and thresholds runs and the fit (s) | 138, 154, 23, 9 | 152, 154, 27, 10 | 149, 276, 25, 12 | 145, 140, 24, 10 |

The planted fault tests/faults/mdac_unit_reference.patch ties the N-side
high switch of DAC unit 3 to VREFP. Run on a patched copy at tt, the bench
read residue_delta_mv at 115.4 mV, with the fitted DAC gain at 1.042 and the
offset at 73.5 mV, so the row fails.

The output common mode at the judged read moved by at most 0.33 mV from the
read before it, and by at most 0.81 mV between neighbouring reads of the
block run, at every corner. Its distance from VCM is the CMFB offset of
design review T9.

## 4 Use

The whole stage at transistor level at the typical corner, with the 32 DC
levels, their codes and residue errors:

    make typ

The OTA, both boosters and the CMFB drawn into build/layout/, and the margins
to the kit rules LU.b and wide-metal spacing that the datasheet quotes:

    make layout
    make kit-rules

The model fitted at one corner and run against the stage on the full-scale
step (the default corner is tt):

    make model CORNER=ss_hot

The correction logic's Icarus bench and reset test, then the OpenROAD flow:

    make logic

The Icarus bench (rtl/correction_tb.sv, `make logic-bench`) runs the
correction logic around the stage model at design values. The model's code
goes to the logic, and its residue goes through an ideal 8-bit backend that
saturates at 0 and 255. Every output word must equal 128 D + B (clamped to
1023) of its own sample exactly, and must lie within 2 LSB of an ideal
10-bit quantiser of the MDAC's input. The model cannot be made silent from a
bench, and its noise, which the specification holds below 0.2 mV rms at
the input (0.34 LSB), moves a backend decision by one code at times, so
2 LSB leaves about 6 sigma. The cases are listed below.

| Case | Inputs | Expected |
|---|---|---|
| Exact words | codes 0 to 7 with backend words 0, 1, 127, 128, 254, 255, and 4,000 random words | 128 D + B, clamped to 1023 |
| Full scale (design review R10) | +-FS and +-1.05 FS, four conversions each | 0 and 1023 (exactly at +-1.05 FS) |
| Design values | a ramp of 513 levels and 500 random inputs over +-1.05 FS | ideal quantiser |
| Threshold offsets | three seeded draws at 8.33 mV sigma (the 25 mV threshold limit as 3 sigma), 200 inputs each | ideal quantiser |
| Undecided comparator (R4) | each comparator held undecided in turn, 100 inputs within 0.9 Vref/8 of its threshold | ideal quantiser |
| Aperture skew (T13) | 256 samples of a full-scale sine of 509 cycles in 1,024, and 37.5 mV/ns ramps of both slopes, with the flash sampling the model's skew_s() and 0.3 ns after the MDAC | ideal quantiser |

The model runs with its design values except for the integration step of
the amplifier, which tests/cases/logic_model.params sets to 100 ps in
place of 2 ps. The residue then moves by less than 2 nV, and the bench
takes about 3 CPU seconds in place of about two minutes.

The bench prints `failures = N` (row logic_bench) and the largest distance
from the ideal quantiser as `ideal_deviation_lsb`. The reset test
(rtl/correction_reset_tb.sv) prints `reset_unknowns = N` (row logic_reset).
The planted fault tests/faults/correction_delay_short.patch merges each
backend word with the next sample's code, and the bench must fail on it.

The SNDR of the model, from a coherent 1,024-sample sine of 509 cycles at
-0.5 dBFS and 40 MS/s through the stage model and an ideal 8-bit backend
that saturates:

    make sndr
    make sndr PARAMS=FILE

Without PARAMS the model runs with its design values, and with PARAMS it
reads the fitted parameter file. The script's first line says which.
The flash takes the sine skew_s() after the MDAC. scripts/sndr_run.tcl
prints `sndr_db`, `sfdr_db` and `enob_bits`. With design values the model
integrates in 2 ps steps and the run takes about 45 CPU seconds, and with a
parameter file that sets a 10 ps step about 10. The stretch row sndr reads its figure from the model bench
(model.sndr_db), which must run this script with its fitted parameters at
each corner.
Any failure (a missing parameter file, a compile error, a fatal error in the
model, a missing or garbled line) stops the script with a non-zero exit.

Every test, then `make layout` and `signoff run` on each configuration in
signoff/, ending with a line 'N passed, N failed':

    make check

The crossings of the supply, temperature and process ranges are run outside
CI by `tclsh scripts/crossings.tcl`; doc/crossings.rst holds their table.

Required tools are ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK
under $PDK_ROOT, Magic, Netgen and KLayout with its Python module (found
through $PYTHON_EXE), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts in $FLOW_HOME, Tcl 8.6 with tcllib, GNU make, patch, and `signoff`,
the sign-off command. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending, which `make check` prints.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block |
| layout/ | Magic Tcl scripts that draw the OTA, boosters and CMFB |
| model/ | the stage model and its SNDR bench |
| rtl/ | the correction logic and its Icarus benches |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| model/ | the real-number model of the stage and its agreement bench |
| benches/ | ngspice decks, with shared parts in benches/parts/ |
| scripts/ | Tcl measurements, the clock generator, the check runner and the layout helpers |
| tests/ | tcltest cases, tests/cases/ inputs and tests/faults/ patches |
| signoff/ | the stage and block configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossings and layout pictures |
