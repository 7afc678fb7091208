loops bench: phase margin of the main, booster and common-mode loops
* ============================================================================
* loops.sp  loop gains of every feedback loop in the stage
* ============================================================================

.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/loops_circuit.sp
.include $ROOT/benches/parts/loops_sources.sp
.include $ROOT/benches/parts/loops_start.sp

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Each loop is broken with Tian's two-injection method: one AC run with the
* series voltage source, one with the shunt current source at the same node,
* combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The result stays exact with the
* capacitive loads on both sides of the break.
.control
set num_threads = 1

* corner of the starting guesses
tran 1p 1p 0 1p uic
if v(temperature_probe)[0] > 25
  alterparam start_hot = 1
  reset
end
destroy all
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

* loop breaks: sources to excite, both sides of the break, current read
set loop_name = ( main boost_n_p boost_n_n boost_p_p boost_p_n cm )
set loop_vp   = ( vmbp vbnp vbnn vbpp vbpn vcmb )
set loop_vn   = ( vmbn vbnp vbnn vbpp vbpn vcmb )
set loop_ip   = ( imbp ibnp ibnn ibpp ibpn icmb )
set loop_in   = ( imbn ibnp ibnn ibpp ibpn icmb )
set loop_rp   = ( inng gnp  gnn  gpp  gpn  cmg  )
set loop_rn   = ( inpg zero zero zero zero zero )
set loop_fp   = ( topp bnop bnon bpop bpon cmctl )
set loop_fn   = ( topn zero zero zero zero zero )
set loop_bn   = ( vmbn vzero vzero vzero vzero vzero )
let loop_inj  = vector(6) * 0 + 1
let loop_inj[0] = 2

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
let cm_pm_ph1 = 1e3
let cm_pm_ph2 = 1e3
let main_pm = 1e3
let boost_n_pm = 1e3
let boost_p_pm = 1e3
let main_fu = 0
let boost_n_fu = 0
let boost_p_fu = 0

* ----------------------------------------------------------------------------
* Configurations
* ----------------------------------------------------------------------------

alter vstart dc = 0

