# ============================================================================
# crossings.tcl  shortest benches at the crossings of the ranges
# ============================================================================
#
# tclsh scripts/crossings.tcl ?RUN ...?   (RUN such as x1_loops, or table)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set folder build/crossings
set config $folder/crossings.toml
set most   3

# crossing  corner of the configuration  --at settings
set crossings {
    x1 {ss_cold     {vdd=1.26}}
    x2 {ff_cold     {vdd=1.14 temp=85}}
    x3 {ss_bcs_hot  {}}
    x4 {ff_wcs_cold {}}
}

set figures {
    loops      {main_pm_deg boost_n_pm_deg boost_p_pm_deg cm_pm_deg boost_ratio op_delta_mv}
    thresholds {error_mv delay_ns}
    decisions  {mismatches}
    aperture   {skew_ns}
    noise      {input_uv_rms sampled_uv_rms amplifier_uv_rms op_delta_mv}
}

set default_runs {}
foreach bench {loops thresholds decisions} {
    foreach crossing [dict keys $crossings] {
        lappend default_runs ${crossing}_$bench
    }
}

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

# The passive corners against the transistors are no corners of the stage,
# so they live in a configuration under build/, out of reach of CI.
file mkdir $folder
set channel [open $config w]
puts $channel {include = "signoff/biopipestage.toml"

[[corner]]
name    = "ss_bcs_hot"
process = "ss"
vdd     = 1.14
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "ff_wcs_cold"
process = "ff"
vdd     = 1.26
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"}
close $channel

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc command {run} {
    global crossings config folder
    lassign [split $run _] crossing bench
    lassign [dict get $crossings $crossing] corner settings
    set words [list /usr/bin/time -f "%U %S" -o $folder/$run.time \
        signoff sim $config $bench --corner $corner --schematic --samples 0 -j 1 \
        --out $folder/$run]
    foreach setting $settings {
        lappend words --at $setting
    }
    return $words
}

proc start {} {
    global queue running most
    while {$running < $most && [llength $queue] > 0} {
        set queue [lassign $queue run]
        puts "start $run"
        set channel [open |[concat [command $run] [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set ::output($run) ""
        chan event $channel readable [list drain $run $channel]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}

# signoff sim exits non-zero on a missed row, so the status is only printed.
proc drain {run channel} {
    global folder running
    append ::output($run) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel}]} {
        set status 1
    }
    set log [open $folder/$run.out w]
    puts -nonewline $log $::output($run)
    close $log
    puts "done  $run (exit $status)"
    incr running -1
    start
}

set runs $argv
if {[llength $runs] == 0} {
    set runs $default_runs
}
set queue {}
foreach run $runs {
    if {$run eq "table"} {
        continue
    }
    lassign [split $run _] crossing bench
    if {![dict exists $crossings $crossing] || ![dict exists $figures $bench]} {
        puts stderr "no run $run"
        exit 2
    }
    lappend queue $run
}
set running 0
if {[llength $queue] > 0} {
    start
    vwait finished
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Every figure is read from the run's own log and post output. A missing run
# or figure is printed as missing, never as a number.
proc read_figures {run} {
    global folder
    lassign [split $run _] crossing bench
    set logs [glob -nocomplain $folder/$run/spec/$bench/*/run.log]
    if {[llength $logs] != 1} {
        return {}
    }
    set values [dict create]
    set logs [concat $logs [glob -nocomplain [file dirname [lindex $logs 0]]/post.log]]
    foreach path $logs {
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        close $channel
    }
    return $values
}

proc cpu_seconds {run} {
    global folder
    if {![file readable $folder/$run.time]} {
        return missing
    }
    set channel [open $folder/$run.time r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    lassign [lrange $words end-1 end] user system
    if {![string is double -strict $user] || ![string is double -strict $system]} {
        return missing
    }
    return [format %.0f [expr {$user + $system}]]
}

foreach bench [dict keys $figures] {
    foreach crossing [dict keys $crossings] {
        set run ${crossing}_$bench
        if {![file isdirectory $folder/$run]} {
            continue
        }
        set values [read_figures $run]
        set line [format "%-16s cpu_s %-8s" $run [cpu_seconds $run]]
        foreach name [dict get $figures $bench] {
            if {[dict exists $values $name]} {
                append line [format "  %s %.4g" $name [dict get $values $name]]
            } else {
                append line "  $name missing"
            }
        }
        puts $line
    }
}
