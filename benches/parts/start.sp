* ============================================================================
* start.sp  settled start state of the stage at each corner
* ============================================================================

* The deck's control section sets start_hot from the probe's temperature and
* resets before its transient, because .param cannot read the temperature.
.param start_hot    = 0
.param start_corner = {vdd < 1.17 ? (start_hot ? 2 : 1) : (vdd > 1.23 ? 3 : 0)}
.func start(tt, ss_cold, ss_hot, ff_cold)
+ {start_corner == 1 ? ss_cold : (start_corner == 2 ? ss_hot : (start_corner == 3 ? ff_cold : tt))}

BTEMPERATURE TEMPERATURE_PROBE 0 V=temper

* ----------------------------------------------------------------------------
* Levels at the start of a period with zero residue
* ----------------------------------------------------------------------------

* Read at the end of 16 periods from the stage bench of the extracted core,
* each differential pair at its mean. Without them the bias comes up from
* 0 V and the output common mode rails for the first eight periods.

*                                        tt      ss_cold ss_hot  ff_cold
.ic v(IBIAS)                    = {start(0.3069, 0.3832, 0.3205, 0.2973)}
.ic v(XSTAGE.VCMI)              = {start(0.6079, 0.6862, 0.6298, 0.5923)}
.ic v(XSTAGE.VRST)              = {start(0.2051, 0.2041, 0.2141, 0.1973)}
.ic v(XSTAGE.XAMP.PBIAS)        = {start(0.6853, 0.5716, 0.6040, 0.7745)}
.ic v(XSTAGE.XAMP.NCAS)         = {start(0.5860, 0.6608, 0.6098, 0.5681)}
.ic v(XSTAGE.XAMP.PCAS)         = {start(0.5518, 0.4392, 0.4692, 0.6401)}
.ic v(XSTAGE.XAMP.VA)           = {start(0.3291, 0.3263, 0.3429, 0.3172)}
.ic v(XSTAGE.XAMP.VC)           = {start(1.0007, 0.9367, 0.9285, 1.0735)}
.ic v(XSTAGE.XAMP.VBCM)         = {start(0.7082, 0.5888, 0.6266, 0.7968)}

* amplifier stack and boosters
.ic v(XSTAGE.XAMP.AP)           = {start(0.3277, 0.3234, 0.3403, 0.3168)}
.ic v(XSTAGE.XAMP.AN)           = {start(0.3277, 0.3234, 0.3403, 0.3168)}
.ic v(XSTAGE.XAMP.CP)           = {start(1.0008, 0.9381, 0.9303, 1.0724)}
.ic v(XSTAGE.XAMP.CN)           = {start(1.0008, 0.9381, 0.9303, 1.0724)}
.ic v(XSTAGE.XAMP.GNP)          = {start(0.7592, 0.8347, 0.7969, 0.7284)}
.ic v(XSTAGE.XAMP.GNN)          = {start(0.7592, 0.8347, 0.7969, 0.7284)}
.ic v(XSTAGE.XAMP.GPP)          = {start(0.4776, 0.3391, 0.3818, 0.5757)}
.ic v(XSTAGE.XAMP.GPN)          = {start(0.4776, 0.3391, 0.3818, 0.5757)}

* outputs, top plates and CMFB control
.ic v(OUTP)                     = {start(0.5973, 0.5856, 0.5985, 0.5960)}
.ic v(OUTN)                     = {start(0.5973, 0.5856, 0.5985, 0.5960)}
.ic v(XSTAGE.TOPP)              = {start(0.6195, 0.6972, 0.6436, 0.5977)}
.ic v(XSTAGE.TOPN)              = {start(0.6195, 0.6972, 0.6436, 0.5977)}
.ic v(XSTAGE.XAMP.CMCTL)        = {start(0.7128, 0.5874, 0.6333, 0.7985)}

* CMFB banks, A leaving the outputs and B leaving VOCM and VBCM
.ic v(XSTAGE.XAMP.XCMFB.AOP)    = {start(0.5571, 0.5506, 0.5610, 0.5527)}
.ic v(XSTAGE.XAMP.XCMFB.AON)    = {start(0.5571, 0.5506, 0.5610, 0.5527)}
.ic v(XSTAGE.XAMP.XCMFB.ACP)    = {start(0.6739, 0.5465, 0.5946, 0.7604)}
.ic v(XSTAGE.XAMP.XCMFB.ACN)    = {start(0.6739, 0.5465, 0.5946, 0.7604)}
.ic v(XSTAGE.XAMP.XCMFB.BOP)    = {start(0.5878, 0.5922, 0.5907, 0.5838)}
.ic v(XSTAGE.XAMP.XCMFB.BON)    = {start(0.5878, 0.5922, 0.5907, 0.5838)}
.ic v(XSTAGE.XAMP.XCMFB.BCP)    = {start(0.6969, 0.5794, 0.6164, 0.7838)}
.ic v(XSTAGE.XAMP.XCMFB.BCN)    = {start(0.6969, 0.5794, 0.6164, 0.7838)}
