# ============================================================================
# sndr.tcl  prints the SNDR figures of a model bench log
# ============================================================================
#
# tclsh scripts/sndr.tcl LOG

source [file join [file dirname [info script]] spectrum.tcl]

measure::run {
    if {[llength $argv] != 1} {
        error "usage: sndr.tcl LOG"
    }
    puts [spectrum::report [spectrum::model_sndr [measure::read_text [lindex $argv 0]]]]
}
