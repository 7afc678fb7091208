* ============================================================================
* refs.sp  bench references, bias current and supply
* ============================================================================

* ----------------------------------------------------------------------------
* References and bias
* ----------------------------------------------------------------------------

* The references hold 0.75, 0.45 and 0.60 V at every supply.
.subckt bench_refs VREFP VREFN VCM IBIAS VDD VSS
VREFP_SRC REFP_SRC VSS   0.75
VREFN_SRC REFN_SRC VSS   0.45
VCM_SRC   CM_SRC   VSS   0.60
RREFP     REFP_SRC VREFP 50
RREFN     REFN_SRC VREFN 50
RCM       CM_SRC   VCM   50
IBIAS     VDD      IBIAS 20u
.ends bench_refs

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* Kept apart from the references, so the start-up bench can ramp its own.
.subckt bench_supply VDD VSS
VSUPPLY VDD VSS {vdd}
.ends bench_supply
