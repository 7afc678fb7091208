cmfb block bench: sense ratio from the outputs to CMCTL
* ============================================================================
* block_cmfb.sp  CMFB sense ratio into the load gates
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

VSUPPLY VDD 0 {vdd}

* phases through 50 ohm with 100 ps edges, P1 10 ns and P2 12 ns of 25 ns
VP1  P1S  0 pulse(0 {vdd} 0.1n 0.1n 0.1n 10n 25n)
VP1B P1BS 0 pulse({vdd} 0 0.1n 0.1n 0.1n 10n 25n)
VP2  P2S  0 pulse(0 {vdd} 11.1n 0.1n 0.1n 12n 25n)
VP2B P2BS 0 pulse({vdd} 0 11.1n 0.1n 0.1n 12n 25n)
RP1  P1S  P1  50
RP1B P1BS P1B 50
RP2  P2S  P2  50
RP2B P2BS P2B 50

* references and outputs through their source resistance; the common mode
* steps by 20 mV in the third P2 phase
VOCM_SRC OCMS 0 0.6
VBCM_SRC BCMS 0 0.7
ROCM     OCMS VOCM 50
RBCM     BCMS VBCM 50
VOP OPS 0 pwl(0 0.65 64n 0.65 64.1n 0.67)
VON ONS 0 pwl(0 0.55 64n 0.55 64.1n 0.57)
ROP OPS OUTP 200
RON ONS OUTN 200

* gates of the two CMFB-driven OTA loads, 85 um x 0.5 um each
CLOAD CMCTL 0 0.7p

XDUT OUTP OUTN CMCTL VOCM VBCM P1 P1B P2 P2B VDD 0 cmfb

.options rshunt=1e12
.ic v(CMCTL)=0.7
.save v(CMCTL) v(OUTP) v(OUTN)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 20p 68n 0 20p uic
meas tran before find v(cmctl) at=63.9n
meas tran after find v(cmctl) at=67.9n
let sense_ratio = (after - before) / 0.02
echo "sense_ratio = $&sense_ratio"
.endc

.end
