startup bench: supply ramp from zero with the clocks running
* ============================================================================
* startup.sp  residue recovery after a supply ramp
* ============================================================================

.include $ROOT/ip/amp.spice
.include $ROOT/ip/flash.spice
.include $ROOT/ip/stage.spice
.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/startup_sources.sp

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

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

* Truncation tolerance raised from 7 to 20 to save CPU time. At ss_hot the
* default tolerance read the same start-up time, 148.7 ns.
.options trtol=20
.save v(OUTP) v(OUTN)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The supply and the clock highs ramp from 0 V, so the run starts from zero
* with no initial conditions.
*
* The run ends 300 ns after the ramp, because the residue settled up to
* 149 ns after it (ss_cold and ss_hot) and the figure needs five reads
* inside its band after that.
.control
tran 100p $&clock_stop 0 1n
let vdiff = v(outp) - v(outn)
let ramp_end = clock_ramp_end * 1e9
echo "startup_ramp_end_ns $&ramp_end"

let index = 1
while index <= clock_count
  set n = $&index
  let read = clock_fall_$n - 0.3e-9
  let read_ns = read * 1e9
  meas tran startup_read find vdiff at=$&read
  echo "startup_row $&read_ns $&startup_read"
  let index = index + 1
end
.endc

.end
