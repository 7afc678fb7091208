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
 INP/INN --+--> mdac (4 x 240 fF a side, TG switches) --> TOPP/TOPN --> amp --> OUTP/OUTN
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
| INP, INN | in | differential input, 0.6 Vpp full scale around VCM, driven through at least 50 ohm on each side (section 2) |
| VREFP, VREFN, VCM | in | references, 0.75 V, 0.45 V and 0.60 V |
| IBIAS | in | bias current, 20 uA into the pin |
| PH1, PH1E, PH2 | in | non-overlapping clocks, 25 ns period: PH1 10.0 ns, PH1E ending 0.3 ns before PH1, PH2 13.0 ns, 1.0 ns gaps; driven by 0.1 ns ramps through 100 ohm (section 2) |
| OUTP, OUTN | out | residue, 4 Vin - D Vref |
| D2, D1, D0 | out | stage code 0 to 6, held from PH2 rise to the next PH1 rise |
| VDD, VSS | supply | 1.14 V to 1.26 V |

## 2 Results

The figures below come from the `signoff run` of signoff/biopipestage.toml in
the clean-clone CI run of commit f2203c1 (163 passed, 0 failed, SIGNOFF OPEN
with every failure on signoff/pending, 30 of 32 spec items passed, the three
planted faults of the stage caught). The amplifier rows are read with the extracted OTA,
boosters and CMFB. Comparators, MDAC, clocks and encoder are schematics in
every run, so the comparator and aperture rows have only a schematic figure.
The model rows come from the real-number model fitted in the same run. The
corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V,
85 C) and ff_cold (1.26 V, -40 C). doc/datasheet.rst gives every row.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Residue settling error (mV) | <= 0.29 | extracted | 0.016 | 0.058 | 0.145 | 0.005 | met |
| OTA DC gain, least segment (dB) | >= 72 | extracted | 85.32 | 88.83 | 76.98 | 91.38 | met |
| Residue error (mV) | <= 1.2 | extracted | 0.672 | 0.546 | 0.354 | 1.061 | met |
| Wrong codes | 0 | extracted | 0 | 0 | 0 | 0 | met |
| Threshold error, worst of 20 samples (mV) | <= 25 | schematic | 21.35 | | | | met |
| Decision delay at 1 mV (ns) | <= 0.8 | schematic | 0.470 | 0.788 | 0.696 | 0.328 | met |
| Power (mW) | <= 1.7 | extracted | 1.654 | | | | met |
| Input noise, estimate from .noise (uV rms) | <= 200 | extracted | 151.3 | 139.3 | 167.0 | 135.0 | met |
| Phase margin, flip-around (deg) | >= 60 | extracted | 88.2 | 94.9 | 90.8 | 86.2 | met |
| NMOS-cascode booster loop margin (deg) | >= 60 | extracted | 68.3 | 71.8 | 72.0 | 63.9 | met |
| PMOS-cascode booster loop margin (deg) | >= 60 | extracted | 64.0 | 63.3 | 66.8 | 61.3 | met |
| Booster crossing over beta fu | >= 1.0 | extracted | 1.212 | 1.067 | 1.070 | 1.370 | met |
| Common-mode loop margin (deg) | >= 45 | extracted | 76.4 | 69.7 | 74.7 | 77.8 | met |
| Start-up after a 100 ns supply ramp (ns) | <= 2000 | extracted | 123.7 | 148.7 | 148.7 | 123.7 | met |
| Aperture skew, MDAC against flash (ns) | <= 0.3 | schematic | 0.213 | 0.243 | 0.172 | 0.229 | met |
| Output common mode against VCM (mV) | <= 5 | extracted | 0.86 | 7.68 | 2.80 | 4.53 | open |
| Model against stage (mV) | <= 0.15 | model | 0.033 | 0.035 | 0.021 | 0.126 | met |
| SNDR, stretch (dB) | >= 57 | model | 58.76 | 59.07 | 58.34 | 59.24 | met |

The thinnest margins are the residue error at ff_cold (1.061 of 1.2 mV) and
the model against the stage at ff_cold (0.126 of 0.15 mV). The residue
figures are read with 50 ohm on each input and with the clock pins driven
by 0.1 ns ramps through 100 ohm, as in the stage bench. The inputs need a
driver of at least 50 ohm on each side; a stiffer driver raises the residue
error at ff_cold, and a 25 ohm driver fails the residue row there. Slower
clock edges, such as those of a kit buffer cell on each clock pin, raise
the residue error at ff_cold too, and with 50 ohm inputs the residue row
fails there.
The settling row is read at ngspice's default truncation tolerance with
steps of at most 100 ps. The noise row adds in power two .noise runs at the
static operating points of P1 and P2, with 50 ohm of source resistance on
each input and the floating nodes held at their transient levels: the
sampled charge in P1, integrated from 1 MHz to 100 GHz, and the output noise
in P2 over the gain of 4, integrated from 1 kHz to 100 GHz; the row leaves
33 uV at ss_hot. At 85 C and 1.14 V with the kit's smallest capacitors the
same estimate reads 178.2 uV (ff) and 184.6 uV (ss) in
signoff/crossings.toml. The stack margin row prints no figure on the
extracted core (-46 mV at ss_hot in a schematic scratch run, three attempts
recorded), and the output common mode is open at ss_cold. Both stand on
signoff/pending with their traces. The correction logic read 0 failures and
0 unknown bits after reset in its Icarus benches, and the stock ORFS flow 0
route and 0 antenna violations, 11.79 ns of setup slack and 0.141 ns of hold
slack, in the same run. The drawn blocks each pass DRC and LVS in their own
configurations (signoff/ota.toml, boost_n.toml, boost_p.toml, cmfb.toml).

## 3 Real-number model

The stage is also modelled in SystemVerilog (module `stage_model` in
model/stage_model.sv), for records too long for ngspice. The model bench
fits its parameters at each corner from ngspice block runs with the
extracted core, runs it against the whole stage on the full-scale step
(row model_agreement) and runs the coherent sine for the SNDR (row sndr).
doc/datasheet.rst (section 7) gives its equations, interface, runs and
fitted figures.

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
correction logic around the stage model at design values and checks every
word against 128 D + B and against an ideal 10-bit quantiser within 1 LSB,
with the model's noise turned off;
doc/datasheet.rst (section 8) lists its cases.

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

The datasheet's plots, from the runs of `make typ` and `make sndr`
(ImageMagick draws them):

    make plots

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
| doc/ | datasheet (with its generated results table and plots), design review, design failures, crossings and layout pictures |
