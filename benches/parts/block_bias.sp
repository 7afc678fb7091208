* ============================================================================
* block_bias.sp  bias levels for the booster block benches
* ============================================================================

* The same unit devices and level resistors as the OTA's bias section, fed
* with the 20 uA reference, so the booster sees its own bias over corners.
.subckt block_bias IBIAS PBIAS NCAS PCAS VDD VSS
IREF  VDD   IBIAS 20u
XMNB  IBIAS IBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMNPB PBIAS IBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMPB  PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMPN  NCAS  PBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XRN   NCAS  NX    VSS rppd w=0.5u l=14.6u
XMNX  NX    NX    VSS VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMNP  PCAS  IBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XRP   PX    PCAS  VSS rppd w=0.5u l=14.6u
XMPX  PX    PX    VDD VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends block_bias
