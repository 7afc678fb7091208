noise bench: input-referred noise estimate in the sampling and amplification phases
* ============================================================================
* noise.sp  input-referred noise estimate of the stage
* ============================================================================

.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/loops_circuit.sp
.include $ROOT/benches/parts/loops_sources.sp

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------

* Sampled charge of each top plate over its four units, taken P minus N.
* The units hold four Cu times the bottom-to-top voltage. The OTA's input
* gates on the same node hold about 0.2 pF more, which the voltage across the
* units alone would leave out, so their charge is integrated from the current
* of the main-loop break source onto four units of the MDAC's size. The
* reference units must follow the MDAC's. Probes only, they drive nothing.
FQOP  0   QOP VMBP 1
XQOP0 QOP 0   cap_cmim w=12.6u l=12.6u
XQOP1 QOP 0   cap_cmim w=12.6u l=12.6u
XQOP2 QOP 0   cap_cmim w=12.6u l=12.6u
XQOP3 QOP 0   cap_cmim w=12.6u l=12.6u
RQOP  QOP 0   1e9 noisy=0
FQON  0   QON VMBN 1
XQON0 QON 0   cap_cmim w=12.6u l=12.6u
XQON1 QON 0   cap_cmim w=12.6u l=12.6u
XQON2 QON 0   cap_cmim w=12.6u l=12.6u
XQON3 QON 0   cap_cmim w=12.6u l=12.6u
RQON  QON 0   1e9 noisy=0

BSAMPLED SAMPLED 0 V = (V(xmdac.bp0) + V(xmdac.bp1) + V(xmdac.bp2) + V(xmdac.bp3)) / 4 - V(TOPP)
+                  - (V(xmdac.bn0) + V(xmdac.bn1) + V(xmdac.bn2) + V(xmdac.bn3)) / 4 + V(TOPN)
+                  + V(QOP) - V(QON)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* This is an estimate from .noise at two operating points, because ngspice
* has no periodic noise analysis. The sampled part is the noise of the
* tracked charge in P1, which the P1E edge freezes, and is already at the
* input. The amplifier part is the differential output noise in P2, divided
* by the closed-loop gain of 4.
*
* The sampled part starts at 1 MHz. Below it the gate probe integrates the
* input pair's gate leakage without bound, and noise that slow changes by
* less than a tenth between the P1E edge and the end of P2, so the
* amplification takes it back out. The sampling network's own kT/C lies
* near 100 MHz and loses under 1 % by the cut.
.control
set num_threads = 1
setplot const

* held nodes and their hold instances, in the same order; the first three
* follow the outputs
set nodes = ( topp topn cmctl
+ xload.xlp.xk1.top xload.xlp.xk2.top xload.xlp.xk3.top
+ xload.xlp.xk4.top xload.xlp.xk5.top xload.xlp.xk6.top
+ xload.xln.xk1.top xload.xln.xk2.top xload.xln.xk3.top
+ xload.xln.xk4.top xload.xln.xk5.top xload.xln.xk6.top
+ xload.xlp.bu1 xload.xlp.bu2 xload.xlp.bu3 xload.xlp.bu4 xload.xlp.top
+ xload.xln.bu1 xload.xln.bu2 xload.xln.bu3 xload.xln.bu4 xload.xln.top )
set holds = ( xhtopp xhtopn xhcmctl
+ xhkp1 xhkp2 xhkp3 xhkp4 xhkp5 xhkp6
+ xhkn1 xhkn2 xhkn3 xhkn4 xhkn5 xhkn6
+ xhup1 xhup2 xhup3 xhup4 xhupt
+ xhun1 xhun2 xhun3 xhun4 xhunt )
let held = 25
let tracked = 3
set extra = ( outp outn vcmi )

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* Warm-up with real clocks, then read every held node, both outputs and VCMI
* near the end of P1 and of P2 in the last period, where the phase has settled.
let read_ph1 = clock_start_1 + 9.2e-9
let read_ph2 = clock_rise_1 + 12.2e-9
let stop = read_ph2 + 0.2e-9
tran 100p $&stop 0 400p
set tran_plot = $curplot

* A failed measure keeps the 1 kV marker, which then fails the check.
setplot const
foreach phase 1 2
  let tran_now = vector(held + 3) * 0 + 1e3
  let read = read_ph$phase
  let index = 0
  while index < held + 3
    set k = $&index
    let slot = index + 1
    set n = $&slot
    if index < held
      set node = $nodes[$n]
    else
      let extra_slot = slot - held
      set e = $&extra_slot
      set node = $extra[$e]
    end
    setplot $tran_plot
    let level = 1e3
    meas tran level find v($node) at=$&read
    setplot const
    let tran_now[$k] = {$tran_plot}.level
    let index = index + 1
  end
  let tran_ph$phase = tran_now
