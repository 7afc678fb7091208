stage bench: 32 DC levels through sampling, comparison and amplification
* ============================================================================
* stage.sp  whole-stage codes, residues and power
* ============================================================================

.include $ROOT/ip/amp.spice
.include $ROOT/ip/flash.spice
.include $ROOT/ip/stage.spice
.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/start.sp
.include $ROOT/benches/parts/stage_sources.sp

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

XSUPPLY   VDD  0 bench_supply
XREFS     VREFP VREFN VCM IBIAS VDD 0 bench_refs
XSTAGE    INP INN VREFP VREFN VCM IBIAS PH1 PH1E PH2 OUTP OUTN D2 D1 D0 VDD 0 stage

* next stage, on its own supply so that its power is not counted
XSUPPLY_NEXT VDD_NEXT 0 bench_supply
XCLK_NEXT PH1 PH1E PH2 NP1 NP1B NP1E NP1EB NP2 NP2B NLAT NFRZ NFRZB VDD_NEXT 0 clocks
XLOAD     OUTP OUTN VCM NP2 NP2B VDD_NEXT 0 nextload

CD2 D2 0 5f
CD1 D1 0 5f
CD0 D0 0 5f

* Nodes reached only through open switches get a 1 Tohm path, so the
* operating point exists.
.options rshunt=1e12

* Truncation tolerance raised from 7 to 20 and a largest step of 400 ps, to
* save CPU time. With the default tolerance and 100 ps the bench read the
* residue error 0.015 mV and repeat_level 0.007 mV higher at ss_hot, and
* both within 0.003 mV at ff_cold; output common mode within 0.01 mV.
.options trtol=20

.save v(OUTP) v(OUTN) v(D2) v(D1) v(D0) v(VDD) i(v.xsupply.vsupply) v(TEMPERATURE_PROBE)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The warm-up converts the last level (290.625 mV), so conversion 1 follows the
* same full-scale residue as its repeat in conversion 33 and the two differ
* only by what the warm-up has left unsettled. After a zero residue the first
* conversion settles from half the step and read 0.32 mV apart at ss_cold.
.control
* start state of this corner
tran 1p 1p 0 1p uic
if v(temperature_probe)[0] > 25
  alterparam start_hot = 1
  reset
end

* The run starts from the operating point with the nodes of start.sp held at
* their levels. With uic the kit's cap_cmim, whose plate sits behind 55 mohm
* to an internal node at 0 V, pulls every plate node off its .ic value at
* t = 0, and the nodes on transistors alone take their first solution
* instead: PBIAS then starts near VDD and the outputs at the rail.
tran 100p $&clock_stop 0 400p

let supply_power = -v(vdd) * i(v.xsupply.vsupply)
let index = 1
while index <= clock_count
  set n = $&index
  let read = clock_fall_$n - 0.3e-9
  let level = clock_level_$n
  meas tran bit2 find v(d2) at=$&read
  meas tran bit1 find v(d1) at=$&read
  meas tran bit0 find v(d0) at=$&read
  meas tran out_p find v(outp) at=$&read
  meas tran out_n find v(outn) at=$&read
  echo "stage_row $n $&level $&bit2 $&bit1 $&bit0 $&out_p $&out_n"
  let index = index + 1
end

let first = clock_start_1
let last = clock_fall_$&clock_count + 1e-9
meas tran supply_level find v(vdd) at=$&first
meas tran power avg supply_power from=$&first to=$&last
echo "stage_vdd $&supply_level"
let power_mw = power * 1000
echo "power_mw = $&power_mw"
.endc

.end
