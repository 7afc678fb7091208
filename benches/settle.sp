settle bench: full-scale residue steps against the held residue
* ============================================================================
* settle.sp  residue settling after full-scale steps
* ============================================================================

.include $ROOT/ip/amp.spice
.include $ROOT/ip/flash.spice
.include $ROOT/ip/stage.spice
.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/start.sp
.include $ROOT/benches/parts/settle_sources.sp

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

* Default truncation tolerance and a largest step of 100 ps. At ss_hot a
* 50 ps step read the settling error 0.001 mV higher (0.146 mV).
.save v(OUTP) v(OUTN) v(TEMPERATURE_PROBE)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Conversions 2 (+FS) and 4 (-FS) each follow the opposite full-scale residue
* and hold PH2 for 100.3 ns. Every settling read comes before the nominal PH2
* fall, where the held run is still the same as the normal one, so the one
* transient carries both.
*
* The reference is read 100 ns after PH2 rises. At ss_hot the held residue
* moved by 2 uV from 75 to 200 ns after the rise and not at all from 100 ns
* on, against the 32 uV left between the settling error and its row.
.control
* start state of this corner
tran 1p 1p 0 1p uic
if v(temperature_probe)[0] > 25
  alterparam start_hot = 1
  reset
end

* The run starts from the operating point with the nodes of start.sp held
* at their levels, as the stage bench does. The clocks start with PH1 and
* PH1E high, so that the operating point charges the units as in P1; at
* ss_hot the figure then read 0.145 mV, and 0.144 mV after 30 warm-up
* periods that started with PH1 low.
tran 100p $&clock_stop 0 100p
let vdiff = v(outp) - v(outn)

foreach conversion 2 4
  if $conversion = 2
    set sign = 1
  else
    set sign = -1
  end
  let rise = clock_rise_$conversion
  foreach after 11.2 11.7 12.2 12.7
    let at = rise + $after * 1e-9
    meas tran settle_read find vdiff at=$&at
    echo "settle_row $sign $after $&settle_read"
  end
  let at = rise + 100e-9
  meas tran settle_held find vdiff at=$&at
  echo "settle_ref $sign $&settle_held"
end
.endc

.end
