# ============================================================================
# corners.tcl  worst slack of the routed logic at each corner
# ============================================================================

set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -corner $corner -max]]
    puts [format "hold_slack_%s_ns = %.3f"  $corner [worst_slack -corner $corner -min]]
}