foreach phase 2 1
  let tran_now = tran_ph$phase

  * clocks to DC at the phase's levels
  if $phase = 2
    alter vph1 dc = 0
    alter vph1e dc = 0
    alter vph2 dc = supply
    set loops = ( 1 2 3 4 5 6 )
  else
    alter vph1 dc = supply
    alter vph1e dc = supply
    alter vph2 dc = 0
    set loops = ( 6 )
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
  let phase_out_worst = 0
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
      if delta > phase_out_worst
        let phase_out_worst = delta
      end
    end
    let op_count = op_count + 1
    echo "op_row ph$phase $node $&tran_value $&value"
    let index = index + 1
  end
  destroy $op_plot
  setplot const

  * loop gains
  foreach slot $loops
    set name = $loop_name[$slot]
    set vp = $loop_vp[$slot]
    set vn = $loop_vn[$slot]
    set ip = $loop_ip[$slot]
    set in = $loop_in[$slot]
    let inj = loop_inj[$slot - 1]

    * Every crossing lies between 25 and 210 MHz, the loop gains stay flat
    * below 100 kHz and under 0.01 above 10 GHz. At 20 points a decade the
    * least margin read up to 0.03 degrees lower than at 40 (boost_n at
    * ff_cold, 60.49 against 60.52), so the sweep keeps 20.
    alter $vp acmag = 1
    alter $vn acmag = 1
    ac dec 20 100k 10g
    set voltage_plot = $curplot
    let tv = -(v($loop_fp[$slot]) - v($loop_fn[$slot])) / (v($loop_rp[$slot]) - v($loop_rn[$slot]))
    alter $vp acmag = 0
    alter $vn acmag = 0

    alter $ip acmag = 1
    alter $in acmag = 1
    ac dec 20 100k 10g
    set current_plot = $curplot
    let ib = i($loop_vp[$slot]) - i($loop_bn[$slot])
    let ti = ib / (inj - ib)
    let tv = {$voltage_plot}.tv
    let gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_mag = mag(gain)
    let gain_phase = cph(gain) * 180 / pi
    let f = real(frequency)
    alter $ip acmag = 0
    alter $in acmag = 0

    * least margin over every unity crossing
    let margin = 1e3
    let unity = 0
    let points = length(gain_mag)
    let index = 0
    while index < points - 1
      let a = gain_mag[index]
      let b = gain_mag[index + 1]
      if (a - 1) * (b - 1) <= 0
        if a ne b
          let x = ln(a) / (ln(a) - ln(b))
          let phase_x = gain_phase[index] + x * (gain_phase[index + 1] - gain_phase[index])
          let pm = 180 + phase_x
          while pm > 180
            let pm = pm - 360
          end
          while pm <= -180
            let pm = pm + 360
          end
          if pm < margin
            let margin = pm
            let unity = f[index] * (f[index + 1] / f[index]) ^ x
          end
        end
      end
      let index = index + 1
    end
    let low_gain = db(gain_mag[0])
    setplot const
    let margin_$slot = {$current_plot}.margin
    let unity_$slot = {$current_plot}.unity
    let unity = unity_$slot
    let low_gain = {$current_plot}.low_gain
    let margin = margin_$slot
    echo "loop_row ph$phase $name $&low_gain $&unity $&margin"
    destroy $voltage_plot
    destroy $current_plot
    setplot const
  end

  * An operating point far from the transient's is another solution of the
  * stack, so its margins are left out, in case the chokes fail to pin it.
  if phase_out_worst > 20
    echo "ph$phase operating point puts the outputs $&phase_out_worst mV from the transient, margins left out"
  else
    if $phase = 2
      let main_pm = margin_1
      let boost_n_pm = min(margin_2, margin_3)
      let boost_p_pm = min(margin_4, margin_5)
      let cm_pm_ph2 = margin_6
      let main_fu = unity_1
      let boost_n_fu = min(unity_2, unity_3)
      let boost_p_fu = min(unity_4, unity_5)
    else
      let cm_pm_ph1 = margin_6
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A margin of 1e3 means no unity crossing or no run, so the figure is left out.
if main_pm < 999
  echo "main_pm_deg = $&main_pm"
end
if boost_n_pm < 999
  echo "boost_n_pm_deg = $&boost_n_pm"
end
if boost_p_pm < 999
  echo "boost_p_pm_deg = $&boost_p_pm"
end
* crossings in MHz; the boosters must stay above the main loop's beta fu
if main_fu > 0
  let main_fu_mhz = main_fu / 1e6
  let boost_n_fu_mhz = boost_n_fu / 1e6
  let boost_p_fu_mhz = boost_p_fu / 1e6
  echo "main_fu_mhz = $&main_fu_mhz"
  if min(boost_n_fu, boost_p_fu) > 0
    let boost_ratio = min(boost_n_fu, boost_p_fu) / main_fu
    echo "boost_n_fu_mhz = $&boost_n_fu_mhz"
    echo "boost_p_fu_mhz = $&boost_p_fu_mhz"
    echo "boost_ratio = $&boost_ratio"
  end
end
if cm_pm_ph1 < 999
  echo "cm_pm_ph1_deg = $&cm_pm_ph1"
end
if cm_pm_ph2 < 999
  echo "cm_pm_ph2_deg = $&cm_pm_ph2"
end
let cm_pm = min(cm_pm_ph1, cm_pm_ph2)
if max(cm_pm_ph1, cm_pm_ph2) < 999
  echo "cm_pm_deg = $&cm_pm"
end
* op_delta covers the held nodes and VCMI; the outputs, which the chokes pin
* to their transient levels, are printed apart as a check of the pin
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
