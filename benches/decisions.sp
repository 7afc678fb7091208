decisions bench: frozen flash outputs, encoder and DAC selects with one comparator held undecided

* ============================================================================
* decisions.sp  code against DAC state, one comparator undecided
* ============================================================================

* mdac_select and mdac_tg only, the mdac itself is not placed
.include $ROOT/ip/mdac.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

VDD    VDD    0      {vdd}
VREFPS REFPS  0      0.75
VREFNS REFNS  0      0.45
VCMS   CMS    0      0.60
VRSTS  RSTS   0      0.20
RREFP  REFPS  VREFP  50
RREFN  REFNS  VREFN  50
RCM    CMS    VCM    50
RRST   RSTS   VRST   200

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* Twelve conversions at 40 MS/s in one run, which starts in PH2 with the
* StrongARMs decided. PH2 falls 1 ns into each 25 ns period, and the frozen
* decisions are read 1 ns after PH2 rises and again 0.5 ns before it falls.
VPH1   PH1S   0      PULSE(0 {vdd}  2.0n 0.1n 0.1n  9.9n 25n)
VPH1E  PH1ES  0      PULSE(0 {vdd}  2.0n 0.1n 0.1n  9.6n 25n)
VPH2   PH2S   0      PULSE({vdd} 0  1.0n 0.1n 0.1n 11.9n 25n)
RPH1   PH1S   PH1    100
RPH1E  PH1ES  PH1E   100
RPH2   PH2S   PH2    100
XCLK   PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD 0 clocks

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* 20 mV below and above each threshold in turn, two conversions for each held
* comparator. Each level steps 0.5 ns before PH2 falls, right after the last
* read of the conversion before.
VIP    IPS    0      PWL(0 0.49625
+        25.5n 0.49625    25.6n 0.51625
+        50.5n 0.51625    50.6n 0.53375
+        75.5n 0.53375    75.6n 0.55375
+       100.5n 0.55375   100.6n 0.57125
+       125.5n 0.57125   125.6n 0.59125
+       150.5n 0.59125   150.6n 0.60875
+       175.5n 0.60875   175.6n 0.62875
+       200.5n 0.62875   200.6n 0.64625
+       225.5n 0.64625   225.6n 0.66625
+       250.5n 0.66625   250.6n 0.68375
+       275.5n 0.68375   275.6n 0.70375)
VIN    INS    0      PWL(0 0.70375
+        25.5n 0.70375    25.6n 0.68375
+        50.5n 0.68375    50.6n 0.66625
+        75.5n 0.66625    75.6n 0.64625
+       100.5n 0.64625   100.6n 0.62875
+       125.5n 0.62875   125.6n 0.60875
+       150.5n 0.60875   150.6n 0.59125
+       175.5n 0.59125   175.6n 0.57125
+       200.5n 0.57125   200.6n 0.55375
+       225.5n 0.55375   225.6n 0.53375
+       250.5n 0.53375   250.6n 0.51625
+       275.5n 0.51625   275.6n 0.49625)
RIP    IPS    INP    50
RIN    INS    INN    50

* ----------------------------------------------------------------------------
* Comparators, wired as in the flash
* ----------------------------------------------------------------------------

* Each strobe reaches its comparator through RLk. A held comparator has RLk
* opened and its strobe pulled low through RHk, so it never fires and its
* output latch freezes UP = DN = 0.
RL1    LAT    LAT1   10
RL2    LAT    LAT2   10
RL3    LAT    LAT3   10
RL4    LAT    LAT4   10
RL5    LAT    LAT5   10
RL6    LAT    LAT6   10
RH1    LAT1   0      1e12
RH2    LAT2   0      1e12
RH3    LAT3   0      1e12
RH4    LAT4   0      1e12
RH5    LAT5   0      1e12
RH6    LAT6   0      1e12

XC1    INP INN VCM VRST VREFN VREFN VREFN VREFP VREFP VCM P1 P1B P2 P2B LAT1 FRZ FRZB UP1 DN1 VDD 0 comparator
XC2    INP INN VCM VRST VREFN VREFN VCM   VREFP VCM   VCM P1 P1B P2 P2B LAT2 FRZ FRZB UP2 DN2 VDD 0 comparator
XC3    INP INN VCM VRST VREFN VCM   VCM   VCM   VCM   VCM P1 P1B P2 P2B LAT3 FRZ FRZB UP3 DN3 VDD 0 comparator
XC4    INP INN VCM VRST VREFP VCM   VCM   VCM   VCM   VCM P1 P1B P2 P2B LAT4 FRZ FRZB UP4 DN4 VDD 0 comparator
XC5    INP INN VCM VRST VREFP VREFP VCM   VREFN VCM   VCM P1 P1B P2 P2B LAT5 FRZ FRZB UP5 DN5 VDD 0 comparator
XC6    INP INN VCM VRST VREFP VREFP VREFP VREFN VREFN VCM P1 P1B P2 P2B LAT6 FRZ FRZB UP6 DN6 VDD 0 comparator

