* ============================================================================
* boost_p.spice  NMOS-input booster for the PMOS cascodes
* ============================================================================

* ----------------------------------------------------------------------------
* One side
* ----------------------------------------------------------------------------

* Mirror image of the NMOS-cascode booster. The output falls as IN rises
* above VREF, so the PMOS cascode holds its source at VREF.
.subckt boost_p_half IN OUT VREF PBIAS IBIAS NCAS PCAS VDD VSS
XMT   BS   IBIAS VSS  VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ two NMOS units, 40 uA
XMR   FR   VREF  BS   VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 20 uA, gm 0.4 mS into the output capacitor
XMI   FO   IN    BS   VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMR
XMSR  FR   PBIAS VDD  VDD sg13_lv_pmos w=40u l=1u   ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u   $ two PMOS units, 40 uA
XMSO  FO   PBIAS VDD  VDD sg13_lv_pmos w=40u l=1u   ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u   $ matches XMSR
XMCR  XR   PCAS  FR   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ as the PCAS diode, 20 uA
XMCO  OUT  PCAS  FO   VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMCR
XMNR  XR   NCAS  MR   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ as the NCAS diode, 20 uA
XMNO  OUT  NCAS  MO   VSS sg13_lv_nmos w=5u  l=0.3u      as=1.7p ad=1.7p ps=10.7u pd=10.7u $ matches XMNR
XMMR  MR   XR    VSS  VSS sg13_lv_nmos w=2.5u l=0.3u      as=0.85p ad=0.85p ps=5.68u pd=5.68u $ mirror, small gate load keeps its pole well above the crossing
XMMO  MO   XR    VSS  VSS sg13_lv_nmos w=2.5u l=0.3u      as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XMMR
XCC   OUT  VSS   cap_cmim w=7.3u l=7.3u                                                    $ 80 fF, set for 60 deg at ff_cold, unity gain 1.4 times beta fu at ss_hot
.ends boost_p_half

* ----------------------------------------------------------------------------
* Booster
* ----------------------------------------------------------------------------

.subckt boost_p INP INN OUTP OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS
XP INP OUTP VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_p_half
XN INN OUTN VREF PBIAS IBIAS NCAS PCAS VDD VSS boost_p_half
.ends boost_p
