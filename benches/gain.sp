gain bench: OTA input across the residue range with PH2 held
* ============================================================================
* gain.sp  OTA gain from long amplification holds
* ============================================================================

.include $ROOT/ip/amp.spice
.include $ROOT/ip/flash.spice
.include $ROOT/ip/stage.spice
.include $ROOT/benches/parts/refs.sp
.include $ROOT/benches/parts/load.sp
.include $ROOT/benches/parts/gain_sources.sp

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

* Truncation tolerance raised from 7 to 20 to save a quarter of the CPU time;
* the settle bench at ss_hot read 0.152 mV at both settings.
.options trtol=20
* outputs at VCM, top plates at VCMI, CMFB control at its settled level
.ic v(OUTP)=0.6 v(OUTN)=0.6 v(XSTAGE.TOPP)=0.60 v(XSTAGE.TOPN)=0.60 v(XSTAGE.XAMP.CMCTL)=0.71
* CMFB banks at VOCM and VBCM, and VBCM itself, whose 10 uA would take some
* 200 ns to charge the load gates from 0 V
.ic v(XSTAGE.XAMP.VBCM)=0.70
.ic v(XSTAGE.XAMP.XCMFB.AOP)=0.6 v(XSTAGE.XAMP.XCMFB.AON)=0.6 v(XSTAGE.XAMP.XCMFB.BOP)=0.6 v(XSTAGE.XAMP.XCMFB.BON)=0.6
.ic v(XSTAGE.XAMP.XCMFB.ACP)=0.71 v(XSTAGE.XAMP.XCMFB.ACN)=0.71 v(XSTAGE.XAMP.XCMFB.BCP)=0.71 v(XSTAGE.XAMP.XCMFB.BCN)=0.71
.save v(OUTP) v(OUTN) v(XSTAGE.TOPP) v(XSTAGE.TOPN)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The OTA input moves about 30 uV between neighbouring levels. Runs at tt with
* reltol 1e-6, 1e-5 and 1e-4 (vntol 1e-8) gave 84.998, 84.997 and 84.997 dB,
* while a period at 1e-6 costs four times the CPU time of one at 1e-4, so the
* bench keeps the stage's reltol and tightens vntol only. The operating point does not
* converge, so the run starts from the initial conditions above (uic) and
* the warm-up brings up the rest.
.control
option vntol=1e-8
tran 100p $&clock_stop 0 1n uic
let vout = v(outp) - v(outn)
let vin = v(xstage.topn) - v(xstage.topp)

let index = 1
while index <= clock_count
  set n = $&index
  let rise = clock_rise_$n
  foreach after 200 400
    let at = rise + $after * 1e-9
    meas tran gain_out find vout at=$&at
    meas tran gain_in find vin at=$&at
    echo "gain_point $after $&gain_out $&gain_in"
  end
  let index = index + 1
end

.endc

.end
