* ============================================================================
* loops_circuit.sp  stage leaves with loop breaks and operating-point holds
* ============================================================================

* The amp is built here from its leaves instead of ip/amp.spice, so that every
* loop can be broken on a wire between two blocks. The breaks are 0 V sources
* with a current source beside each, both at AC 0 unless a run selects them.
* This stage's flash is left out because it only loads INP and INN.

* ----------------------------------------------------------------------------
* Supply, references and clocks
* ----------------------------------------------------------------------------

XSUPPLY  VDD   0 bench_supply
XREFS    VREFP VREFN VCM IBIAS VDD 0 bench_refs
XCLK     PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD 0 clocks

* ----------------------------------------------------------------------------
* MDAC
* ----------------------------------------------------------------------------

* Decisions tied low give code 3, so every DAC unit goes to VCM in P2.
XMDAC    INP INN VCM VCMI VREFP VREFN TOPP TOPN OUTP OUTN P1 P1B P1E P1EB P2 P2B
+        0 0 0 0 0 0 VDD 0 mdac

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* The P-side top plate drives the OTA's inverting input, as in ip/stage.spice.
XOTA     INPG INNG OUTP OUTN CMG GNP GNN AP AN GPP GPN CP CN IBIAS
+        VA VC VCMI VRST VBCM PBIAS NCAS PCAS VDD 0 ota
XBN      AP AN BNOP BNON VA PBIAS IBIAS NCAS PCAS VDD 0 boost_n
XBP      CP CN BPOP BPON VC PBIAS IBIAS NCAS PCAS VDD 0 boost_p
XCMFB    OUTP OUTN CMCTL VCM VBCM P1 P1B P2 P2B VDD 0 cmfb

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------

* main loop, differential, at the OTA gates
VMBP     INNG  TOPP  DC 0 AC 0
VMBN     INPG  TOPN  DC 0 AC 0 180
IMBP     0     INNG  DC 0 AC 0
IMBN     0     INPG  DC 0 AC 0 180

* NMOS-cascode boosters, at the cascode gates
VBNP     GNP   BNOP  DC 0 AC 0
VBNN     GNN   BNON  DC 0 AC 0
IBNP     0     GNP   DC 0 AC 0
IBNN     0     GNN   DC 0 AC 0

* PMOS-cascode boosters, at the cascode gates
VBPP     GPP   BPOP  DC 0 AC 0
VBPN     GPN   BPON  DC 0 AC 0
IBPP     0     GPP   DC 0 AC 0
IBPN     0     GPN   DC 0 AC 0

* common-mode loop, at the load gates
VCMB     CMG   CMCTL DC 0 AC 0
ICMB     0     CMG   DC 0 AC 0

* return side of the single-ended breaks
VZERO    ZERO  0     DC 0

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------

XSUPPLY_NEXT VDD_NEXT 0 bench_supply
XCLK_NEXT    PH1 PH1E PH2 NP1 NP1B NP1E NP1EB NP2 NP2B NLAT NFRZ NFRZB VDD_NEXT 0 clocks
XLOAD        OUTP OUTN VCM NP2 NP2B VDD_NEXT 0 nextload

* ----------------------------------------------------------------------------
* Operating-point holds
* ----------------------------------------------------------------------------

* Every node that only capacitors reach in P1 or P2 is held at its transient
* value for the AC and noise runs. The control section lowers each hold
* resistor from 1e15 (open during the transient) to 1 Mohm. The off switches
* on these nodes leak about 1e-9 S at DC, so a 1 Tohm or 1 Gohm hold loses
* to the leakage and the outputs rail. At 1 Mohm the hold poles sit near
* 200 kHz, far below every loop crossing. The resistors are noiseless
* because they belong to the bench.
.subckt loops_hold NODE LEVEL=0.6
VHOLD HOLD 0    DC {LEVEL}
RHOLD NODE HOLD 1e15 noisy=0
.ends loops_hold

* The top plates and CMCTL close the amplifier's own loops, which have no DC
* path through the capacitors. Their holds therefore follow the outputs by
* the capacitive divider around the transient point (beta for a top plate,
* Cc and Cs over the CMCTL total for CMCTL). The DC solution then keeps the
* charge of the transient, where a fixed hold would leave the OTA open at DC
* and rail its outputs.
.subckt loops_track NODE SENSEA SENSEB LEVEL=0.6 SENSE=0.6 GAIN=0.2
VLEVEL LEVEL_REF 0    DC {LEVEL}
VSENSE SENSE_REF 0    DC {SENSE}
BHOLD  HOLD      0    V = V(LEVEL_REF) + {GAIN} * ((V(SENSEA) + V(SENSEB)) / 2 - V(SENSE_REF))
RHOLD  NODE      HOLD 1e15 noisy=0
.ends loops_track

* top plates and CMCTL
XHTOPP   TOPP  OUTP OUTP      loops_track LEVEL=0.63 GAIN=0.22  $ beta
XHTOPN   TOPN  OUTN OUTN      loops_track LEVEL=0.63 GAIN=0.22  $ beta
XHCMCTL  CMCTL OUTP OUTN      loops_track LEVEL=0.70 GAIN=0.15  $ 116 fF of 0.8 pF with the load gates

