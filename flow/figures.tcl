# ============================================================================
# figures.tcl  flow figures from the ORFS logs
# ============================================================================

namespace eval flow {}

# Last capture of a pattern; a missing file or line is an error
proc flow::last_match {path pattern} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no line matching {$pattern} in $path"
    }
    return [lindex $matches end]
}

# Detailed routing repeats its count after each pass and each antenna
# repair, so the last count is the routed design's.
proc flow::figures {logs} {
    set route [file join $logs 5_2_route.log]
    set json  [file join $logs 6_report.json]

    dict set result route_violations \
        [last_match $route {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$}]
    dict set result antenna_violations \
        [last_match $route {ANT-0002\] Found (\d+) net violations\.?\s*$}]
    dict set result setup_slack_ns \
        [last_match $json {"finish__timing__setup__ws":\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*,?\s*$}]
    dict set result hold_slack_ns \
        [last_match $json {"finish__timing__hold__ws":\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*,?\s*$}]

    dict for {name value} $result {
        if {![string is double -strict $value]} {
            error "$name reads '$value'"
        }
    }
    return $result
}
