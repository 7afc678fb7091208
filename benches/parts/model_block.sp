* ============================================================================
* model_block.sp  amplifier and MDAC with bench-driven decisions
* ============================================================================

* The stage without its flash and encoder. The instance is named XSTAGE in the
* model decks, so the start state of start.sp reaches the same nodes.
.subckt model_block INP INN VREFP VREFN VCM IBIAS PH1 PH1E PH2 OUTP OUTN
+ UP4 UP5 UP6 DN1 DN2 DN3 VDD VSS

XCLK PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD VSS clocks

XAMP TOPN TOPP OUTP OUTN VCM IBIAS P1 P1B P2 P2B VCMI VRST VDD VSS amp

XMDAC INP INN VCM VCMI VREFP VREFN TOPP TOPN OUTP OUTN P1 P1B P1E P1EB P2 P2B
+ UP4 UP5 UP6 DN1 DN2 DN3 VDD VSS mdac

* strobe and freeze gates of the six comparators, estimate
CLAT LAT  VSS 60f
CFRZ FRZ  VSS 30f
CFRB FRZB VSS 30f

.ends model_block
