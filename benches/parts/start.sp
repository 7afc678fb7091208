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
.ic v(IBIAS)                    = {start(0.3068, 0.3831, 0.3204, 0.2973)}
.ic v(XSTAGE.VCMI)              = {start(0.6084, 0.6869, 0.6308, 0.5922)}
.ic v(XSTAGE.VRST)              = {start(0.2051, 0.2040, 0.2141, 0.1974)}
.ic v(XSTAGE.XAMP.PBIAS)        = {start(0.6853, 0.5715, 0.6039, 0.7745)}
.ic v(XSTAGE.XAMP.NCAS)         = {start(0.5862, 0.6608, 0.6098, 0.5684)}
.ic v(XSTAGE.XAMP.PCAS)         = {start(0.5517, 0.4390, 0.4688, 0.6402)}
.ic v(XSTAGE.XAMP.VA)           = {start(0.3287, 0.3255, 0.3424, 0.3170)}
.ic v(XSTAGE.XAMP.VC)           = {start(1.0009, 0.9366, 0.9285, 1.0736)}
.ic v(XSTAGE.XAMP.VBCM)         = {start(0.7081, 0.5887, 0.6264, 0.7966)}

* amplifier stack and boosters
.ic v(XSTAGE.XAMP.AP)           = {start(0.3270, 0.3218, 0.3395, 0.3157)}
.ic v(XSTAGE.XAMP.AN)           = {start(0.3270, 0.3218, 0.3395, 0.3157)}
.ic v(XSTAGE.XAMP.CP)           = {start(1.0006, 0.9380, 0.9302, 1.0722)}
.ic v(XSTAGE.XAMP.CN)           = {start(1.0006, 0.9380, 0.9302, 1.0722)}
.ic v(XSTAGE.XAMP.GNP)          = {start(0.7567, 0.8315, 0.7941, 0.7258)}
.ic v(XSTAGE.XAMP.GNN)          = {start(0.7567, 0.8315, 0.7941, 0.7258)}
.ic v(XSTAGE.XAMP.GPP)          = {start(0.4778, 0.3392, 0.3821, 0.5758)}
.ic v(XSTAGE.XAMP.GPN)          = {start(0.4778, 0.3392, 0.3821, 0.5758)}

* outputs, top plates and CMFB control
.ic v(OUTP)                     = {start(0.5992, 0.5878, 0.6011, 0.5960)}
.ic v(OUTN)                     = {start(0.5992, 0.5878, 0.6011, 0.5960)}
.ic v(XSTAGE.TOPP)              = {start(0.6047, 0.6871, 0.6296, 0.5842)}
.ic v(XSTAGE.TOPN)              = {start(0.6047, 0.6871, 0.6296, 0.5842)}
.ic v(XSTAGE.XAMP.CMCTL)        = {start(0.7141, 0.5884, 0.6349, 0.7995)}

* CMFB banks, A leaving the outputs and B leaving VOCM and VBCM
.ic v(XSTAGE.XAMP.XCMFB.AOP)    = {start(0.5623, 0.5537, 0.5655, 0.5584)}
.ic v(XSTAGE.XAMP.XCMFB.AON)    = {start(0.5623, 0.5537, 0.5655, 0.5584)}
.ic v(XSTAGE.XAMP.XCMFB.ACP)    = {start(0.6765, 0.5482, 0.5973, 0.7628)}
.ic v(XSTAGE.XAMP.XCMFB.ACN)    = {start(0.6765, 0.5482, 0.5973, 0.7628)}
.ic v(XSTAGE.XAMP.XCMFB.BOP)    = {start(0.5880, 0.5927, 0.5911, 0.5840)}
.ic v(XSTAGE.XAMP.XCMFB.BON)    = {start(0.5880, 0.5927, 0.5911, 0.5840)}
.ic v(XSTAGE.XAMP.XCMFB.BCP)    = {start(0.6968, 0.5797, 0.6166, 0.7838)}
.ic v(XSTAGE.XAMP.XCMFB.BCN)    = {start(0.6968, 0.5797, 0.6166, 0.7838)}