* Each StrongARM starts decided, as it holds the last decision in the stage.
* Balanced at the operating point, they took 3 ns to fall out of it.
.ic v(xc1.qp)=0 v(xc1.qn)={vdd} v(xc2.qp)=0 v(xc2.qn)={vdd} v(xc3.qp)=0 v(xc3.qn)={vdd}
+ v(xc4.qp)=0 v(xc4.qn)={vdd} v(xc5.qp)=0 v(xc5.qn)={vdd} v(xc6.qp)=0 v(xc6.qn)={vdd}

* ----------------------------------------------------------------------------
* Encoder and DAC selects
* ----------------------------------------------------------------------------

XENC   UP4 UP5 UP6 DN1 DN2 DN3 D2 D1 D0 VDD 0 encoder

XSEL1  UP4 DN1 P2 SP1 SPB1 SN1 SNB1 SM1 SMB1 VDD 0 mdac_select
XSEL2  UP5 DN2 P2 SP2 SPB2 SN2 SNB2 SM2 SMB2 VDD 0 mdac_select
XSEL3  UP6 DN3 P2 SP3 SPB3 SN3 SNB3 SM3 SMB3 VDD 0 mdac_select

* DAC switches as in the MDAC, each unit pair on six gates
XRP1H  BP1 VREFP SP1 SPB1 VDD 0 mdac_tg wn=8u wp=16u
XRP1L  BP1 VREFN SN1 SNB1 VDD 0 mdac_tg wn=8u wp=16u
XRP1M  BP1 VCM   SM1 SMB1 VDD 0 mdac_tg wn=8u wp=16u
XRN1H  BN1 VREFN SP1 SPB1 VDD 0 mdac_tg wn=8u wp=16u
XRN1L  BN1 VREFP SN1 SNB1 VDD 0 mdac_tg wn=8u wp=16u
XRN1M  BN1 VCM   SM1 SMB1 VDD 0 mdac_tg wn=8u wp=16u
XRP2H  BP2 VREFP SP2 SPB2 VDD 0 mdac_tg wn=8u wp=16u
XRP2L  BP2 VREFN SN2 SNB2 VDD 0 mdac_tg wn=8u wp=16u
XRP2M  BP2 VCM   SM2 SMB2 VDD 0 mdac_tg wn=8u wp=16u
XRN2H  BN2 VREFN SP2 SPB2 VDD 0 mdac_tg wn=8u wp=16u
XRN2L  BN2 VREFP SN2 SNB2 VDD 0 mdac_tg wn=8u wp=16u
XRN2M  BN2 VCM   SM2 SMB2 VDD 0 mdac_tg wn=8u wp=16u
XRP3H  BP3 VREFP SP3 SPB3 VDD 0 mdac_tg wn=8u wp=16u
XRP3L  BP3 VREFN SN3 SNB3 VDD 0 mdac_tg wn=8u wp=16u
XRP3M  BP3 VCM   SM3 SMB3 VDD 0 mdac_tg wn=8u wp=16u
XRN3H  BN3 VREFN SP3 SPB3 VDD 0 mdac_tg wn=8u wp=16u
XRN3L  BN3 VREFP SN3 SNB3 VDD 0 mdac_tg wn=8u wp=16u
XRN3M  BN3 VCM   SM3 SMB3 VDD 0 mdac_tg wn=8u wp=16u

* unit bottom plates, 110 fF unit and its 11 fF parasitic
CBP1   BP1    0      121f
CBP2   BP2    0      121f
CBP3   BP3    0      121f
CBN1   BN1    0      121f
CBN2   BN2    0      121f
CBN3   BN3    0      121f

CD2    D2     0      5f
CD1    D1     0      5f
CD0    D0     0      5f

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* The first Newton pass of the operating point fails and gmin stepping finds
* it, so that pass is skipped. Only logic levels are read, so the run takes
* truncation tolerance 50 and steps of up to 1 ns through the held phases.
.options noopiter trtol=50

