* ============================================================================
* comparator.spice  switched-capacitor threshold StrongARM with frozen outputs
* ============================================================================

.subckt comparator INP INN VCM VRST R1P R2P R3P R1N R2N R3N P1 P1B P2 P2B
+ LAT FRZ FRZB UP DN VDD VSS

* ----------------------------------------------------------------------------
* Threshold network
* ----------------------------------------------------------------------------

* input units
XCI1P  TP  BIP  cap_cmim w=3u l=3u mm_ok=1   $ 4 units = Ci, sets the 4:3 input to reference ratio
XCI2P  TP  BIP  cap_cmim w=3u l=3u mm_ok=1
XCI3P  TP  BIP  cap_cmim w=3u l=3u mm_ok=1
XCI4P  TP  BIP  cap_cmim w=3u l=3u mm_ok=1
XCI1N  TN  BIN  cap_cmim w=3u l=3u mm_ok=1
XCI2N  TN  BIN  cap_cmim w=3u l=3u mm_ok=1
XCI3N  TN  BIN  cap_cmim w=3u l=3u mm_ok=1
XCI4N  TN  BIN  cap_cmim w=3u l=3u mm_ok=1

* reference units
XCR1P  TP  B1P  cap_cmim w=3u l=3u mm_ok=1   $ one unit is Vref/8 of threshold
XCR2P  TP  B2P  cap_cmim w=3u l=3u mm_ok=1
XCR3P  TP  B3P  cap_cmim w=3u l=3u mm_ok=1
XCR1N  TN  B1N  cap_cmim w=3u l=3u mm_ok=1
XCR2N  TN  B2N  cap_cmim w=3u l=3u mm_ok=1
XCR3N  TN  B3N  cap_cmim w=3u l=3u mm_ok=1

* input unit switches
* The input TG opens while the comparator is still integrating, so its
* channel charge is kept small and half of it is taken back by the dummies.
XSIPN  BIP  P1   INP  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ L = 0.3 um lowers Vth by 0.1 V against the 0.6 V dead band at ss_cold
XSIPP  BIP  P1B  INP  VDD  sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u  $ tracks 62 fF within the phase at mid-level, ss_cold
XSCPN  BIP  P2D  VCM  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ same as the input TG
XSCPP  BIP  P2DB VCM  VDD  sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XSINN  BIN  P1   INN  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XSINP  BIN  P1B  INN  VDD  sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XSCNN  BIN  P2D  VCM  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XSCNP  BIN  P2DB VCM  VDD  sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* injection dummies, source and drain shorted
XDIPN  BIP  P1B  BIP  VSS  sg13_lv_nmos w=0.3u l=0.3u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ half the switch channel
XDIPP  BIP  P1   BIP  VDD  sg13_lv_pmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ half the switch channel
XDINN  BIN  P1B  BIN  VSS  sg13_lv_nmos w=0.3u l=0.3u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XDINP  BIN  P1   BIN  VDD  sg13_lv_pmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* reference unit switches, reference in P2 and VCM in P1
XS1PRN B1P  P2D  R1P  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ quarter of the input TG for one unit
XS1PRP B1P  P2DB R1P  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1PCN B1P  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1PCP B1P  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2PRN B2P  P2D  R2P  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2PRP B2P  P2DB R2P  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2PCN B2P  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2PCP B2P  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3PRN B3P  P2D  R3P  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3PRP B3P  P2DB R3P  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3PCN B3P  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3PCP B3P  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NRN B1N  P2D  R1N  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1NRP B1N  P2DB R1N  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NCN B1N  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1NCP B1N  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2NRN B2N  P2D  R2N  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2NRP B2N  P2DB R2N  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2NCN B2N  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2NCP B2N  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NRN B3N  P2D  R3N  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3NRP B3N  P2DB R3N  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NCN B3N  P1   VCM  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3NCP B3N  P1B  VCM  VDD  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top-plate reset
* NMOS only, because VRST sits near 0.2 V where the PMOS would be off.
XRTP   TP   P2   VRST VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1 kohm, resets 0.2 pF in a few ns, small injection
XRTN   TN   P2   VRST VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* late bottom-plate phase
* The VCM and reference switches open about 0.1 ns after the top-plate reset,
* so their channel charge, which depends on the reference level, lands on a
* floating top plate and cannot be stored in the threshold.
XPD1N  PD1  P2   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ minimum stages set the delay
XPD1P  PD1  P2   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XPD2N  PD2  PD1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XPD2P  PD2  PD1  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XPD3N  P2DB PD2  VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ eight PMOS switch gates, 30 fF
XPD3P  P2DB PD2  VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPD4N  P2D  P2DB VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ eight NMOS switch gates, 15 fF
XPD4P  P2D  P2DB VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Comparator core
* ----------------------------------------------------------------------------

