# ============================================================================
# post.tcl  prints a bench's figures from its run log
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

set figures {
    stage      {residue_error_mv code_errors repeat_delta_mv cm_error_mv}
    settle     {error_mv error_11p2_mv error_11p7_mv error_12p2_mv}
    gain       {dc_gain_db gain_400_db gain_drift_db}
    thresholds {error_mv error_1_mv error_2_mv error_3_mv error_4_mv error_5_mv error_6_mv}
    startup    {settle_ns settled_at_ns final_mv}
    noise      {}
}

measure::run {
    set bench [lindex $argv 0]
    if {[llength $argv] != 1 || ![dict exists $figures $bench]} {
        error "usage: post.tcl [join [dict keys $figures] |]"
    }
    if {$bench eq "noise"} {
        set folder [file dirname [measure::log_path]]
        set sampled [measure::read_text [file join $folder noise_sampled.txt]]
        set amplifier [measure::read_text [file join $folder noise_amplifier.txt]]
        puts [measure::noise_report [measure::noise $sampled $amplifier]]
    } else {
        set result [measure::$bench [measure::read_text [measure::log_path]]]
        if {$bench eq "stage"} {
            puts [measure::stage_report $result]
        } else {
            measure::print_figures $result [dict get $figures $bench]
        }
    }
}
