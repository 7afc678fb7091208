aperture bench: effective sampling instants of the MDAC and the flash on a 37.5 mV/ns ramp

* ============================================================================
* aperture.sp  MDAC against flash sampling instant
* ============================================================================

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
* Amplifier core and bias
* ----------------------------------------------------------------------------

* The core loads the top plates with its input pair as in the stage and makes
* VCMI and VRST. Its cascode gates sit on fixed levels. Its outputs are the
* MDAC's, shorted in PH1 as in the stage, because a free differential output
* would multiply the gate-drain capacitance onto the top plates.
IBIAS  VDD    BIAS   20u
VGN    GN     0      0.85
VGP    GP     0      {vdd-0.55}
XOTA   TOPN TOPP MOUTP MOUTN VBCM GN GN AP AN GP GP CP CN BIAS
+      VA VC VCMI VRST VBCM PBIAS NCAS PCAS VDD 0 ota

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* A short clearing PH2, one sample with PH1E falling at 12.75 ns (mid-edge,
* the reference instant), decisions read 1 ns after PH2 rises and the MDAC's
* held charge 2.5 ns after.
VPH1   PH1S   0      PWL(0 0  3.0n 0  3.1n {vdd}  13.0n {vdd}  13.1n 0)
VPH1E  PH1ES  0      PWL(0 0  3.0n 0  3.1n {vdd}  12.7n {vdd}  12.8n 0)
VPH2   PH2S   0      PWL(0 {vdd}  2.0n {vdd}  2.1n 0  14.0n 0  14.1n {vdd})
RPH1   PH1S   PH1    100
RPH1E  PH1ES  PH1E   100
RPH2   PH2S   PH2    100
XCLK   PH1 PH1E PH2 P1 P1B P1E P1EB P2 P2B LAT FRZ FRZB VDD 0 clocks

* ----------------------------------------------------------------------------
* MDAC
* ----------------------------------------------------------------------------

* Every DAC select is held low, so in PH2 all bottom plates go to VCM (the
* feedback unit through its switch to outputs held at VCM through 100 ohm).
* The top plates then float at a level set by the charge they held when P1E
* opened.
VMP    MPS    0      PWL(0 0.6 16.5n 0.6)
VMN    MNS    0      PWL(0 0.6 16.5n 0.6)
RMP    MPS    MINP   50
RMN    MNS    MINN   50
VMO    MOS    0      0.6
RMOP   MOS    MOUTP  100
RMON   MOS    MOUTN  100
* The top plates float at t = 0, so 1 Gohm to VCMI gives the operating
* point a DC path. Its time constant is far beyond the run.
RTPP   TOPP   VCMI   1e9
RTPN   TOPN   VCMI   1e9
XMDAC  MINP MINN VCM VCMI VREFP VREFN TOPP TOPN MOUTP MOUTN P1 P1B P1E P1EB P2 P2B
+      0 0 0 0 0 0 VDD 0 mdac

* ----------------------------------------------------------------------------
* Comparators, wired as in the flash
* ----------------------------------------------------------------------------

* Each comparator has its own input, so each ramp can cross its own threshold.
VIP1   IPS1   0      PWL(0 0.6 16.5n 0.6)
VIN1   INS1   0      PWL(0 0.6 16.5n 0.6)
VIP2   IPS2   0      PWL(0 0.6 16.5n 0.6)
VIN2   INS2   0      PWL(0 0.6 16.5n 0.6)
VIP3   IPS3   0      PWL(0 0.6 16.5n 0.6)
VIN3   INS3   0      PWL(0 0.6 16.5n 0.6)
VIP4   IPS4   0      PWL(0 0.6 16.5n 0.6)
VIN4   INS4   0      PWL(0 0.6 16.5n 0.6)
VIP5   IPS5   0      PWL(0 0.6 16.5n 0.6)
VIN5   INS5   0      PWL(0 0.6 16.5n 0.6)
VIP6   IPS6   0      PWL(0 0.6 16.5n 0.6)
VIN6   INS6   0      PWL(0 0.6 16.5n 0.6)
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

* encoder and MDAC select gates on the decisions
XENC   UP4 UP5 UP6 DN1 DN2 DN3 D2 D1 D0 VDD 0 encoder
CSEL1  DN1    0      4f
CSEL2  DN2    0      4f
CSEL3  DN3    0      4f
CSEL4  UP4    0      4f
CSEL5  UP5    0      4f
CSEL6  UP6    0      4f

