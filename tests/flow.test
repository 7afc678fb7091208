# ============================================================================
# flow.test  flow figures read from ORFS logs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    return [flow::figures [file join $::cases $name]]
}

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

test flow-routed {the last route count is taken, not the first} -body {
    figures_of flow_routed
} -result {route_violations 0 antenna_violations 0 setup_slack_ns 11.7921 hold_slack_ns 0.14064}

test flow-repaired {a later pass with more violations is taken as well} -body {
    set figures [figures_of flow_repaired]
    list [dict get $figures route_violations] [dict get $figures antenna_violations]
} -result {1 0}

test flow-negative-slack {negative slacks keep their sign and exponent} -body {
    set figures [figures_of flow_repaired]
    list [dict get $figures setup_slack_ns] [expr {[dict get $figures hold_slack_ns] * 1000}]
} -result {-0.25 -15.0}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test flow-unrouted {a route log without a final count fails} -body {
    figures_of flow_unrouted
} -returnCodes error -match glob -result {no line matching*5_2_route.log}

test flow-no-report {a missing metrics report fails} -body {
    figures_of flow_absent
} -returnCodes error -match glob -result {missing report*}

test flow-garbled {a slack that is not a number fails} -body {
    figures_of flow_garbled
} -returnCodes error -match glob -result {no line matching*finish__timing__setup__ws*}

cleanupTests
