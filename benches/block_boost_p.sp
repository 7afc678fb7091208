boost_p block bench: open-loop gain and unity-gain frequency of one side
* ============================================================================
* block_boost_p.sp  PMOS-cascode booster gain and unity-gain frequency
* ============================================================================

.include $ROOT/benches/parts/block_bias.sp

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

VSUPPLY VDD 0 {vdd}
XBIAS   IBIAS PBIAS NCAS PCAS VDD 0 block_bias

* cascode source level VC
VREF_SRC REFS 0 {vdd - 0.21}
RREF     REFS VREF 50

* The P side is held at its working point by a DC loop through 1 MH, which
* puts the output 0.55 V below the input (a cascode gate one Vgs below its
* source) and opens at every frequency of interest; the N side is closed the
* same way.
VSHP  SHP OUTP 0.55
LFBP  SHP  INP 1e6
CINP  INP  ACS 1
VAC   ACS  0   dc 0 ac 1
VSHN  SHN OUTN 0.55
LFBN  SHN  INN 1e6

* gate of one PMOS cascode of the OTA, 130 um x 0.2 um
CLP OUTP 0 0.26p
CLN OUTN 0 0.26p

XDUT INP INN OUTP OUTN VREF PBIAS IBIAS NCAS PCAS VDD 0 boost_p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
print v(outp) v(inp) v(vref)
ac dec 20 1k 10g
let gain = vdb(outp)
meas ac dc_gain_db find gain at=1k
meas ac ugf_hz when gain=0 cross=1
let ugf_mhz = ugf_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
