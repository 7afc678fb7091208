# biopipestage

biopipestage is the 2.5-bit front stage of a 10-bit, 40 MS/s pipelined ADC on
IHP SG13G2, built with sg13_lv devices at 1.2 V. The input is sampled on the
bottom plates of a flip-around MDAC and, at the same edge, compared by a flash
of six StrongARM comparators with switched-capacitor thresholds. In the
amplification phase the feedback capacitor flips around a gain-boosted
telescopic OTA and three DAC units subtract D times Vref, so the residue is
4 Vin - D Vref with D from -3 to +3 (code 0 to 6). Each booster also holds the
common mode of the cascode sources that it senses at a bias level (VA for the
NMOS cascodes, VC for the PMOS cascodes), so the stack keeps its headroom at
the lowest supply. The full scale is 0.6 Vpp differential.

```
 INP/INN --+--> mdac (4 x 110 fF a side, TG switches) --> TOPP/TOPN --> amp --> OUTP/OUTN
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
| PH1, PH1E, PH2 | in | non-overlapping clocks, 25 ns period |
| OUTP, OUTN | out | residue, 4 Vin - D Vref |
| D2, D1, D0 | out | stage code 0 to 6, held from PH2 rise to the next PH1 rise |
| VDD, VSS | supply | 1.14 V to 1.26 V |

## 2 Results

The figures below come from the `make check` run on a clean clone of this
revision (`signoff run` of signoff/biopipestage.toml at its four corners), on
the schematic with estimated wire loads. No block is drawn yet, so no figure
comes from an extracted layout. The corners are tt (1.20 V, 27 C), ss_cold
(1.14 V, -40 C), ss_hot (1.14 V, 85 C) and ff_cold (1.26 V, -40 C). The table
lists each row of the specification.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Residue settling error (mV) | <= 0.29 | 0.095 | 0.197 | 0.733 | 0.030 | open at ss_hot |
| OTA DC gain, least segment (dB) | >= 72 | 85.0 | 88.8 | 77.3 | 90.6 | met |
| Phase margin, flip-around (deg) | >= 60 | 89.1 | 97.6 | 92.0 | 87.2 | met |
| Residue error at typical (mV) | <= 1.2 | 0.246 | | | | met |
| Wrong codes at typical | 0 | 0 | | | | met |
| Residue error (mV) | <= 1.2 | 0.246 | 299.8 | 299.6 | 299.6 | open, wrong codes |
| Wrong codes | 0 | 0 | 2 | 4 | 1 | open |
| Threshold error, worst of 20 samples (mV) | <= 25 | 51.15 | | | | open |
| Power (mW) | <= 1.7 | 1.453 | | | | met |
| Input noise, estimate from .noise (uV rms) | <= 200 | 181.9 | 173.2 | 203.9 | 159.6 | open at ss_hot |
| NMOS-cascode booster loop margin (deg) | >= 60 | 65.7 | 66.8 | 68.8 | 62.4 | met |
| PMOS-cascode booster loop margin (deg) | >= 60 | 65.8 | 65.7 | 68.7 | 63.0 | met |
| Common-mode loop margin, PH1 and PH2 (deg) | >= 45 | 78.3 | 72.2 | 77.0 | 79.3 | met |
| Start-up after a 100 ns supply ramp (ns) | <= 2000 | 73.7 | 123.7 | 98.7 | 73.7 | met |
| Model against stage (mV) | <= 0.15 | | | | | not built |
| OTA DC gain, stretch (dB) | >= 80 | 85.0 | 88.8 | 77.3 | 90.6 | missed at ss_hot |

The project adds its own rows for the findings of its design review. They are
listed below with the same run's figures.

| Row | Bound | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Repeated first level (mV) | <= 0.05 | 0.022 | 0.050 | 0.118 | 0.002 | open at ss_hot |
| Gain at 200 ns against 400 ns (dB) | <= 0.2 | 0.005 | 0.001 | 0.008 | 0.001 | met |
| Code against DAC, comparator undecided | 0 | 0 | 0 | 0 | 0 | met |
| Mismatch drift in the threshold search (uV) | 0 | 0 (20 samples) | | | | met |
| Decision delay at 1 mV (ns) | <= 0.8 | 0.69 | 0.92 | 0.99 | 0.50 | open |
| AC operating point against transient (mV) | <= 2 | 1.26 | 4.53 | 3.03 | 0.56 | open |
| Noise operating point against transient (mV) | <= 2 | 1.26 | 4.53 | 3.03 | 0.56 | open |

The verdict of that run is SIGNOFF OPEN: every failed item is on
signoff/pending, which also lists the parts not built yet (layout, model,
correction logic, datasheet). The planted fault, the NMOS-cascode booster
without its output capacitor, is caught by the booster loop row.

## 3 Use

The whole stage at transistor level at the typical corner, with the 32 DC
levels, their codes and residue errors:

    make typ

Every test, then `signoff run` on each configuration in signoff/, ending with
a line 'N passed, N failed':

    make check

Required tools are ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK
under $PDK_ROOT, Tcl 8.6 with tcllib, GNU make, patch, and `signoff`, the
sign-off command. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending, which `make check` prints.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, with shared parts in benches/parts/ |
| scripts/ | Tcl measurements, the clock generator and the check runner |
| tests/ | tcltest cases, tests/cases/ inputs and tests/faults/ patches |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review, design failures |
