* ============================================================================
* boost_p.spice  NMOS-input booster for the PMOS cascodes
* ============================================================================

* ----------------------------------------------------------------------------
* One side
* ----------------------------------------------------------------------------

* Mirror image of the NMOS-cascode booster. The output falls as IN rises
* above VREF, so the PMOS cascode holds its source at VREF.
.subckt boost_p_half IN OUT VREF PBIAS IBIAS NCAS PCAS VDD VSS
XMT   BS   IBIAS VSS  VSS sg13_lv_nmos w=20u l=1u   ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ two NMOS units, 40 uA
XMR   FR   VREF  BS   VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 20 uA, gm 0.4 mS into the output capacitor
XMI   FO   IN    BS   VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMR
XMSR  FR   PBIAS VDD  VDD sg13_lv_pmos w=40u l=1u   ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u   $ two PMOS units, 40 uA
XMSO  FO   PBIAS VDD  VDD sg13_lv_pmos w=40u l=1u   ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u   $ matches XMSR
XMCR  XR   PCAS  FR   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ as the PCAS diode, 20 uA
XMCO  OUT  PCAS  FO   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMCR
XMNR  XR   NCAS  MR   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ as the NCAS diode, 20 uA
XMNO  OUT  NCAS  MO   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ matches XMNR
XMMR  MR   XR    VSS  VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ mirror, short L keeps its gate pole near 1 GHz
XMMO  MO   XR    VSS  VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ matches XMMR
XCC   OUT  VSS   cap_cmim w=9u l=9u                                                    $ 123 fF puts the booster unity gain near 150 MHz for 65 deg
.ends boost_p_half

* ----------------------------------------------------------------------------
* Booster
* ----------------------------------------------------------------------------

.subckt boost_p INP INN OUTP OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS
XP INP OUTP VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_p_half
XN INN OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_p_half
.ends boost_p
