* ============================================================================
* mdac.spice  flip-around MDAC with bottom-plate switches and DAC selects
* ============================================================================

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------

* Both devices sit at the length of lowest Vth (NMOS 0.3 um, PMOS 0.2 um) and
* the PMOS is twice as wide. At ss_cold and 1.14 V the gate then conducts over
* 0.45 V to 0.75 V with its worst point near 0.6 V (11.6 kohm um).
.subckt mdac_tg A B EN ENB VDD VSS wn=4u wp=8u
XMN A EN  B VSS sg13_lv_nmos w={wn} l=0.3u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.2u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends mdac_tg

* Top-plate switch with the PMOS in its own well. The well is tied to the
* switch's VCMI side, which lowers |Vtp| by the body effect where VCMI sits at
* 0.68 V (ss_cold) and both devices of mdac_tg are near cut-off.
.subckt mdac_tgw A B EN ENB WELL VSS wn=4u wp=8u
XMN A EN  B VSS  sg13_lv_nmos w={wn} l=0.3u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP A ENB B WELL sg13_lv_pmos w={wp} l=0.2u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends mdac_tgw

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt mdac_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends mdac_inv

.subckt mdac_nand2 A B Y VDD VSS wn=1u wp=1u
XMNA Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends mdac_nand2

.subckt mdac_nand3 A B C Y VDD VSS wn=1.5u wp=1u
XMNA Y    A MIDA VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB MIDA B MIDB VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNC MIDB C VSS  VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA Y    A VDD  VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y    B VDD  VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPC Y    C VDD  VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends mdac_nand3

* ----------------------------------------------------------------------------
* DAC select of one unit pair
* ----------------------------------------------------------------------------

* SP: UP alone, SN: DN alone, SM: neither or both. All three are gated by P2,
* so a unit leaves its input switch at the end of P1 and reaches a reference
* only after the non-overlap gap, and at most one of them is ever on.
.subckt mdac_select UP DN P2 SP SPB SN SNB SM SMB VDD VSS
XUB  UP  UPB  VDD VSS mdac_inv   wn=0.5u wp=1u           $ logic only
XDB  DN  DNB  VDD VSS mdac_inv   wn=0.5u wp=1u           $ logic only
XSPB P2  UP   DNB SPB VDD VSS mdac_nand3 wn=6u wp=4u     $ drives two PMOS gates, 32 um each
XSNB P2  DN   UPB SNB VDD VSS mdac_nand3 wn=6u wp=4u     $ same as SPB
XSP  SPB SP   VDD VSS mdac_inv   wn=4u   wp=8u           $ drives two NMOS gates, 16 um each
XSN  SNB SN   VDD VSS mdac_inv   wn=4u   wp=8u           $ same as SP
XBTH UP  DN   BOTH  VDD VSS mdac_nand2 wn=0.5u wp=0.5u   $ logic only
XNON UPB DNB  NONE  VDD VSS mdac_nand2 wn=0.5u wp=0.5u   $ logic only
XEQ  BOTH NONE SAME VDD VSS mdac_nand2 wn=0.5u wp=0.5u   $ logic only
XSMB P2  SAME SMB   VDD VSS mdac_nand2 wn=4u   wp=4u     $ drives two PMOS gates
XSM  SMB SM   VDD VSS mdac_inv   wn=4u   wp=8u           $ drives two NMOS gates
.ends mdac_select

* ----------------------------------------------------------------------------
* MDAC
* ----------------------------------------------------------------------------

.subckt mdac INP INN VCM VCMI VREFP VREFN TOPP TOPN OUTP OUTN P1 P1B P1E P1EB P2 P2B UP4 UP5 UP6 DN1 DN2 DN3 VDD VSS

* unit capacitors, top plate to the OTA
XCP0 TOPP BP0 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu = 240 fF, sampled kT/C with the OTA's 0.2 pF gate on the top plate
XCP1 TOPP BP1 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCP2 TOPP BP2 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCP3 TOPP BP3 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCN0 TOPN BN0 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCN1 TOPN BN1 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCN2 TOPN BN2 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu
XCN3 TOPN BN3 cap_cmim w=12.6u l=12.6u mm_ok=1  $ Cu

