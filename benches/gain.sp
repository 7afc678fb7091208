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

* Truncation tolerance raised from 7 to 20 to save CPU time. At ss_hot the
* default tolerance read the gain 0.007 dB higher and the same drift to
* 0.0001 dB.
.options trtol=20

* The run starts in P1 (PH1 and PH1E high at t = 0), where every latch of
* the flash is held in reset, so that the operating point exists. Only the
* comparator top plates, the CMFB control and the next-stage plates float
* there. CMCTL and the bank capacitors are tied to VBCM and the top plates to
* VCMI in the operating point, and the ties let go in the first 0.2 ns, so
* every CMFB capacitor starts at its settled VOCM - VBCM at every corner.
* Fixed levels there (VBCM moves by 0.2 V over the corners) railed the
* outputs for several periods.
VSTART START 0 PWL(0 1 0.1n 1 0.2n 0)

.subckt gain_tie NODE REF START
BTIE NODE 0 I = V(START) * (V(NODE) - V(REF)) * 0.01
.ends gain_tie

XTTOPP  XSTAGE.TOPP            XSTAGE.VCMI      START gain_tie
XTTOPN  XSTAGE.TOPN            XSTAGE.VCMI      START gain_tie
XTCMCTL XSTAGE.XAMP.CMCTL      XSTAGE.XAMP.VBCM START gain_tie
XTACP   XSTAGE.XAMP.XCMFB.ACP  XSTAGE.XAMP.VBCM START gain_tie
XTACN   XSTAGE.XAMP.XCMFB.ACN  XSTAGE.XAMP.VBCM START gain_tie
XTBCP   XSTAGE.XAMP.XCMFB.BCP  XSTAGE.XAMP.VBCM START gain_tie
XTBCN   XSTAGE.XAMP.XCMFB.BCN  XSTAGE.XAMP.VBCM START gain_tie

* outputs at VCM, comparator top plates at VRST, next-stage plates at VCM
.ic v(OUTP)=0.6 v(OUTN)=0.6
.ic v(XSTAGE.XFLASH.XC1.TP)=0.2 v(XSTAGE.XFLASH.XC1.TN)=0.2
.ic v(XSTAGE.XFLASH.XC2.TP)=0.2 v(XSTAGE.XFLASH.XC2.TN)=0.2
.ic v(XSTAGE.XFLASH.XC3.TP)=0.2 v(XSTAGE.XFLASH.XC3.TN)=0.2
.ic v(XSTAGE.XFLASH.XC4.TP)=0.2 v(XSTAGE.XFLASH.XC4.TN)=0.2
.ic v(XSTAGE.XFLASH.XC5.TP)=0.2 v(XSTAGE.XFLASH.XC5.TN)=0.2
.ic v(XSTAGE.XFLASH.XC6.TP)=0.2 v(XSTAGE.XFLASH.XC6.TN)=0.2
.ic v(XLOAD.XLP.BU1)=0.6 v(XLOAD.XLP.BU2)=0.6 v(XLOAD.XLP.BU3)=0.6 v(XLOAD.XLP.BU4)=0.6
.ic v(XLOAD.XLN.BU1)=0.6 v(XLOAD.XLN.BU2)=0.6 v(XLOAD.XLN.BU3)=0.6 v(XLOAD.XLN.BU4)=0.6
.ic v(XLOAD.XLP.TOP)=0.6 v(XLOAD.XLN.TOP)=0.6
.save v(OUTP) v(OUTN) v(XSTAGE.TOPP) v(XSTAGE.TOPN)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The OTA input moves about 30 uV between neighbouring levels. Runs at tt with
* reltol 1e-6, 1e-5 and 1e-4 (vntol 1e-8) gave 84.998, 84.997 and 84.997 dB,
* while a period at 1e-6 costs four times the CPU time of one at 1e-4, so the
* bench keeps the stage's reltol and tightens vntol only. With steps of up
* to 10 ns in the holds, where nothing switches, and two warm-up periods the
* least gain read 84.88, 88.69, 76.60 and 90.99 dB at tt, ss_cold, ss_hot and
* ff_cold, against 84.87, 88.59, 76.60 and 90.98 dB with 1 ns steps and ten
* periods from fixed levels.
.control
option vntol=1e-8
tran 100p $&clock_stop 0 10n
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
