thresholds bench: flash comparator thresholds by parallel bisection

* ============================================================================
* thresholds.sp  flash thresholds, mismatch drift and decision delay
* ============================================================================

.include $ROOT/benches/parts/reset_bias.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

VDD    VDD    0      {vdd}
VREFPS REFPS  0      0.75
VREFNS REFNS  0      0.45
VCMS   CMS    0      0.60
RREFP  REFPS  VREFP  50
RREFN  REFNS  VREFN  50
RCM    CMS    VCM    50

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* The run starts in PH2, as a conversion does in the stage, and PH2 falls
* 1 ns in. One full-length sample follows, and the frozen decisions are read
* 1 ns after PH2 rises.
VPH1   PH1S   0      PWL(0 0  2.0n 0  2.1n {vdd}  12.0n {vdd}  12.1n 0)
VPH1E  PH1ES  0      PWL(0 0  2.0n 0  2.1n {vdd}  11.7n {vdd}  11.8n 0)
VPH2   PH2S   0      PWL(0 {vdd}  1.0n {vdd}  1.1n 0  13.0n 0  13.1n {vdd})
RPH1   PH1S   PH1    100
RPH1E  PH1ES  PH1E   100
RPH2   PH2S   PH2    100
XCLK   PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD 0 clocks

* ----------------------------------------------------------------------------
* Comparators, wired as in the flash
* ----------------------------------------------------------------------------

* own differential input for each comparator
VIP1   IPS1   0      0.6
VIN1   INS1   0      0.6
VIP2   IPS2   0      0.6
VIN2   INS2   0      0.6
VIP3   IPS3   0      0.6
VIN3   INS3   0      0.6
VIP4   IPS4   0      0.6
VIN4   INS4   0      0.6
VIP5   IPS5   0      0.6
VIN5   INS5   0      0.6
VIP6   IPS6   0      0.6
VIN6   INS6   0      0.6
RIP1   IPS1   INP1   50
RIN1   INS1   INN1   50
RIP2   IPS2   INP2   50
RIN2   INS2   INN2   50
RIP3   IPS3   INP3   50
RIN3   INS3   INN3   50
RIP4   IPS4   INP4   50
RIN4   INS4   INN4   50
RIP5   IPS5   INP5   50
RIN5   INS5   INN5   50
RIP6   IPS6   INP6   50
RIN6   INS6   INN6   50

XC1    INP1 INN1 VCM VRST VREFN VREFN VREFN VREFP VREFP VCM P1 P1B P2 P2B LAT FRZ FRZB UP1 DN1 VDD 0 comparator
XC2    INP2 INN2 VCM VRST VREFN VREFN VCM   VREFP VCM   VCM P1 P1B P2 P2B LAT FRZ FRZB UP2 DN2 VDD 0 comparator
XC3    INP3 INN3 VCM VRST VREFN VCM   VCM   VCM   VCM   VCM P1 P1B P2 P2B LAT FRZ FRZB UP3 DN3 VDD 0 comparator
XC4    INP4 INN4 VCM VRST VREFP VCM   VCM   VCM   VCM   VCM P1 P1B P2 P2B LAT FRZ FRZB UP4 DN4 VDD 0 comparator
XC5    INP5 INN5 VCM VRST VREFP VREFP VCM   VREFN VCM   VCM P1 P1B P2 P2B LAT FRZ FRZB UP5 DN5 VDD 0 comparator
XC6    INP6 INN6 VCM VRST VREFP VREFP VREFP VREFN VREFN VCM P1 P1B P2 P2B LAT FRZ FRZB UP6 DN6 VDD 0 comparator

* ----------------------------------------------------------------------------
* Loads as in the stage
* ----------------------------------------------------------------------------

XENC   UP4 UP5 UP6 DN1 DN2 DN3 D2 D1 D0 VDD 0 encoder

* MDAC select gating, two gate inputs on each decision
CSEL1  DN1    0      4f
CSEL2  DN2    0      4f
CSEL3  DN3    0      4f
CSEL4  UP4    0      4f
CSEL5  UP5    0      4f
CSEL6  UP6    0      4f

* ----------------------------------------------------------------------------
* Reset level from the amplifier bias
* ----------------------------------------------------------------------------

