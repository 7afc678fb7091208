* ============================================================================
* stage.spice  2.5-bit pipeline front stage
* ============================================================================

.subckt stage INP INN VREFP VREFN VCM IBIAS PH1 PH1E PH2 OUTP OUTN D2 D1 D0 VDD VSS

XCLK PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD VSS clocks

* P-side top plate to the OTA's inverting input for negative feedback
XAMP TOPN TOPP OUTP OUTN VCM IBIAS P1 P1B P2 P2B VCMI VRST VDD VSS amp

XMDAC INP INN VCM VCMI VREFP VREFN TOPP TOPN OUTP OUTN P1 P1B P1E P1EB P2 P2B
+ UP4 UP5 UP6 DN1 DN2 DN3 VDD VSS mdac

XFLASH INP INN VCM VREFP VREFN VRST P1 P1B P2 P2B LAT FRZ FRZB
+ DN1 DN2 DN3 UP4 UP5 UP6 VDD VSS flash

XENC UP4 UP5 UP6 DN1 DN2 DN3 D2 D1 D0 VDD VSS encoder

.ends stage