end
setplot $tran_plot
let supply = 0
meas tran supply find v(vdd) at=$&read_ph2
setplot const
let supply = {$tran_plot}.supply
destroy $tran_plot
setplot const

* op_delta stays at its failing value unless every node was compared
let op_worst = 0
let out_worst = 0
let op_count = 0
let sampled = -1
let amplifier = -1

* ----------------------------------------------------------------------------
* Configurations
* ----------------------------------------------------------------------------

alter vstart dc = 0

foreach phase 1 2
  let tran_now = tran_ph$phase

  * clocks to DC at the phase's levels
  if $phase = 2
    alter vph1 dc = 0
    alter vph1e dc = 0
    alter vph2 dc = supply
  else
    alter vph1 dc = supply
    alter vph1e dc = supply
    alter vph2 dc = 0
  end

  * holds at the transient values
  let index = 0
  while index < held
    let slot = index + 1
    set n = $&slot
    set hold = $holds[$n]
    alter r.{$hold}.rhold resistance = 1e6
    if index < tracked
      alter v.{$hold}.vlevel dc = tran_now[index]
    else
      alter v.{$hold}.vhold dc = tran_now[index]
    end
    let index = index + 1
  end
  alter v.xhtopp.vsense dc = tran_now[held]
  alter v.xhtopn.vsense dc = tran_now[held + 1]
  alter v.xhcmctl.vsense dc = (tran_now[held] + tran_now[held + 1]) / 2
  alter vchokep dc = tran_now[held]
  alter vchoken dc = tran_now[held + 1]
  alter rchokep resistance = 1
  alter rchoken resistance = 1

  * VCMI held at its transient value, then the hold's current alone
  alter vcmihold dc = tran_now[held + 2]
  alter rcmihold resistance = 1
  alter icmihold dc = 0
  op
  let hold_current = i(vcmihold)
  set hold_plot = $curplot
  setplot const
  let vcmi_current = {$hold_plot}.hold_current
  destroy $hold_plot
  setplot const
  alter rcmihold resistance = 1e15
  alter icmihold dc = vcmi_current
  echo "vcmi_hold ph$phase $&vcmi_current"

  * operating point against the transient
  op
  set op_plot = $curplot
  setplot const
  let index = 0
  while index < held + 3
    let slot = index + 1
    set n = $&slot
    if index < held
      set node = $nodes[$n]
    else
      let extra_slot = slot - held
      set e = $&extra_slot
      set node = $extra[$e]
    end
    let value = {$op_plot}.$node
    let tran_value = tran_now[index]
    let delta = abs(value - tran_value) * 1e3
    let output = 0
    if index = held
      let output = 1
    end
    if index = held + 1
      let output = 1
    end
    if output = 0
      if delta > op_worst
        let op_worst = delta
      end
    else
      if delta > out_worst
        let out_worst = delta
      end
    end
    let op_count = op_count + 1
    echo "op_row ph$phase $node $&tran_value $&value"
    let index = index + 1
  end
  destroy $op_plot
  setplot const

  * noise
  alter vinp acmag = 1
  if $phase = 1
    noise v(sampled) vinp dec 20 1meg 100g 1
  else
    noise v(outp, outn) vinp dec 20 1k 100g 1
  end
  alter vinp acmag = 0
  set noise_plot = $curplot
  if $phase = 1
    print all > noise_sampled.txt
  else
    print all > noise_amplifier.txt
  end
  let total = onoise_total
  setplot const
  if $phase = 1
    let sampled = {$noise_plot}.total * 1e6
  else
    let amplifier = {$noise_plot}.total / 4 * 1e6
  end
  destroy $noise_plot
  setplot const
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if sampled > 0
  echo "sampled_uv_rms = $&sampled"
end
if amplifier > 0
  echo "amplifier_uv_rms = $&amplifier"
end
if sampled > 0
  if amplifier > 0
    let input = sqrt(sampled ^ 2 + amplifier ^ 2)
    echo "input_uv_rms = $&input"
  end
end
* op_delta covers the held nodes and VCMI; the outputs, which the chokes pin,
* are printed apart
let op_delta = 1e6
let op_output_delta = 1e6
if op_count = 2 * (held + 3)
  let op_delta = op_worst
  let op_output_delta = out_worst
end
echo "op_delta_mv = $&op_delta"
echo "op_output_delta_mv = $&op_output_delta"
.endc

.end
