* ============================================================================
* comparator.spice  threshold network, preamplifier and StrongARM latch
* ============================================================================

.subckt comparator INP INN VCM VRST R1P R2P R3P R1N R2N R3N P1 P1B P2 P2B
+ LAT FRZ FRZB UP DN VDD VSS

* ----------------------------------------------------------------------------
* Threshold network
* ----------------------------------------------------------------------------

* input units
* The 3 um units lie below the 7 um to 75 um side that the kit's cap_cmim
* model states, so their value and mismatch are extrapolated.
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
* The input TG stays closed through the strobe and opens about 0.25 ns after
* LAT, so its channel charge is kept small and half of it is taken back by
* the dummies.
XSIPN  BIP  P1   INP  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ narrow, so the network lags the input about as much as the MDAC does
XSIPP  BIP  P1B  INP  VDD  sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u pd=3.08u  $ weak near mid-level at ss_cold, as the MDAC's top-plate TG is at VCMI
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
XS1PRN B1P  P2D  R1P  VSS  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ one unit, settles to its level well inside a phase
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
XRTP   TP   P2   VRST VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1 kohm, resets 0.15 pF in a few ns, small injection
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
* Preamplifier
* ----------------------------------------------------------------------------

* Static, so the strobe never kicks the top plates and the latch offset is
* divided by its gain. The cascode gates sit at VSS and need no bias line.
XRPT   VDD  PS   VSS  rppd w=0.5u l=49u                                                     $ 25 kohm, 20 uA tail at tt, 24 uW
XPA1   CP   TP   PS   VDD  sg13_lv_pmos w=16u l=0.25u ng=4 as=4.08p ad=2.72p ps=9.36u pd=1.36u  $ 4 um2 for 1.1 mV sigma, wide for weak inversion
XPA2   CN   TN   PS   VDD  sg13_lv_pmos w=16u l=0.25u ng=4 as=4.08p ad=2.72p ps=9.36u pd=1.36u  $ matches XPA1
XPC1   AP   VSS  CP   VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u   $ no Miller charge on the top plate, isolates the latch kick
XPC2   AN   VSS  CN   VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u   $ matches XPC1
XRLP   AP   VSS  VSS  rppd w=0.5u l=49u                                                     $ 25 kohm, 0.25 V output level at tt, tau about 0.35 ns
XRLN   AN   VSS  VSS  rppd w=0.5u l=49u                                                     $ matches XRLP

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* strobe
* The latch evaluates from LAT until LAT falls at the start of the next
* sample, so it evaluates once a period. It holds its decision through PH2
* with no static current, and the output latches freeze it at FRZ. When PH1
* rises, the output latches open about 0.1 ns before the reset reaches QP and
* QN, so UP or DN can repeat the last decision briefly. Nothing reads them
* then, because the DAC selects are gated by P2.
XLIN   LATB LAT  VSS  VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ tail, resets and equalizer, 20 fF, 70 ps at ss_cold
XLIP   LATB LAT  VDD  VDD  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail and input pair
XST    ST   LATB VDD  VDD  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ small drop, the pair sets the current
XS1    SP   AP   ST   VDD  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 6 um for the delay at ss_cold, 2.5 mV sigma divided by the preamplifier gain
XS2    SN   AN   ST   VDD  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ matches XS1

* cross-coupled pair
XS3    QP   QN   SP   VDD  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ regenerates once its source passes |Vtp|
XS4    QN   QP   SN   VDD  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ matches XS3
XS5    QP   QN   VSS  VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ NMOS half of the regeneration, wide because it starts near Vtn at ss_cold
XS6    QN   QP   VSS  VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ matches XS5

* reset
* SP and SN are not pulled to VSS. They settle near |Vtp| through the
* cross-coupled pair, so the latch starts regenerating about 50 ps sooner at
* ss_cold. They are shorted together instead, because the idle pair would
* otherwise store a difference from the preamplifier outputs of the last few
* nanoseconds and move the flash's sampling instant 0.4 ns earlier.
XR1    QP   LATB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ clears the output well inside the reset
XR2    QN   LATB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XEQ    SP   LATB SN   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ equal on both sides, so its charge is common mode

* ----------------------------------------------------------------------------
* Output latches, transparent while FRZ is low
* ----------------------------------------------------------------------------

* UP
XIUN   QUPB QP   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ low threshold, trips early on the rising side
XIUP   QUPB QP   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XTUN   LUP  FRZB QUPB VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u  $ drives the output inverter within 40 ps
XTUP   LUP  FRZ  QUPB VDD  sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XOUN   UP   LUP  VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives encoder, DAC gating and wire, 40 ps
XOUP   UP   LUP  VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKUP1  KUP  UP   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ keeper, on only while frozen
XKUP2  LUP  FRZB KUP  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKUN2  LUP  FRZ  KUN  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKUN1  KUN  UP   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* DN
XIDN   QDNB QN   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as the UP latch
XIDP   QDNB QN   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XTDN   LDN  FRZB QDNB VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XTDP   LDN  FRZ  QDNB VDD  sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XODN   DN   LDN  VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XODP   DN   LDN  VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
CAP    AP   VSS  1.5f   $ wiring estimate, preamplifier to latch
CAN    AN   VSS  1.5f   $ wiring estimate
CQP    QP   VSS  1f     $ wiring estimate
CQN    QN   VSS  1f     $ wiring estimate
CUP    UP   VSS  5f     $ wiring estimate, run to encoder and MDAC
CDN    DN   VSS  5f     $ wiring estimate, run to encoder and MDAC

.ends comparator
