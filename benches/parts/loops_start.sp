* ============================================================================
* loops_start.sp  starting guesses of the amplifier stack per corner
* ============================================================================

* Same corner switch as start.sp; the deck sets start_hot from the probe.
.param start_hot    = 0
.param start_corner = {vdd < 1.17 ? (start_hot ? 2 : 1) : (vdd > 1.23 ? 3 : 0)}
.func start(tt, ss_cold, ss_hot, ff_cold)
+ {start_corner == 1 ? ss_cold : (start_corner == 2 ? ss_hot : (start_corner == 3 ? ff_cold : tt))}

BTEMPERATURE TEMPERATURE_PROBE 0 V=temper

* Levels of start.sp. The P1 operating point at ss_cold found a second
* solution with the NMOS-cascode booster railed from these guesses too, so
* the deck also pins the outputs in P1.
*                          tt      ss_cold ss_hot  ff_cold
.nodeset v(AP)   = {start(0.3277, 0.3234, 0.3403, 0.3168)}
.nodeset v(AN)   = {start(0.3277, 0.3234, 0.3403, 0.3168)}
.nodeset v(CP)   = {start(1.0008, 0.9381, 0.9303, 1.0724)}
.nodeset v(CN)   = {start(1.0008, 0.9381, 0.9303, 1.0724)}
.nodeset v(GNP)  = {start(0.7592, 0.8347, 0.7969, 0.7284)}
.nodeset v(GNN)  = {start(0.7592, 0.8347, 0.7969, 0.7284)}
.nodeset v(GPP)  = {start(0.4776, 0.3391, 0.3818, 0.5757)}
.nodeset v(GPN)  = {start(0.4776, 0.3391, 0.3818, 0.5757)}
.nodeset v(OUTP) = {start(0.5973, 0.5856, 0.5985, 0.5960)}
.nodeset v(OUTN) = {start(0.5973, 0.5856, 0.5985, 0.5960)}
