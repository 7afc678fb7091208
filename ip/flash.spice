* ============================================================================
* flash.spice  six comparators with their reference wiring
* ============================================================================

.subckt flash INP INN VCM VREFP VREFN VRST P1 P1B P2 P2B LAT FRZ FRZB
+ DN1 DN2 DN3 UP4 UP5 UP6 VDD VSS

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------

* A threshold of +k Vref/8 puts a P-side units on VREFP and b N-side units on
* VREFN with a + b = k. Negative thresholds swap the two references.

*      INP INN VCM VRST R1P   R2P   R3P   R1N   R2N   R3N   P1 P1B P2 P2B LAT FRZ FRZB UP    DN    VDD VSS
XC1    INP INN VCM VRST VREFN VREFN VREFN VREFP VREFP VCM   P1 P1B P2 P2B LAT FRZ FRZB UP1   DN1   VDD VSS comparator
XC2    INP INN VCM VRST VREFN VREFN VCM   VREFP VCM   VCM   P1 P1B P2 P2B LAT FRZ FRZB UP2   DN2   VDD VSS comparator
XC3    INP INN VCM VRST VREFN VCM   VCM   VCM   VCM   VCM   P1 P1B P2 P2B LAT FRZ FRZB UP3   DN3   VDD VSS comparator
XC4    INP INN VCM VRST VREFP VCM   VCM   VCM   VCM   VCM   P1 P1B P2 P2B LAT FRZ FRZB UP4   DN4   VDD VSS comparator
XC5    INP INN VCM VRST VREFP VREFP VCM   VREFN VCM   VCM   P1 P1B P2 P2B LAT FRZ FRZB UP5   DN5   VDD VSS comparator
XC6    INP INN VCM VRST VREFP VREFP VREFP VREFN VREFN VCM   P1 P1B P2 P2B LAT FRZ FRZB UP6   DN6   VDD VSS comparator

.ends flash