* The PMOS pair integrates onto FDN and FUP, which release the output latch.
* A stacked StrongARM latch was tried first and stalled at ss_cold, because
* |Vtp| + Vtn of the stack leaves almost no overdrive at 1.14 V.

* strobe gate
* The core evaluates only from LAT until shortly after PH2 rises, when the
* decision is already frozen. It is reset while the top plates are still held
* at VRST, so the channel charge of the input pair never lands on a floating
* top plate.
XLIN1  LATB LAT  LATM VSS  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ series pair as strong as a 2 um device
XLIN2  LATM P2DB VSS  VSS  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLIP1  LATB LAT  VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ tail and two resets, 30 ps edge
XLIP2  LATB P2DB VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSN   LATS LATB VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ latch strobe follows the tail by one stage
XLSP   LATS LATB VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail and input pair
XMT    TAIL LATB VDD  VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  $ 30 mV drop at the pair current
XM1    FDN  TP   TAIL VDD  sg13_lv_pmos w=20u l=0.5u ng=8 as=4.56p ad=3.80p ps=12.4u pd=9.04u  $ 10 um2 for 1 mV pair sigma, short L for gm
XM2    FUP  TN   TAIL VDD  sg13_lv_pmos w=20u l=0.5u ng=8 as=4.56p ad=3.80p ps=12.4u pd=9.04u  $ matches XM1

* integrator reset
XR1    FDN  LATB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears 15 fF well inside the reset phase
XR2    FUP  LATB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch, both sides high in reset
XLT    LTAIL LATS VSS VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ far weaker than the release pair, so both sides stay high until released
XM3    QDNB QUPB VDD  VDD  sg13_lv_pmos w=4.4u l=0.3u as=1.50p ad=1.50p ps=9.48u pd=9.48u  $ 1.3 um2 for offset, L = 0.3 um for low Vth
XM4    QUPB QDNB VDD  VDD  sg13_lv_pmos w=4.4u l=0.3u as=1.50p ad=1.50p ps=9.48u pd=9.48u  $ matches XM3
XM5    QDNB QUPB LTAIL VSS sg13_lv_nmos w=4.4u l=0.3u as=1.50p ad=1.50p ps=9.48u pd=9.48u  $ 1.3 um2 for offset, L = 0.3 um for low Vth
XM6    QUPB QDNB LTAIL VSS sg13_lv_nmos w=4.4u l=0.3u as=1.50p ad=1.50p ps=9.48u pd=9.48u  $ matches XM5
XMR1   QDNB FDN  VDD  VDD  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u    $ holds the side high until its integrator passes VDD - |Vtp|
XMR2   QUPB FUP  VDD  VDD  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u    $ matches XMR1

* ----------------------------------------------------------------------------
* Output latches, transparent while FRZ is low
* ----------------------------------------------------------------------------

* UP
XTUN   LUP  FRZB QUPB VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ minimum TG, only gate load behind it
XTUP   LUP  FRZ  QUPB VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XOUN   UP   LUP  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ drives encoder, DAC gating and wire, 50 ps
XOUP   UP   LUP  VDD  VDD  sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XKUP1  KUP  UP   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ keeper, on only while frozen
XKUP2  LUP  FRZB KUP  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKUN2  LUP  FRZ  KUN  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKUN1  KUN  UP   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* DN
XTDN   LDN  FRZB QDNB VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ same as the UP latch
XTDP   LDN  FRZ  QDNB VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XODN   DN   LDN  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XODP   DN   LDN  VDD  VDD  sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XKDP1  KDP  DN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKDP2  LDN  FRZB KDP  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKDN2  LDN  FRZ  KDN  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKDN1  KDN  DN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

* bottom-plate parasitics at 10 % of the unit
CBIP   BIP  VSS  5.6f   $ wiring estimate, four units
CBIN   BIN  VSS  5.6f   $ wiring estimate, four units
CB1P   B1P  VSS  1.4f   $ wiring estimate
CB2P   B2P  VSS  1.4f   $ wiring estimate
CB3P   B3P  VSS  1.4f   $ wiring estimate
CB1N   B1N  VSS  1.4f   $ wiring estimate
CB2N   B2N  VSS  1.4f   $ wiring estimate
CB3N   B3N  VSS  1.4f   $ wiring estimate

* routing
CTP    TP   VSS  3f     $ wiring estimate, top plate to pair gate
CTN    TN   VSS  3f     $ wiring estimate
CFDN   FDN  VSS  1f     $ wiring estimate
CFUP   FUP  VSS  1f     $ wiring estimate
CQDNB  QDNB VSS  1.5f   $ wiring estimate
CQUPB  QUPB VSS  1.5f   $ wiring estimate
CUP    UP   VSS  5f     $ wiring estimate, run to encoder and MDAC
CDN    DN   VSS  5f     $ wiring estimate, run to encoder and MDAC

.ends comparator