* VRST comes from the OTA's own reference and reset branch (16.5 kohm,
* 1.2 pF) in place of the whole extracted OTA, whose other devices carry no
* current into VRST but took 60 % of the CPU time. Both give VRST within
* 3 uV at every corner. The branch is placed after the comparators, so their
* mismatch draws do not depend on its device count.
IBIAS  VDD    BIAS   20u
XRB    BIAS   VRST   VDD 0 reset_bias

* ----------------------------------------------------------------------------
* Start in a decided state
* ----------------------------------------------------------------------------

* The StrongARMs evaluate through PH2 and would sit balanced at the operating
* point, taking 3 ns to fall out of it. Each starts decided instead, with its
* frozen outputs to match, as it holds the last decision in the stage, so
* PH2 can fall 1 ns into the run.
.ic v(xc1.qp)=0 v(xc1.qn)={vdd} v(xc2.qp)=0 v(xc2.qn)={vdd} v(xc3.qp)=0 v(xc3.qn)={vdd}
+ v(xc4.qp)=0 v(xc4.qn)={vdd} v(xc5.qp)=0 v(xc5.qn)={vdd} v(xc6.qp)=0 v(xc6.qn)={vdd}
.ic v(UP1)=0 v(DN1)={vdd} v(UP2)=0 v(DN2)={vdd} v(UP3)=0 v(DN3)={vdd}
+ v(UP4)=0 v(DN4)={vdd} v(UP5)=0 v(DN5)={vdd} v(UP6)=0 v(DN6)={vdd}

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------

* The first Newton pass of every operating point fails and gmin stepping
* finds it, so that pass is skipped. The search runs at truncation tolerance
* 50 and a 400 ps largest step. Against 7 and 100 ps, that moved no threshold
* at tt or ss_cold and none by more than 0.2 mV in sample 13 at tt. Against
* the earlier bench (5 ns lead, whole OTA, default steps) with the same draws,
* thresholds moved by at most 0.4 mV in samples 7 and 13 at tt, and the worst
* errors read 0.3 and 0.4 mV lower (20.45 and 22.55 mV).
* The delay runs keep 7 and 100 ps, because looser settings there moved the
* delay at ss_cold by 2 to 5 ps.
.options noopiter trtol=50

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

.control
save v(VDD) v(LAT) v(xc4.tp) v(xc4.tn) v(xc4.ap) v(xc4.an) v(UP1) v(DN1) v(UP2) v(DN2) v(UP3) v(DN3) v(UP4) v(DN4)
+ v(UP5) v(DN5) v(UP6) v(DN6)

* bracket of +-51.2 mV around each ideal threshold, 0.1 mV after ten steps
* The thresholds alone would allow 0.4 mV, but the delay runs below start
* from the threshold of comparator 4, and a 0.1 mV shift there moved the
* delay by 3.6 ps at tt.
echo thr_bracket 51.2 0.1
let ideal    = vector(6)
let ideal[0] = -0.1875
let ideal[1] = -0.1125
let ideal[2] = -0.0375
let ideal[3] =  0.0375
let ideal[4] =  0.1125
let ideal[5] =  0.1875
let low      = ideal - 0.0512
let high     = ideal + 0.0512
let decision = vector(6)
let steps    = 10
let step     = 0
let failed   = 0

* Sources are changed with alter only. A reset or alterparam would parse the
* netlist again and draw new mismatch, so every step would test other devices.
while step < steps
  let middle = (low + high) / 2
  let j = 0
  while j < 6
    let k = j + 1
    let plus  = 0.6 + middle[j] / 2
    let minus = 0.6 - middle[j] / 2
    alter vip$&k dc = $&plus
    alter vin$&k dc = $&minus
    let j = j + 1
  end

  setplot const
  let stop = 0
  tran 100p 14n 0 400p
  let last = length(time) - 1
  let stop = time[last]
  if stop < 13.9e-9
    let failed = 1
  end

* frozen decisions, an undecided comparator counts as below
  let decision[0] = v(UP1)[last] - v(DN1)[last]
  let decision[1] = v(UP2)[last] - v(DN2)[last]
  let decision[2] = v(UP3)[last] - v(DN3)[last]
  let decision[3] = v(UP4)[last] - v(DN4)[last]
  let decision[4] = v(UP5)[last] - v(DN5)[last]
  let decision[5] = v(UP6)[last] - v(DN6)[last]
  let j = 0
  while j < 6
    if decision[j] > 0
      let high[j] = middle[j]
    else
      let low[j] = middle[j]
    end
    let j = j + 1
  end

