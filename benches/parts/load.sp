* ============================================================================
* load.sp  next-stage input network on the residue
* ============================================================================

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------

.subckt nextload_tg A B EN ENB VDD VSS wn=2u wp=4u
XMN A EN  B VSS sg13_lv_nmos w={wn} l=0.3u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.2u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends nextload_tg

* ----------------------------------------------------------------------------
* One side
* ----------------------------------------------------------------------------

* Next MDAC units are left floating outside P2, so each P2 starts from the
* residue of the conversion before, as the next stage's DAC would leave them.
.subckt nextload_side IN VCM P2 P2B VDD VSS

* next-stage MDAC units, a quarter of Cu
XSU1 IN  BU1 P2 P2B VDD VSS nextload_tg wn=2u wp=4u  $ next stage's sampling TG
XSU2 IN  BU2 P2 P2B VDD VSS nextload_tg wn=2u wp=4u  $ same as XSU1
XSU3 IN  BU3 P2 P2B VDD VSS nextload_tg wn=2u wp=4u  $ same as XSU1
XSU4 IN  BU4 P2 P2B VDD VSS nextload_tg wn=2u wp=4u  $ same as XSU1
XCU1 TOP BU1 cap_cmim w=6.3u l=6.3u mm_ok=1             $ 60 fF
XCU2 TOP BU2 cap_cmim w=6.3u l=6.3u mm_ok=1             $ 60 fF
XCU3 TOP BU3 cap_cmim w=6.3u l=6.3u mm_ok=1             $ 60 fF
XCU4 TOP BU4 cap_cmim w=6.3u l=6.3u mm_ok=1             $ 60 fF
XST  TOP VCM P2 P2B VDD VSS nextload_tg wn=3u wp=6u  $ next stage's top-plate TG

* bottom-plate parasitics, 10% of the unit
CBU1 BU1 VSS 5.6f
CBU2 BU2 VSS 5.6f
CBU3 BU3 VSS 5.6f
CBU4 BU4 VSS 5.6f

* comparator input networks
XK1 IN VCM P2 P2B VDD VSS nextload_comparator
XK2 IN VCM P2 P2B VDD VSS nextload_comparator
XK3 IN VCM P2 P2B VDD VSS nextload_comparator
XK4 IN VCM P2 P2B VDD VSS nextload_comparator
XK5 IN VCM P2 P2B VDD VSS nextload_comparator
XK6 IN VCM P2 P2B VDD VSS nextload_comparator

.ends nextload_side

* Ci tracks the residue during P2 with its top plate floating on the three
* reference units; outside P2 both plates return to VCM.
.subckt nextload_comparator IN VCM P2 P2B VDD VSS
XSI  IN  CI  P2  P2B VDD VSS nextload_tg wn=1u wp=2u  $ as the comparator input TG
XSC  CI  VCM P2B P2  VDD VSS nextload_tg wn=1u wp=2u  $ same as XSI
XSR  TOP VCM P2B P2  VDD VSS nextload_tg wn=1u wp=2u  $ top-plate reset
XCI1 TOP CI  cap_cmim w=3u l=3u mm_ok=1               $ Ci, four units
XCI2 TOP CI  cap_cmim w=3u l=3u mm_ok=1
XCI3 TOP CI  cap_cmim w=3u l=3u mm_ok=1
XCI4 TOP CI  cap_cmim w=3u l=3u mm_ok=1
XCR1 TOP VCM cap_cmim w=3u l=3u mm_ok=1               $ reference units, at VCM while Ci tracks
XCR2 TOP VCM cap_cmim w=3u l=3u mm_ok=1
XCR3 TOP VCM cap_cmim w=3u l=3u mm_ok=1
CCI  CI  VSS 5.6f                                     $ bottom-plate parasitic of Ci
.ends nextload_comparator

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

.subckt nextload OUTP OUTN VCM P2 P2B VDD VSS
XLP OUTP VCM P2 P2B VDD VSS nextload_side
XLN OUTN VCM P2 P2B VDD VSS nextload_side
CWP OUTP VSS 20f    $ wiring estimate, run to the next stage
CWN OUTN VSS 20f    $ wiring estimate
.ends nextload
