# ============================================================================
# noise_probe.test  known answer of the sampled-charge probe
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root tests cases sampled_charge.sp]

# Both totals of the deck, charge probe first. A run that prints fewer than
# two totals is an error.
proc probe_totals {deck} {
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck"
    }
    set totals [regexp -all -inline {onoise_total = (\S+)} $output]
    if {[llength $totals] != 4} {
        error "noise probe deck printed [expr {[llength $totals] / 2}] totals"
    }
    return [list [lindex $totals 1] [lindex $totals 3]]
}

set kelvin [expr {85 + 273.15}]
set exact [expr {sqrt(1.380649e-23 * $kelvin * (432e-15 + 125e-15)) / 432e-15}]

test probe-charge {the charge probe reads kT (Cs + Cg) / Cs^2} -body {
    lassign [probe_totals $deck] charge voltage
    expr {abs($charge / $exact - 1.0) < 0.005}
} -result 1

test probe-voltage-low {the voltage across Cs alone reads at least 10 % low} -body {
    lassign [probe_totals $deck] charge voltage
    expr {$voltage < 0.9 * $exact}
} -result 1

test probe-missing {a deck that prints no totals fails} -body {
    set quiet [makeFile "quiet deck\nR1 A 0 1k\nV1 A 0 1\n.op\n.end" quiet.sp]
    probe_totals $quiet
} -cleanup {
    removeFile quiet.sp
} -returnCodes error -match glob -result {*printed 0 totals*}

test probe-broken {a deck that ngspice cannot run fails} -body {
    set broken [makeFile "broken deck\n.end" broken.sp]
    probe_totals $broken
} -cleanup {
    removeFile broken.sp
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
