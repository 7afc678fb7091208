# ============================================================================
# sinegen.tcl  writes the coherent sine levels for the SNDR bench
# ============================================================================
#
# tclsh scripts/sinegen.tcl OUTPUT AMPLITUDE_MV ?CYCLES?

source [file join [file dirname [info script]] spectrum.tcl]

measure::run {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: sinegen.tcl OUTPUT AMPLITUDE_MV ?CYCLES?"
    }
    lassign $argv output amplitude_mv cycles
    if {$cycles eq {}} {
        set cycles [spectrum::nyquist_cycles]
    }
    set levels [spectrum::sine $amplitude_mv $cycles]

    set channel [open $output w]
    foreach level $levels {
        puts $channel [format %.9f $level]
    }
    close $channel
    puts "sinegen: [llength $levels] levels, $cycles cycles, $amplitude_mv mV to $output"
}