* Each StrongARM starts decided, with its frozen outputs to match, as it
* holds the last decision in the stage. Left balanced at the operating point,
* the latches fell out of it about 1.2 ns into a search step at ss_hot, where
* ngspice stopped with a time step too small at VREFP.
.ic v(xc1.qp)=0 v(xc1.qn)={vdd} v(xc2.qp)=0 v(xc2.qn)={vdd} v(xc3.qp)=0 v(xc3.qn)={vdd}
+ v(xc4.qp)=0 v(xc4.qn)={vdd} v(xc5.qp)=0 v(xc5.qn)={vdd} v(xc6.qp)=0 v(xc6.qn)={vdd}
.ic v(UP1)=0 v(DN1)={vdd} v(UP2)=0 v(DN2)={vdd} v(UP3)=0 v(DN3)={vdd}
+ v(UP4)=0 v(DN4)={vdd} v(UP5)=0 v(DN5)={vdd} v(UP6)=0 v(DN6)={vdd}

* Truncation tolerance raised from 7 to 20 to save CPU time. Every flash
* instant at tt stayed within one search step (0.011 ns) and every MDAC
* instant within 0.001 ns, and the skew read 0.0787 ns against 0.0782 ns at
* tt and 1.255 ns against 1.25 ns at ss_cold.
.options trtol=20

* ----------------------------------------------------------------------------
* Searches
* ----------------------------------------------------------------------------

.control
save v(UP1) v(DN1) v(UP2) v(DN2) v(UP3) v(DN3) v(UP4) v(DN4) v(UP5) v(DN5)
+ v(UP6) v(DN6) v(TOPP) v(TOPN)

* A ramp level is its value at the reference instant. Each ramp starts 4 ns
* before it and ends 1.5 ns after, so both networks track it in steady state.
let edge     = 12.75e-9
let slope    = 3.75e7
let ramp_in  = 4e-9
let ramp_out = 1.5e-9
let start    = edge - ramp_in
let finish   = edge + ramp_out
let ideal    = vector(6)
let ideal[0] = -0.1875
let ideal[1] = -0.1125
let ideal[2] = -0.0375
let ideal[3] =  0.0375
let ideal[4] =  0.1125
let ideal[5] =  0.1875
let threshold = vector(6)
let crossing  = vector(12)
let decision  = vector(6)
let held      = vector(16)
let dc_level    = vector(4)
let dc_level[0] =  0.1875
let dc_level[1] = -0.1875
let dc_level[2] =  0.0375
let dc_level[3] = -0.0375
let failed    = 0

