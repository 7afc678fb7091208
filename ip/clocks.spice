* ============================================================================
* clocks.spice  local phase buffers, comparator strobe and freeze latch
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt clocks_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clocks_inv

.subckt clocks_nand2 A B Y VDD VSS wn=1u wp=1u
XMNA Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clocks_nand2

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

.subckt clocks PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD VSS

* sampling phase
XI1A PH1  PH1D VDD VSS clocks_inv wn=1.5u wp=3u     $ fan-out 4 into the P1 driver
XI1B PH1D P1   VDD VSS clocks_inv wn=6u   wp=12u    $ input, reset and flash TG gates and CMFB gates
XI1C PH1  P1B  VDD VSS clocks_inv wn=6u   wp=12u    $ same load as P1, one stage, leads P1 by 45 ps at tt

* early sampling phase
XI2A PH1E PH1ED VDD VSS clocks_inv wn=1.5u wp=3u  $ fan-out 4 into the P1E driver
XI2B PH1ED P1E  VDD VSS clocks_inv wn=6u wp=12u    $ three top-plate TGs
XI2C PH1E  P1EB VDD VSS clocks_inv wn=6u wp=12u    $ matches P1E

* comparator strobe
* LAT is inverted from PH1E through three stages, so the StrongARMs fire
* about 85 ps (tt) after P1E has opened the top-plate switches.
XL1 PH1E  LATA VDD VSS clocks_inv wn=0.5u wp=1u     $ slow first stage sets the delay
XL2 LATA  LATB VDD VSS clocks_inv wn=1u   wp=2u     $ fan-out 3
XL3 LATB  LAT  VDD VSS clocks_inv wn=2u   wp=4u     $ six strobe inverters, about 40 fF with wiring

* amplification phase
XI3A PH2  PH2D VDD VSS clocks_inv wn=2u   wp=4u     $ fan-out 4 into the P2 driver
XI3B PH2D P2   VDD VSS clocks_inv wn=8u   wp=16u    $ Cf TGs, DAC select gates, CMFB and comparator resets
XI3C PH2  P2B  VDD VSS clocks_inv wn=8u   wp=16u    $ matches P2

* ----------------------------------------------------------------------------
* Freeze latch
* ----------------------------------------------------------------------------

* NAND latch set and reset from the first buffer stages (active low), so FRZ
* rises ahead of P2 and the decisions are frozen before the DAC selects read
* them. PH1D and PH2D are never low together.
XN1 PH2D FRZQB FRZ   VDD VSS clocks_nand2 wn=2u wp=2u  $ drives six comparator latches directly
XN2 PH1D FRZ   FRZQB VDD VSS clocks_nand2 wn=1u wp=1u  $ feedback only
XF1 FRZ  FRZB  VDD VSS clocks_inv wn=2u wp=4u          $ six comparator latches

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

CW1 P1   VSS 20f    $ wiring estimate, phase bus across MDAC and flash
CW2 P1B  VSS 20f    $ wiring estimate
CW3 P2   VSS 20f    $ wiring estimate
CW4 P2B  VSS 20f    $ wiring estimate
CW5 P1E  VSS 8f     $ wiring estimate, short run to the top-plate switches
CW6 P1EB VSS 8f     $ wiring estimate
CW7 LAT  VSS 15f    $ wiring estimate, strobe bus to six comparators
CW8 FRZ  VSS 15f    $ wiring estimate
CW9 FRZB VSS 15f    $ wiring estimate

.ends clocks
