* ============================================================================
* encoder.spice  frozen flash decisions to a three-bit code
* ============================================================================

* ----------------------------------------------------------------------------
* Full adder
* ----------------------------------------------------------------------------

.subckt encoder_adder A B C S CO VDD VSS

* carry, inverted
XCP1   PC   A    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x NMOS width for equal edges
XCP2   PC   B    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP3   COB  C    PC   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP4   PAB  A    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP5   COB  B    PAB  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCN1   NC   A    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, settles within the PH2 phase
XCN2   NC   B    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCN3   COB  C    NC   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCN4   NAB  A    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCN5   COB  B    NAB  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sum, inverted
XSP1   PS   A    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP2   PS   B    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP3   PS   C    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP4   SB   COB  PS   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP5   PA   A    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP6   PB   B    PA   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP7   SB   C    PB   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSN1   NS   A    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN2   NS   B    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN3   NS   C    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN4   SB   COB  NS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN5   NA   A    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN6   NB   B    NA   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN7   SB   C    NB   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
XOCN   CO   COB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOCP   CO   COB  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOSN   S    SB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOSP   S    SB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends encoder_adder

* ----------------------------------------------------------------------------
* Encoder
* ----------------------------------------------------------------------------

* The code 3 + UP - DN is formed as UP + (3 - DN), and 3 - DN is the
* two-bit complement of the DN count, so no subtractor is needed.

.subckt encoder UP4 UP5 UP6 DN1 DN2 DN3 D2 D1 D0 VDD VSS

* count of each side
XAUP   UP4 UP5 UP6  SUP  CUP  VDD VSS encoder_adder
XADN   DN1 DN2 DN3  SDN  CDN  VDD VSS encoder_adder

* complement of the DN count
XNSN   NSDN SDN  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNSP   NSDN SDN  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCN   NCDN CDN  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCP   NCDN CDN  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* two-bit sum
XALOW  SUP NSDN VSS D0   CLOW VDD VSS encoder_adder
XAHIGH CUP NCDN CLOW D1  D2   VDD VSS encoder_adder

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

CD2    D2   VSS  3f   $ wiring estimate, run to the correction logic
CD1    D1   VSS  3f   $ wiring estimate
CD0    D0   VSS  3f   $ wiring estimate

.ends encoder