* input sampling on P1
XSP0 INP BP0 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ 1.5 kohm worst, its lag adds to the MDAC's sampling instant
XSP1 INP BP1 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSP2 INP BP2 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSP3 INP BP3 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSN0 INN BN0 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSN1 INN BN1 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSN2 INN BN2 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0
XSN3 INN BN3 P1 P1B VDD VSS mdac_tg wn=8u wp=16u $ same as XSP0

* top plates to VCMI and to each other, opened first on P1E
* The switches to VCMI stay at 6u/12u because their channel charge sets the
* residue error at tt and ff_cold. The well on VCMI gives back the drive at
* ss_cold. With 240 fF units the two alone left 0.7 mV of the last residue on
* the top plates at ss_cold, so a short between the plates clears the
* difference. The input switches stay at 8u/16u, because twice the width
* gave a residue error that grows with the code at ss_cold.
XTP TOPP VCMI P1E P1EB VCMI VSS mdac_tgw wn=6u wp=12u $ well on VCMI, the PMOS conducts at ss_cold
XTN TOPN VCMI P1E P1EB VCMI VSS mdac_tgw wn=6u wp=12u $ same as XTP
XTD TOPP TOPN P1E P1EB VCMI VSS mdac_tgw wn=8u wp=16u $ differential short, top-plate difference within 0.2 mV at ss_cold

* output reset on P1
XRST OUTP OUTN P1 P1B VDD VSS mdac_tg wn=4u wp=8u    $ clears the residue within 2 ns into 0.7 pF

* feedback unit to the output on P2
XFP BP0 OUTP P2 P2B VDD VSS mdac_tg wn=18u wp=36u    $ 0.67 kohm worst, pole near 6 GHz stays clear of the loop
XFN BN0 OUTN P2 P2B VDD VSS mdac_tg wn=18u wp=36u    $ same as XFP

* DAC selects from the frozen decisions
XSEL1 UP4 DN1 P2 SP1 SPB1 SN1 SNB1 SM1 SMB1 VDD VSS mdac_select
XSEL2 UP5 DN2 P2 SP2 SPB2 SN2 SNB2 SM2 SMB2 VDD VSS mdac_select
XSEL3 UP6 DN3 P2 SP3 SPB3 SN3 SNB3 SM3 SMB3 VDD VSS mdac_select

* DAC switches on P2, N side takes the opposite reference
XRP1H BP1 VREFP SP1 SPB1 VDD VSS mdac_tg wn=16u wp=32u $ 0.75 kohm worst, unit tau 0.17 ns inside the loop
XRP1L BP1 VREFN SN1 SNB1 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRP1M BP1 VCM   SM1 SMB1 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN1H BN1 VREFN SP1 SPB1 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN1L BN1 VREFP SN1 SNB1 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN1M BN1 VCM   SM1 SMB1 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H

XRP2H BP2 VREFP SP2 SPB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRP2L BP2 VREFN SN2 SNB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRP2M BP2 VCM   SM2 SMB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN2H BN2 VREFN SP2 SPB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN2L BN2 VREFP SN2 SNB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN2M BN2 VCM   SM2 SMB2 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H

XRP3H BP3 VREFP SP3 SPB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRP3L BP3 VREFN SN3 SNB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRP3M BP3 VCM   SM3 SMB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN3H BN3 VREFN SP3 SPB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN3L BN3 VREFP SN3 SNB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H
XRN3M BN3 VCM   SM3 SMB3 VDD VSS mdac_tg wn=16u wp=32u $ same as XRP1H

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

* The kit's cap_cmim carries no bottom-plate parasitic, so 10% of the unit is
* placed on every bottom plate here.
CBP0 BP0 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBP1 BP1 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBP2 BP2 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBP3 BP3 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBN0 BN0 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBN1 BN1 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBN2 BN2 VSS 24f    $ wiring estimate, bottom-plate parasitic
CBN3 BN3 VSS 24f    $ wiring estimate, bottom-plate parasitic
CTP  TOPP VSS 11f   $ wiring estimate, top-plate run to the OTA gate
CTN  TOPN VSS 11f   $ wiring estimate, top-plate run to the OTA gate
COP  OUTP VSS 10f   $ wiring estimate, output run to Cf and the next stage
CON  OUTN VSS 10f   $ wiring estimate, output run to Cf and the next stage

.ends mdac
