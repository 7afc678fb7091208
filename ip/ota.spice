* ============================================================================
* ota.spice  gain-boosted telescopic core with its bias
* ============================================================================

* Every device is drawn in fingers of 5 um or less, because this kit's wide
* single fingers carry less current per um and would upset the mirror ratios.

.subckt ota INP INN OUTP OUTN CMCTL GNP GNN AP AN GPP GPN CP CN IBIAS
+ VA VC VCMI VRST VBCM PBIAS NCAS PCAS VDD VSS

* ----------------------------------------------------------------------------
* Telescopic stack
* ----------------------------------------------------------------------------

* tail and input pair
XMT   S    IBIAS VSS  VSS sg13_lv_nmos w=540u l=1u ng=108 as=104p ad=103p ps=591.6u pd=581u  $ 36 bias units, 720 uA for beta fu at ss_hot with the drawn output wiring, 1.33 uA/um keeps Vdsat under the tail drain
XM1   AN   INP   S    VSS sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ 4.5 uA/um, gm/Id 15, gm 5.4 mS against about 1 pF of effective load
XM2   AP   INN   S    VSS sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ matches XM1

* NMOS cascodes, gates from boost_n
XMCN  OUTN GNN   AN   VSS sg13_lv_nmos w=70u l=0.3u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u  $ 5.1 uA/um, narrow for a light output and cascode source; the stack margin is lost anyway at ss_hot
XMCP  OUTP GNP   AP   VSS sg13_lv_nmos w=70u l=0.3u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u  $ matches XMCN

* PMOS cascodes, gates from boost_p
XMPCN OUTN GPN   CN   VDD sg13_lv_pmos w=130u l=0.2u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u  $ 2.8 uA/um for Vdsat 0.16 V at the 0.75 V output, no wider for the output load
XMPCP OUTP GPP   CP   VDD sg13_lv_pmos w=130u l=0.2u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u  $ matches XMPCN

* PMOS loads, half on a fixed bias and half on the CMFB
XMLNF CN   VBCM  VDD  VDD sg13_lv_pmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u  $ 1.6 uA/um, Vdsat 0.17 V inside the 0.21 V drop
XMLNC CN   CMCTL VDD  VDD sg13_lv_pmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u  $ CMFB half, sets the cm loop gain
XMLPF CP   VBCM  VDD  VDD sg13_lv_pmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u  $ matches XMLNF
XMLPC CP   CMCTL VDD  VDD sg13_lv_pmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u  $ matches XMLNC

* ----------------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------------

* NMOS unit 10u/1u at 20 uA
XMNB  IBIAS IBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ bias unit, 1.33 uA/um so every NMOS copy keeps a low Vdsat

* PMOS unit 20u/1u at 20 uA
XMNPB PBIAS IBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ one NMOS unit
XMPB  PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ PMOS unit, 1 uA/um

* ----------------------------------------------------------------------------
* Bias levels
* ----------------------------------------------------------------------------

* Input common mode from a replica input device on a 0.15 V source. The
* main pair then sits with its tail drain near 0.15 V over corners.
XMPR  VCMI PBIAS VDD  VDD sg13_lv_pmos w=20u l=1u   ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  $ one PMOS unit, about 24 uA at this drain voltage
XMIR  VCMI VCMI  SR   VSS sg13_lv_nmos w=5u  l=0.2u      as=1.7p ad=1.7p ps=10.7u pd=10.7u  $ 4 uA/um, near the pair's density
XRS   SR   VSS   VSS  rppd w=0.5u l=13.4u                                                     $ 6.9 kohm, 0.165 V under the replica
XCCMI VCMI VSS   cap_cmim w=12u l=12u                                                         $ 0.22 pF holds VCMI as the top plates close

* cascode source level VA = 0.32 V, so the pair keeps 0.17 V
XMPA  VA   PBIAS VDD  VDD sg13_lv_pmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  $ half unit, about 12 uA at this drain voltage
XRA   VA   VSS   VSS  rppd w=0.5u l=51.4u                                                     $ 26.5 kohm at the 12 uA the mirror gives

* PMOS cascode source level VC = VDD - 0.21 V
XMNC  VC   IBIAS VSS  VSS sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.43p ps=16.36u pd=8.26u  $ half unit, about 12.8 uA at this drain voltage
XRC   VDD  VC    VSS  rppd w=0.5u l=30.3u                                                     $ 15.6 kohm, 0.20 V keeps the PMOS cascode in saturation at ss_hot

* comparator reset level, 0.2 V
XMPRS VRST PBIAS VDD  VDD sg13_lv_pmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u  $ half unit, about 12 uA at this drain voltage
XRRS  VRST VSS   VSS  rppd w=0.5u l=32u                                                       $ 16.5 kohm, 0.2 V
XCRS1 VRST VSS   cap_cmim w=20u l=20u                                                         $ 0.6 pF takes the top-plate reset charge
XCRS2 VRST VSS   cap_cmim w=20u l=20u                                                         $ second 0.6 pF

* PMOS load replica for the CMFB reference
* The sink's drain sits at the tail drain level and the load's drain at VC, as
* in the stack, so VBCM follows the loads over corners. The replica cascodes
* take their gates from the booster outputs for that reason.
XMNL  ND   IBIAS VSS  VSS sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.43p ps=16.36u pd=8.26u  $ half unit, 10 uA with its drain at the tail drain level
XMNLC VBCM VCMI  ND   VSS sg13_lv_nmos w=2.6u l=0.2u as=0.88p ad=0.88p ps=6.28u pd=6.28u    $ input-pair density on VCMI holds ND at S, so the sink matches the tail
XMPL  RD   VBCM  VDD  VDD sg13_lv_pmos w=5.29u l=0.5u ng=2 as=1.8p ad=1.01p ps=11.94u pd=6.05u  $ set for CMCTL at VBCM, output common mode within 5 mV of VCM
XMRC1 VBCM GPP   RD   VDD sg13_lv_pmos w=2.2u l=0.2u as=0.75p ad=0.75p ps=5.08u pd=5.08u    $ on the P-side booster output at the PMOS cascode density
XMRC2 VBCM GPN   RD   VDD sg13_lv_pmos w=2.2u l=0.2u as=0.75p ad=0.75p ps=5.08u pd=5.08u    $ N side, so RD sits at VC as CP and CN do

* booster NMOS cascode gate, 0.15 V above a matched diode at half current
XMPN  NCAS PBIAS VDD  VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ half PMOS unit, about 10 uA
XRN   NCAS NX    VSS  rppd w=0.5u l=29.2u                                                     $ 15 kohm, 0.15 V across the sinks
XMNX  NX   NX    VSS  VSS sg13_lv_nmos w=2.5u l=0.3u as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ booster NMOS cascode density at 10 uA

* booster PMOS cascode gate, 0.15 V below a matched diode at half current
XMNP  PCAS IBIAS VSS  VSS sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.43p ps=16.36u pd=8.26u  $ half NMOS unit, about 10 uA
XRP   PX   PCAS  VSS  rppd w=0.5u l=29.2u                                                     $ 15 kohm
XMPX  PX   PX    VDD  VDD sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ booster PMOS cascode density at 10 uA

.ends ota
