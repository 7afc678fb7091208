* ============================================================================
* reset_bias.sp  comparator reset level from the OTA's bias
* ============================================================================

* The reference units and the reset branch of the OTA's bias section, with
* the same sizes, so VRST follows the amplifier's bias over corners and
* mismatch. The rest of the OTA carries no current into VRST.
.subckt reset_bias IBIAS VRST VDD VSS
XMNB  IBIAS IBIAS VSS  VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ NMOS bias unit, as in the OTA
XMNPB PBIAS IBIAS VSS  VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ NMOS unit into the PMOS unit
XMPB  PBIAS PBIAS VDD  VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ PMOS unit, 1 uA/um
XMPRS VRST  PBIAS VDD  VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u    $ half unit, about 12 uA
XRRS  VRST  VSS   VSS  rppd w=0.5u l=32u                                                       $ 16.5 kohm, 0.2 V
XCRS1 VRST  VSS   cap_cmim w=20u l=20u                                                         $ 0.6 pF takes the top-plate reset charge
XCRS2 VRST  VSS   cap_cmim w=20u l=20u                                                         $ second 0.6 pF
CRW   VRST  VSS   40f                                                                          $ wiring of VRST in the extracted OTA
.ends reset_bias
