* ============================================================================
* cmfb.spice  two-bank switched-capacitor common-mode feedback
* ============================================================================

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------

.subckt cmfb_tg A B EN ENB VDD VSS
XMN A EN  B VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 20 fF settles in well under a phase
XMP A ENB B VDD sg13_lv_pmos w=1u   l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ lowest PMOS Vth, passes 0.7 V on CMCTL
.ends cmfb_tg

* ----------------------------------------------------------------------------
* CMFB
* ----------------------------------------------------------------------------

* Bank A refreshes in P1 and senses in P2, bank B the other way round, so the
* loop acts in both phases with each phase's own output load.
.subckt cmfb OUTP OUTN CMCTL VOCM VBCM P1 P1B P2 P2B VDD VSS

* sense capacitors
XCCP  OUTP CMCTL cap_cmim w=5u l=5u     $ Cc = 38 fF, small beside the 0.65 pF load
XCCN  OUTN CMCTL cap_cmim w=5u l=5u     $ matches XCCP

* bank A
XCAP  AOP  ACP   cap_cmim w=3.6u l=3.6u $ Cs = 20 fF, half of Cc for a fast refresh
XCAN  AON  ACN   cap_cmim w=3.6u l=3.6u $ matches XCAP
XSA1  AOP  VOCM  P1 P1B VDD VSS cmfb_tg
XSA2  ACP  VBCM  P1 P1B VDD VSS cmfb_tg
XSA3  AON  VOCM  P1 P1B VDD VSS cmfb_tg
XSA4  ACN  VBCM  P1 P1B VDD VSS cmfb_tg
XSA5  AOP  OUTP  P2 P2B VDD VSS cmfb_tg
XSA6  ACP  CMCTL P2 P2B VDD VSS cmfb_tg
XSA7  AON  OUTN  P2 P2B VDD VSS cmfb_tg
XSA8  ACN  CMCTL P2 P2B VDD VSS cmfb_tg

* bank B
XCBP  BOP  BCP   cap_cmim w=3.6u l=3.6u $ matches XCAP
XCBN  BON  BCN   cap_cmim w=3.6u l=3.6u $ matches XCAP
XSB1  BOP  VOCM  P2 P2B VDD VSS cmfb_tg
XSB2  BCP  VBCM  P2 P2B VDD VSS cmfb_tg
XSB3  BON  VOCM  P2 P2B VDD VSS cmfb_tg
XSB4  BCN  VBCM  P2 P2B VDD VSS cmfb_tg
XSB5  BOP  OUTP  P1 P1B VDD VSS cmfb_tg
XSB6  BCP  CMCTL P1 P1B VDD VSS cmfb_tg
XSB7  BON  OUTN  P1 P1B VDD VSS cmfb_tg
XSB8  BCN  CMCTL P1 P1B VDD VSS cmfb_tg

.ends cmfb
