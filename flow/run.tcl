#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  ORFS flow of the correction logic and its figures
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME does not name the ORFS flow directory"
    exit 1
}

set logs    $work/logs/ihp-sg13g2/correction/base
set results $work/results/ihp-sg13g2/correction/base

# Last capture of a pattern; a missing file or line is an error
proc last_match {path pattern} {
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

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

file delete -force $work
file mkdir $work
set started [clock seconds]

if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work finish >$work/flow.log 2>@1}]} {
    catch {puts stderr [exec tail -n 20 $work/flow.log]}
    puts stderr "flow failed, see build/flow/flow.log"
    exit 1
}

puts "flow finished in [expr {[clock seconds] - $started}] s"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Both corners are loaded in the flow's own sessions, so the ORFS figures are
# the worst of the two. The per-corner session below repeats them apart.
if {[catch {
    set route   [last_match $logs/5_2_route.log {DRT-0199\]\s+Number of violations = (\d+)}]
    set antenna [last_match $logs/5_2_route.log {ANT-0002\] Found (\d+) net violations}]
    set setup   [last_match $logs/6_report.json {"finish__timing__setup__ws":\s*([-0-9.eE+]+)}]
    set hold    [last_match $logs/6_report.json {"finish__timing__hold__ws":\s*([-0-9.eE+]+)}]
    set corners [exec env RESULTS=$results openroad -exit -no_init -no_splash \
        $root/flow/corners.tcl 2>@1]
} message]} {
    puts stderr $message
    exit 1
}

set found 0
foreach line [split $corners \n] {
    if {[regexp {^(setup|hold)_slack_(slow|fast)_ns = -?[0-9.]+$} $line]} {
        puts $line
        incr found
    }
}
if {$found != 4} {
    puts stderr $corners
    puts stderr "the per-corner session printed $found of 4 slacks"
    exit 1
}
puts "route_violations = $route"
puts "antenna_violations = $antenna"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
