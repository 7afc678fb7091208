ota block bench: transconductance of the core with its outputs held
* ============================================================================
* block_ota.sp  OTA transconductance from the input pair to the outputs
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

VSUPPLY VDD 0 {vdd}
IBIAS   VDD IBIAS 20u

* differential input about the replica level VCMI
VINP INP VCMI dc 0 ac 0.5
VINN INN VCMI dc 0 ac -0.5

* outputs held at the common mode, so every signal current leaves here
VOP OUTP 0 0.6
VON OUTN 0 0.6

* cascode gates at the levels that the boosters hold (VA plus one Vgs, VC
* less one Vgs), CMFB half of the loads at the replica level
VGNP GNP 0 0.82
VGNN GNN 0 0.82
VGPP GPP VC -0.55
VGPN GPN VC -0.55
VCM  CMCTL VBCM 0

XDUT INP INN OUTP OUTN CMCTL GNP GNN AP AN GPP GPN CP CN IBIAS
+ VA VC VCMI VRST VBCM PBIAS NCAS PCAS VDD 0 ota

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
print v(vcmi) v(ap) v(an) v(va) v(vc) i(vop) i(von)
ac dec 10 100k 10meg
let gm = abs(i(vop) - i(von))
meas ac gm_s find gm at=1meg
let gm_ms = gm_s * 1000
echo "gm_ms = $&gm_ms"
.endc

.end
