# ============================================================================
# sndr_run.test  parameter file, compile, simulation and output checks
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sndr_run.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts sndr_run.tcl]

# Ideal stage and saturating 8-bit backend, as the bench prints them
proc bench_output {amplitude_mv} {
    set lines [list "VCD info: none" "sndr_cycles 509"]
    set n 0
    foreach level [spectrum::sine $amplitude_mv 509] {
        set d [measure::ideal_code $level]
        set residue [measure::ideal_residue_mv $level $d]
        set b [expr {min(255, max(0, int(floor(($residue + 300.0) * 256.0 / 600.0))))}]
        lappend lines "sndr_code $n $d $b"
        incr n
    }
    lappend lines "model/sndr_tb.sv:62: \$finish called at 1000 (1ps)"
    return [join $lines \n]
}

proc with_sources {sources body} {
    set saved $::sndr_run::sources
    set ::sndr_run::sources $sources
    set status [catch {uplevel 1 $body} result]
    set ::sndr_run::sources $saved
    return -code $status $result
}

proc scratch_folder {} {
    set folder [file join $::root build tests sndr_run]
    file mkdir $folder
    return $folder
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test params-none {no argument runs the design values} -body {
    sndr_run::params_path {}
} -result {}

test params-file {a readable file is taken by its full path} -body {
    sndr_run::params_path [list [file join $cases sndr_short.sv]]
} -result [file join $cases sndr_short.sv]

test params-missing {a parameter file that does not exist fails} -body {
    sndr_run::params_path [list [file join $cases no_such.params]]
} -returnCodes error -result "no parameter file at [file join $cases no_such.params]"

test params-folder {a folder is no parameter file} -body {
    sndr_run::params_path [list $cases]
} -returnCodes error -result "no parameter file at $cases"

test params-two {two arguments fail} -body {
    sndr_run::params_path {a.params b.params}
} -returnCodes error -result {usage: sndr_run.tcl ?PARAMS_FILE?}

test work-folder-signoff {inside a signoff run the work folder is under SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [scratch_folder]
} -body {
    string equal [sndr_run::work_folder] [file join $::env(SIGNOFF_DIR) sndr]
} -cleanup {
    file delete -force $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

test figures-ideal {ideal stages give the SNDR of the spectrum analysis} -body {
    set result [sndr_run::figures [bench_output 290.0]]
    expr {abs([dict get $result sndr_db] - (61.96 + 20.0 * log10(290.0 / 300.0))) < 0.5}
} -result 1

test figures-lower {a smaller sine gives a lower SNDR, by its level} -body {
    set full [dict get [sndr_run::figures [bench_output 290.0]] sndr_db]
    set half [dict get [sndr_run::figures [bench_output 145.0]] sndr_db]
    expr {abs($full - $half - 6.02) < 1.0}
} -result 1

test figures-fatal {a fatal line fails even with a whole record} -body {
    sndr_run::figures "[bench_output 290.0]\nFATAL: model/stage_model.sv:40: unknown parameter"
} -returnCodes error -result {simulation reported: FATAL: model/stage_model.sv:40: unknown parameter}

test figures-vvp-error {a runtime error that leaves the exit status at 0 fails} -body {
    sndr_run::figures "VVP ERROR: %cmp/u operand width mismatch\n[bench_output 290.0]"
} -returnCodes error -match glob -result {simulation reported: VVP ERROR*}

test figures-garbled {a garbled code line fails} -body {
    sndr_run::figures [string map {"sndr_code 40 " "sndr_code 40 nan "} [bench_output 290.0]]
} -returnCodes error -match glob -result {sndr_code line has*}

test figures-short {a record one sample short fails} -body {
    sndr_run::figures [string map {"sndr_code 1023 " "sndr_cod 1023 "} [bench_output 290.0]]
} -returnCodes error -result {record has 1023 samples, expected 1024}

test figures-empty {empty output fails} -body {
    sndr_run::figures {}
} -returnCodes error -result {expected one sndr_cycles line, found 0}

# ----------------------------------------------------------------------------
# Compile and simulation
# ----------------------------------------------------------------------------

test compile-missing {a missing source fails before Icarus runs} -body {
    with_sources {tests/cases/no_such.sv} {sndr_run::compile [scratch_folder]}
} -returnCodes error -result "missing source [file join $root tests cases no_such.sv]"

test compile-garbled {a source that Icarus refuses fails} -body {
    with_sources {tests/cases/sndr_garbled.sv} {sndr_run::compile [scratch_folder]}
} -returnCodes error -match glob -result {iverilog failed:*syntax error*}

test simulate-fatal {a simulation that ends in a fatal error fails} -body {
    set image [with_sources {tests/cases/sndr_fatal.sv} {sndr_run::compile [scratch_folder]}]
    sndr_run::simulate $image {} 509
} -returnCodes error -match glob -result {vvp failed:*parameter file unreadable*}

test simulate-short {a simulation that stops early gives no figure} -body {
    set image [with_sources {tests/cases/sndr_short.sv} {sndr_run::compile [scratch_folder]}]
    sndr_run::figures [sndr_run::simulate $image {} 509]
} -returnCodes error -result {record has 10 samples, expected 1024}

test script-missing-params {the script exits non-zero without its parameter file} -body {
    list [catch {exec tclsh $script [file join $cases no_such.params] 2>@1} output] \
        [string match "*no parameter file*" $output]
} -result {1 1}

test script-usage {the script exits non-zero with two arguments} -body {
    list [catch {exec tclsh $script a.params b.params 2>@1} output] [string match "*usage*" $output]
} -result {1 1}

file delete -force [file join $root build tests sndr_run]
cleanupTests
