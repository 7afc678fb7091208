boost_n block bench: open-loop gain and unity-gain frequency of one side
* ============================================================================
* block_boost_n.sp  NMOS-cascode booster gain and unity-gain frequency
* ============================================================================

.include $ROOT/benches/parts/block_bias.sp

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

VSUPPLY VDD 0 {vdd}
XBIAS   IBIAS PBIAS NCAS PCAS VDD 0 block_bias

* cascode source level VA
VREF_SRC REFS 0 0.32
RREF     REFS VREF 50

* The P side is held at its working point by a DC loop through 1 MH, which
* puts the output 0.5 V above the input (a cascode gate one Vgs above its
* source) and opens at every frequency of interest; the N side is closed the
* same way.
VSHP  OUTP SHP 0.5
LFBP  SHP  INP 1e6
CINP  INP  ACS 1
VAC   ACS  0   dc 0 ac 1
VSHN  OUTN SHN 0.5
LFBN  SHN  INN 1e6

* gate of one NMOS cascode of the OTA, 70 um x 0.3 um
CLP OUTP 0 0.175p
CLN OUTN 0 0.175p

XDUT INP INN OUTP OUTN VREF PBIAS IBIAS NCAS PCAS VDD 0 boost_n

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
