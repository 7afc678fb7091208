# ============================================================================
# results.test  datasheet results table
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results.tcl]
set cases [file join $root tests cases]

proc table_of {name} {
    lassign [results::values [file join $::cases $name]] order table
    set limits [dict create threshold {bound {<= 25} stretch 0} phase_margin {bound {>= 60} stretch 0}]
    return [results::table $order $table $limits "a test run"]
}

test results-1 {corner figures land in their columns} -body {
    set text [table_of results_run.csv]
    string first "   * - settling\n     -\n     - mV\n     - extracted\n     - 0.007\n     - 0.102\n     -\n     -\n" $text
} -match regexp -result {^[1-9][0-9]*$}

test results-2 {a sampled row against a max shows its largest sample} -body {
    string match "*22.55 (worst of 3)*" [table_of results_run.csv]
} -result 1

test results-3 {a sampled row against a min shows its least sample} -body {
    set cells [results::cells {{tt sample 1} {64.0 deg} {tt sample 2} {61.5 deg} {tt sample 3} {63.0 deg}} {>= 60}]
    dict get $cells tt
} -result {61.50 (worst of 3)}

test results-4 {a garbled value stops the table} -body {
    table_of results_garbled.csv
} -returnCodes error -match glob -result {*cannot read*about 0.1*}

test results-5 {a missing file stops the table} -body {
    table_of no_such_run.csv
} -returnCodes error -match glob -result {*no_such_run.csv*}

test results-6 {an unknown place stops the table} -body {
    results::cells {{sf_hot} {1.0 mV}} {<= 2}
} -returnCodes error -result {unknown place 'sf_hot'}

test results-7 {comparator and model rows name their view} -body {
    list [results::view threshold] [results::view sndr] [results::view settling]
} -result {schematic model extracted}

cleanupTests