.control
save v(VDD) v(D2) v(D1) v(D0) v(SP1) v(SN1) v(SM1) v(SP2) v(SN2) v(SM2)
+ v(SP3) v(SN3) v(SM3)

let ideal    = vector(6)
let ideal[0] = -0.1875
let ideal[1] = -0.1125
let ideal[2] = -0.0375
let ideal[3] =  0.0375
let ideal[4] =  0.1125
let ideal[5] =  0.1875
let period     = 25e-9
let reads      = vector(2)
let reads[0]   = 14.0e-9
let reads[1]   = 25.5e-9
let weights    = vector(3)
let weights[0] = 4
let weights[1] = 2
let weights[2] = 1
let mismatches = 0
let failed     = 0

* holds
* The run stops at the input step that starts each pair of conversions, where
* the held comparator is changed with alter. The stop must land on that step,
* or the pair would run with the wrong comparator held. The comparator let go
* there fires in the last 0.5 ns of PH2, on reset top plates and behind its
* frozen outputs. The log reports the first stop as "Too many iterations
* without convergence", a message left over from the gmin stepping.
alter rl1 = 1e12
alter rh1 = 10
let j = 1
let change = 2 * period + 0.5e-9
let early  = change - 1e-12
stop when time > $&early
tran 100p 301n 0 1n
while j < 6
  let stopped = time[length(time) - 1]
  if abs(stopped - change) > 1e-12
    let failed = 1
  end
  let k = j + 1
  alter rl$&j = 10
  alter rh$&j = 1e12
  alter rl$&k = 1e12
  alter rh$&k = 10
  delete all
  let j = j + 1
  let change = 2 * j * period + 0.5e-9
  let early  = change - 1e-12
  if j < 6
    stop when time > $&early
  end
  resume
end
let stop = time[length(time) - 1]
if stop < 300.9e-9
  let failed = 1
end

* Each bit and each select must sit at a logic level. A level between 30%
* and 70% of the supply marks the case as a mismatch. Every read starts at -1,
* so a read that fails (still -1, below any real undershoot) stops the figure.
let logic1 = 0.7 * v(VDD)[0]
let logic0 = 0.3 * v(VDD)[0]
let conversion = 0
while conversion < 12
  let j = floor(conversion / 2)
  let k = j + 1
  let side = 2 * (conversion - 2 * j) - 1
  let level = ideal[j] + side * 0.020
  let r = 0
  while r < 2
    let when = conversion * period + reads[r]
    let d2v = -1
    let d1v = -1
    let d0v = -1
    meas tran d2v find v(D2) at=$&when
    meas tran d1v find v(D1) at=$&when
    meas tran d0v find v(D0) at=$&when
    let bits = vector(3)
    let bits[0] = d2v
    let bits[1] = d1v
    let bits[2] = d0v
    let bad  = 0
    let code = 0
    let b = 0
    while b < 3
      if bits[b] < -0.5
        let failed = 1
      end
      if bits[b] > logic1
        let code = code + weights[b]
      else
        if bits[b] > logic0
          let bad = 1
        end
      end
      let b = b + 1
    end

    let toref   = 0
    let fromref = 0
    let u = 1
    while u < 4
      let spv = -1
      let snv = -1
      let smv = -1
      meas tran spv find v(SP$&u) at=$&when
      meas tran snv find v(SN$&u) at=$&when
      meas tran smv find v(SM$&u) at=$&when
      let selects = vector(3)
      let selects[0] = spv
      let selects[1] = snv
      let selects[2] = smv
      let count = 0
      let m = 0
      while m < 3
        if selects[m] < -0.5
          let failed = 1
        end
        if selects[m] > logic1
          let count = count + 1
        else
          if selects[m] > logic0
            let bad = 1
          end
        end
        let m = m + 1
      end
      if count = 1
        let count = 1
      else
        let bad = 1
      end
      if spv > logic1
        let toref = toref + 1
      end
      if snv > logic1
        let fromref = fromref + 1
      end
      let u = u + 1
    end

    let dac = 3 + toref - fromref
    if code = dac
      let dac = dac
    else
      let bad = 1
    end
    if bad > 0
      let mismatches = mismatches + 1
    end
    let mv = 1000 * level
    echo decision_case $&k $&mv $&when code $&code dac $&dac bad $&bad
    let r = r + 1
  end
  let conversion = conversion + 1
end

* nothing is printed if the run did not reach its end
if failed = 0
  print mismatches
end
.endc

.end