* mismatch draw of one input device, first and last step, kept in the
* const plot so that destroy does not remove it
  setplot const
  if step = 0
    let delvto_first = @n.xc4.xpa1.nsg13_lv_pmos[delvto]
    echo delvto_first = $&delvto_first
  end
  if step = steps - 1
    let delvto_last = @n.xc4.xpa1.nsg13_lv_pmos[delvto]
    echo delvto_last = $&delvto_last
  end
  destroy all
  let step = step + 1
end

* results, none if a run stopped early
let threshold = 1000 * (low + high) / 2
if failed = 0
  let j = 0
  while j < 6
    let k = j + 1
    let value = threshold[j]
    echo thr_result $&k $&value
    let j = j + 1
  end
end

* An unreadable parameter leaves delvto_first undefined, so this line fails
* and no figure is printed.
let mismatch_drift_uv = 1e6 * abs(delvto_last - delvto_first)
print mismatch_drift_uv

* ----------------------------------------------------------------------------
* Decision delay and first-stage gain at 1 mV overdrive, +1/8 comparator
* ----------------------------------------------------------------------------

* The top plates and the preamplifier outputs are read at the strobe in both
* runs, so their differences over the 2 mV step hold no offset.

* Every comparator gets the input level of comparator 4, as all six do in the
* flash. Left at the ends of their own searches, the other five sat on their
* thresholds and resolved late, and comparator 4 read 16 ps faster at ss_cold.

* Row decision_delay is judged without mismatch, so a mismatch sample, whose
* input device carries a draw, skips both runs. They took a quarter of its
* time and their figures were never read.
let runs = 0
if delvto_first = 0
  let runs = 2
end
let delays   = vector(2)
let top_diff = vector(2)
let out_diff = vector(2)
let sense  = vector(2)
let sense[0] = 1
let sense[1] = -1
option trtol=7
let i = 0
while i < runs
  let level = threshold[3] / 1000 + sense[i] * 0.001
  let plus  = 0.6 + level / 2
  let minus = 0.6 - level / 2
  let k = 1
  while k < 7
    alter vip$&k dc = $&plus
    alter vin$&k dc = $&minus
    let k = k + 1
  end

* The run ends as PH2 rises, because FRZ holds the outputs from there on and
* a later decision could not be seen anyway.
  tran 100p 13n

* A failed measure keeps its old value, so both start below zero.
  let strobe  = -1
  let decided = -1
  let half = v(VDD)[0] / 2
  meas tran strobe when v(LAT)=$&half rise=1
* The latch still holds the clearing period's decision until LAT falls, so
* only an edge after the strobe counts.
  if i = 0
    meas tran decided when v(UP4)=$&half rise=1 td=$&strobe
  else
    meas tran decided when v(DN4)=$&half rise=1 td=$&strobe
  end
  if strobe < 0
    let failed = 1
  end
  if decided < 0
    let failed = 1
  end
  let delays[i] = decided - strobe

  let tpv = 99
  let tnv = 99
  let apv = 99
  let anv = 99
  meas tran tpv find v(xc4.tp) at=$&strobe
  meas tran tnv find v(xc4.tn) at=$&strobe
  meas tran apv find v(xc4.ap) at=$&strobe
  meas tran anv find v(xc4.an) at=$&strobe
  if tpv > 50
    let failed = 1
  end
  if tnv > 50
    let failed = 1
  end
  if apv > 50
    let failed = 1
  end
  if anv > 50
    let failed = 1
  end
  let top_diff[i] = tpv - tnv
  let out_diff[i] = apv - anv
  destroy all
  let i = i + 1
end

* The preamplifier inverts, so its gain is printed as a magnitude.
if runs = 2
  if failed = 0
    let delay_ns = 1e9 * vecmax(delays)
    print delay_ns
    let top_plate_gain   = (top_diff[0] - top_diff[1]) / 0.002
    let first_stage_gain = -(out_diff[0] - out_diff[1]) / (top_diff[0] - top_diff[1])
    print top_plate_gain
    print first_stage_gain
  end
end
.endc

.end
