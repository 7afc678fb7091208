* ============================================================================
* boost_n.spice  PMOS-input booster for the NMOS cascodes
* ============================================================================

* ----------------------------------------------------------------------------
* One side
* ----------------------------------------------------------------------------

* Folded cascode with a low-voltage cascode mirror. The output falls as IN
* rises above VREF, so the cascode holds its source at VREF. CZ is the
* compensation node between the series resistor and the capacitor.
.subckt boost_n_half IN OUT VREF PBIAS IBIAS NCAS PCAS VDD VSS
XMT   BS   PBIAS VDD  VDD sg13_lv_pmos w=40u l=1u   ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u   $ two PMOS units, 40 uA
XMR   FR   VREF  BS   VDD sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 20 uA in weak inversion, gm 0.4 mS, low noise at the cascode gate
XMI   FO   IN    BS   VDD sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ matches XMR
XMSR  FR   IBIAS VSS  VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ two NMOS units, 40 uA
XMSO  FO   IBIAS VSS  VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ matches XMSR
XMCR  XR   NCAS  FR   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ as the NCAS diode, 20 uA
XMCO  OUT  NCAS  FO   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ matches XMCR
XMPR  XR   PCAS  MR   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ as the PCAS diode, 20 uA
XMPO  OUT  PCAS  MO   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMPR
XMMR  MR   XR    VDD  VDD sg13_lv_pmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ mirror, small gate load keeps its pole well above the crossing
XMMO  MO   XR    VDD  VDD sg13_lv_pmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ matches XMMR
XRZ   OUT  CZ    VSS  rppd w=0.5u l=10u                                                    $ about 5 kohm, its zero near the crossing adds phase at ff_cold
XCC   CZ   VSS   cap_cmim w=7.5u l=7.5u                                                    $ about 86 fF, small for speed at ss_cold, the zero keeps the margin
.ends boost_n_half

* ----------------------------------------------------------------------------
* Booster
* ----------------------------------------------------------------------------

.subckt boost_n INP INN OUTP OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS
XP INP OUTP VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_n_half
XN INN OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_n_half
.ends boost_n