* next-stage comparator top plates, floating in P2
XHKP1    xload.xlp.xk1.top    loops_hold
XHKP2    xload.xlp.xk2.top    loops_hold
XHKP3    xload.xlp.xk3.top    loops_hold
XHKP4    xload.xlp.xk4.top    loops_hold
XHKP5    xload.xlp.xk5.top    loops_hold
XHKP6    xload.xlp.xk6.top    loops_hold
XHKN1    xload.xln.xk1.top    loops_hold
XHKN2    xload.xln.xk2.top    loops_hold
XHKN3    xload.xln.xk3.top    loops_hold
XHKN4    xload.xln.xk4.top    loops_hold
XHKN5    xload.xln.xk5.top    loops_hold
XHKN6    xload.xln.xk6.top    loops_hold

* next-stage MDAC plates, floating in P1
XHUP1    xload.xlp.bu1        loops_hold
XHUP2    xload.xlp.bu2        loops_hold
XHUP3    xload.xlp.bu3        loops_hold
XHUP4    xload.xlp.bu4        loops_hold
XHUPT    xload.xlp.top        loops_hold
XHUN1    xload.xln.bu1        loops_hold
XHUN2    xload.xln.bu2        loops_hold
XHUN3    xload.xln.bu3        loops_hold
XHUN4    xload.xln.bu4        loops_hold
XHUNT    xload.xln.top        loops_hold

* VCMI sits below its DC level through every P1 (5.5 mV at ss_cold), because
* it recovers through the replica's 9.4 kohm from the top-plate switch's
* turn-on with a time constant longer than the phase. The control section
* first holds VCMI at its transient value through RCMIHOLD, then moves the
* current of that hold to ICMIHOLD and opens the resistor, so the AC and
* noise runs see the running level without a change of impedance.
VCMIHOLD VCMI_HOLD 0    DC 0.6
RCMIHOLD VCMI      VCMI_HOLD 1e15 noisy=0
ICMIHOLD VCMI      0    DC 0

* ----------------------------------------------------------------------------
* Output chokes
* ----------------------------------------------------------------------------

* In P1 the outputs are free in DC, and at ss_cold the operating point found
* a second solution with a railed booster and both outputs near 0.25 V, even
* from starting guesses. In P2 the tracking holds left the outputs 2.5 mV
* from the transient at ff, 1.14 V and 85 C. A 1 kH choke from each output to
* its transient level pins the operating point of both phases to the
* transient's solution. It is above 600 Mohm from 100 kHz up, where the AC
* runs start, and above 6 Mohm from 1 kHz, where the noise runs start. The
* series resistors keep the chokes open during the transient.
VCHOKEP  CHOKEP_REF 0 DC 0.6
VCHOKEN  CHOKEN_REF 0 DC 0.6
RCHOKEP  OUTP    CHOKEP  1e15 noisy=0
LCHOKEP  CHOKEP  CHOKEP_REF   1e3
RCHOKEN  OUTN    CHOKEN  1e15 noisy=0
LCHOKEN  CHOKEN  CHOKEN_REF   1e3

* ----------------------------------------------------------------------------
* Initial conditions
* ----------------------------------------------------------------------------

* The levels of CMCTL and VBCM move by 0.12 V over the corners, so a fixed
* .ic would start the CMFB far off. The initial operating point ties the top
* plates to VCMI and CMCTL and the bank capacitors to VBCM instead, and the
* ties let go in the first 0.2 ns. The control section sets VSTART to 0 for
* every later operating point.
VSTART START 0 PWL(0 1 0.1n 1 0.2n 0)

.subckt loops_tie NODE REF START
BTIE NODE 0 I = V(START) * (V(NODE) - V(REF)) * 0.01
.ends loops_tie

XTTOPP   TOPP       VCMI START loops_tie
XTTOPN   TOPN       VCMI START loops_tie
XTCMCTL  CMCTL      VBCM START loops_tie
XTACP    XCMFB.ACP  VBCM START loops_tie
XTACN    XCMFB.ACN  VBCM START loops_tie
XTBCP    XCMFB.BCP  VBCM START loops_tie
XTBCN    XCMFB.BCN  VBCM START loops_tie

* outputs and CMFB output plates at VCM
.ic v(OUTP)=0.6 v(OUTN)=0.6
.ic v(XCMFB.AOP)=0.6 v(XCMFB.AON)=0.6 v(XCMFB.BOP)=0.6 v(XCMFB.BON)=0.6

* plates that float while both phases are low at t = 0
.ic v(XMDAC.BP0)=0.6 v(XMDAC.BP1)=0.6 v(XMDAC.BP2)=0.6 v(XMDAC.BP3)=0.6
.ic v(XMDAC.BN0)=0.6 v(XMDAC.BN1)=0.6 v(XMDAC.BN2)=0.6 v(XMDAC.BN3)=0.6
.ic v(XLOAD.XLP.BU1)=0.6 v(XLOAD.XLP.BU2)=0.6 v(XLOAD.XLP.BU3)=0.6 v(XLOAD.XLP.BU4)=0.6
.ic v(XLOAD.XLN.BU1)=0.6 v(XLOAD.XLN.BU2)=0.6 v(XLOAD.XLN.BU3)=0.6 v(XLOAD.XLN.BU4)=0.6
.ic v(XLOAD.XLP.TOP)=0.6 v(XLOAD.XLN.TOP)=0.6
