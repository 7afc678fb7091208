# ============================================================================
# sndr_run.tcl  SNDR of the stage model in Icarus
# ============================================================================
#
# tclsh scripts/sndr_run.tcl ?PARAMS_FILE?

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval sndr_run {
    variable root           [file dirname [file dirname [file normalize [info script]]]]
    variable sources        {model/stage_model.sv model/sndr_tb.sv}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Inside a signoff bench everything goes to its own folder, so nothing is
# written into the source tree.
proc sndr_run::work_folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        set folder [file join $::env(SIGNOFF_DIR) sndr]
    } else {
        set folder [file join $root build sndr]
    }
    file mkdir $folder
    return $folder
}

proc sndr_run::params_path {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: sndr_run.tcl ?PARAMS_FILE?"
    }
    if {[llength $arguments] == 0} {
        return {}
    }
    set path [file normalize [lindex $arguments 0]]
    if {![file isfile $path] || ![file readable $path]} {
        error "no parameter file at $path"
    }
    return $path
}

proc sndr_run::compile {folder} {
    variable root
    variable sources
    set files [lmap source $sources {file join $root $source}]
    foreach path $files {
        if {![file readable $path]} {
            error "missing source $path"
        }
    }
    set image [file join $folder sndr.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} output]} {
        error "iverilog failed: $output"
    }
    return $image
}

proc sndr_run::simulate {image params cycles} {
    set plusargs [list +sndr_cycles=$cycles]
    if {$params ne {}} {
        lappend plusargs +model_params=$params
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# vvp reports some runtime errors and still exits with 0, so its output is
# searched as well as its exit status.
proc sndr_run::check_output {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(FATAL|ERROR|VVP ERROR|Error)\M} $line]} {
            error "simulation reported: $line"
        }
    }
}

proc sndr_run::figures {text} {
    check_output $text
    return [spectrum::model_sndr $text]
}

proc sndr_run::main {arguments} {
    set params [params_path $arguments]
    set folder [work_folder]
    set image [compile $folder]
    set cycles [spectrum::nyquist_cycles]

    if {$params eq {}} {
        puts "sndr: stage model with design values"
    } else {
        puts "sndr: stage model with the parameters of $params"
    }
    set text [simulate $image $params $cycles]
    set channel [open [file join $folder sndr.log] w]
    puts -nonewline $channel $text
    close $channel
    set result [figures $text]
    puts [measure::format_figure sndr_db [dict get $result sndr_db]]
    puts [measure::format_figure sfdr_db [dict get $result sfdr_db]]
    puts [measure::format_figure enob_bits [dict get $result enob_bits]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::run {
        sndr_run::main $argv
    }
}
