#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  ORFS flow of the correction logic and its figures
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]
set work $root/build/flow

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME does not name the ORFS flow directory"
    exit 1
}

set logs    $work/logs/ihp-sg13g2/correction/base
set results $work/results/ihp-sg13g2/correction/base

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
    set figures [flow::figures $logs]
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
puts "route_violations = [dict get $figures route_violations]"
puts "antenna_violations = [dict get $figures antenna_violations]"
puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