* pass 0: DC thresholds, +-3.2 mV in 4 steps (0.4 mV), on the grid of the
* earlier 5 steps over +-6.4 mV. Every threshold read within 0.2 mV of its
* ideal level at tt and ss_cold and at both crossing cases.
* pass 1 and 2: rising and falling ramp levels in 6 steps (0.5 mV), +-16 mV
* around the level of a comparator that samples 0.70 ns before the edge
* (26.25 mV), so the bracket reaches from 0.27 to 1.13 ns.
let pass = 0
while pass < 3
  if pass = 0
    let low   = ideal - 0.0032
    let high  = ideal + 0.0032
    let steps = 4
    let sense = 0
  else
    let sense = 3 - 2 * pass
    let centre = threshold + sense * 0.02625
    let low   = centre - 0.016
    let high  = centre + 0.016
    let steps = 6
  end
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let begin_p = 0.6 + (middle - sense * slope * ramp_in) / 2
    let begin_n = 0.6 - (middle - sense * slope * ramp_in) / 2
    let end_p   = 0.6 + (middle + sense * slope * ramp_out) / 2
    let end_n   = 0.6 - (middle + sense * slope * ramp_out) / 2
    let bp = begin_p[0]
    let bn = begin_n[0]
    let ep = end_p[0]
    let en = end_n[0]
    alter @vip1[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin1[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]
    let bp = begin_p[1]
    let bn = begin_n[1]
    let ep = end_p[1]
    let en = end_n[1]
    alter @vip2[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin2[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]
    let bp = begin_p[2]
    let bn = begin_n[2]
    let ep = end_p[2]
    let en = end_n[2]
    alter @vip3[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin3[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]
    let bp = begin_p[3]
    let bn = begin_n[3]
    let ep = end_p[3]
    let en = end_n[3]
    alter @vip4[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin4[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]
    let bp = begin_p[4]
    let bn = begin_n[4]
    let ep = end_p[4]
    let en = end_n[4]
    alter @vip5[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin5[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]
    let bp = begin_p[5]
    let bn = begin_n[5]
    let ep = end_p[5]
    let en = end_n[5]
    alter @vip6[pwl] = [ 0 $&bp $&start $&bp $&finish $&ep 16.5e-9 $&ep ]
    alter @vin6[pwl] = [ 0 $&bn $&start $&bn $&finish $&en 16.5e-9 $&en ]

* MDAC: DC at the outer and inner thresholds in the four DC steps, then in
* each ramp pass a ramp through each ideal threshold in turn
    let level = 0
    if pass = 0
      let level = dc_level[step]
    else
      if step < 6
        let level = ideal[step]
      end
    end
    let mdac_begin_p = 0.6 + (level - sense * slope * ramp_in) / 2
    let mdac_begin_n = 0.6 - (level - sense * slope * ramp_in) / 2
    let mdac_end_p   = 0.6 + (level + sense * slope * ramp_out) / 2
    let mdac_end_n   = 0.6 - (level + sense * slope * ramp_out) / 2
    alter @vmp[pwl] = [ 0 $&mdac_begin_p $&start $&mdac_begin_p $&finish $&mdac_end_p 16.5e-9 $&mdac_end_p ]
    alter @vmn[pwl] = [ 0 $&mdac_begin_n $&start $&mdac_begin_n $&finish $&mdac_end_n 16.5e-9 $&mdac_end_n ]

    setplot const
    tran 100p 16.5n
    let final = length(time) - 1
    if time[final] < 16.4e-9
      let failed = 1
    end

* frozen decisions, an undecided comparator counts as below
    let readout = v(TOPP)[final] - v(TOPN)[final]
    let upv = vector(6)
    let dnv = vector(6)
    let j = 0
    while j < 6
      let k = j + 1
      let upread = -1
      let dnread = -1
      meas tran upread find v(UP$&k) at=15e-9
      meas tran dnread find v(DN$&k) at=15e-9
      if upread < -0.5
        let failed = 1
      end
      if dnread < -0.5
        let failed = 1
      end
      if upread - dnread > 0
        let high[j] = middle[j]
      else
        let low[j] = middle[j]
      end
      let j = j + 1
    end
    if pass = 0
      let held[step] = readout
    else
      if step < 6
        let held[4 + 6 * (pass - 1) + step] = readout
      end
    end
    destroy all
    let step = step + 1
  end

  if pass = 0
    let threshold = (low + high) / 2
    let edge_hit = vecmax(abs(threshold - ideal)) - 0.0032 + 0.0004
  else
    let level = (low + high) / 2
    let j = 0
    while j < 6
      let crossing[6 * (pass - 1) + j] = level[j]
      let j = j + 1
    end
    let edge_hit = vecmax(abs(level - centre)) - 0.016 + 0.0005
  end
  if edge_hit >= 0
    echo aperture search ended at its bracket in pass $&pass
    let failed = 1
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Instants against the PH1E edge
* ----------------------------------------------------------------------------

* The MDAC reads its ramp charge as the DC level that gives the same charge.
* The floating top plates read that charge through the amplifier's input
* capacitance, which is not linear (3.7 mV at 187.5 mV against the line
* through +-0.1 V at ss_cold), so the held level is taken as a cubic through
* the four DC levels and solved for the level by Newton steps.
* A comparator flips on a ramp at the level whose value at its own instant
* equals its DC threshold.
let odd_outer = (held[0] - held[1]) / 2
let odd_inner = (held[2] - held[3]) / 2
let even_outer = (held[0] + held[1]) / 2
let even_inner = (held[2] + held[3]) / 2
let x_outer   = dc_level[0]
let x_inner   = dc_level[2]
let cubic     = (odd_outer / x_outer - odd_inner / x_inner) / (x_outer^2 - x_inner^2)
let linear    = odd_inner / x_inner - cubic * x_inner^2
let square    = (even_outer - even_inner) / (x_outer^2 - x_inner^2)
let offset    = even_inner - square * x_inner^2
let ramp_held = held[4,15]
let ramp_level = (ramp_held - offset) / linear
let newton = 0
while newton < 4
  let fit = offset + linear * ramp_level + square * ramp_level^2 + cubic * ramp_level^3
  let fit_slope = linear + 2 * square * ramp_level + 3 * cubic * ramp_level^2
  let ramp_level = ramp_level - (fit - ramp_held) / fit_slope
  let newton = newton + 1
end
let mdac_up    = (ramp_level[0,5] - ideal) / slope
let mdac_down  = -(ramp_level[6,11] - ideal) / slope
let flash_up   = (threshold - crossing[0,5]) / slope
let flash_down = -(threshold - crossing[6,11]) / slope
let skews      = vector(12)
let j = 0
while j < 6
  let k = j + 1
  let skews[j]     = abs(flash_up[j] - mdac_up[j])
  let skews[6 + j] = abs(flash_down[j] - mdac_down[j])
  let thr_mv  = 1000 * threshold[j]
  let fu_ns   = 1e9 * flash_up[j]
  let fd_ns   = 1e9 * flash_down[j]
  let mu_ns   = 1e9 * mdac_up[j]
  let md_ns   = 1e9 * mdac_down[j]
  echo aperture_row $&k $&thr_mv $&fu_ns $&fd_ns $&mu_ns $&md_ns
  let j = j + 1
end

if failed = 0
  let mdac_worst_ns  = 1e9 * vecmin(mdac_up)
  let flash_worst_ns = 1e9 * vecmin(flash_up)
  let skew_ns        = 1e9 * vecmax(skews)
  print mdac_worst_ns
  print flash_worst_ns
  print skew_ns
end
.endc

.end
