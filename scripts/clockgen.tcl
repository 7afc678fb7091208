# ============================================================================
# clockgen.tcl  PWL clocks and inputs for a conversion schedule
# ============================================================================
#
# tclsh scripts/clockgen.tcl -output FILE -levels {MV ...} ?-warmup N?
#     ?-warmup_mv MV? ?-hold {CONVERSION NS ...}? ?-ramp_ns NS? ?-p1_at_zero 0|1?

namespace eval clockgen {
    variable period_ns  25.0
    variable ph1e_fall  9.7
    variable ph1_fall   10.0
    variable ph2_rise   11.0
    variable ph2_high   13.0
    variable gap_ns     1.0
    variable edge_ns    0.1
    variable input_move 12.0
    variable input_edge 0.5
    variable read_early 0.3
    variable vcm        0.60
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# One row a period: start, PH2 rise and PH2 fall in ns, the input level in mV
# and the conversion number (0 during warm-up).
proc clockgen::schedule {warmup warmup_mv levels holds} {
    variable ph2_rise
    variable ph2_high
    variable gap_ns
    set rows {}
    set start 0.0
    set count [expr {$warmup + [llength $levels]}]
    for {set period 0} {$period < $count} {incr period} {
        set conversion [expr {$period - $warmup + 1}]
        if {$conversion < 1} {
            set conversion 0
            set level $warmup_mv
        } else {
            set level [lindex $levels [expr {$conversion - 1}]]
        }
        set high $ph2_high
        if {$conversion > 0 && [dict exists $holds $conversion]} {
            set high [dict get $holds $conversion]
        }
        set rise [expr {$start + $ph2_rise}]
        set fall [expr {$rise + $high}]
        lappend rows [list $start $rise $fall $level $conversion]
        set start [expr {$fall + $gap_ns}]
    }
    return [list $rows $start]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

proc clockgen::ns {value} {
    return [format "%.4fn" $value]
}

# Clock high level, which follows the supply during a ramp.
proc clockgen::high {time ramp_ns} {
    if {$ramp_ns <= 0 || $time >= $ramp_ns} {
        return "{vdd}"
    }
    return [format "{vdd*%.6f}" [expr {$time / $ramp_ns}]]
}

# Pulses as {rise fall} pairs in ns, edges starting at the listed times. A
# pulse at t = 0 is already high there when high_at_zero is set.
proc clockgen::clock_points {pulses ramp_ns {high_at_zero 0}} {
    variable edge_ns
    set points [list "0 0"]
    foreach pulse $pulses {
        lassign $pulse rise fall
        set top_rise [expr {$rise + $edge_ns}]
        set top_fall [expr {$fall + $edge_ns}]
        if {$rise > 0} {
            lappend points "[ns $rise] 0"
        }
        if {$rise == 0 && $high_at_zero} {
            set points [list "0 [high 0 $ramp_ns]"]
        } else {
            lappend points "[ns $top_rise] [high $top_rise $ramp_ns]"
        }
        if {$ramp_ns > 0 && $rise < $ramp_ns && $fall > $ramp_ns} {
            lappend points "[ns $ramp_ns] [high $ramp_ns $ramp_ns]"
        }
        lappend points "[ns $fall] [high $fall $ramp_ns]" "[ns $top_fall] 0"
    }
    return $points
}

proc clockgen::input_points {rows sign} {
    variable input_move
    variable input_edge
    variable vcm
    set first [lindex $rows 0 3]
    set points [list [format "0 %.6f" [expr {$vcm + $sign * $first / 2000.0}]]]
    set previous $first
    set last_start 0.0
    foreach row $rows {
        lassign $row start rise fall level
        if {$level != $previous} {
            # The level moves in the period before, after its sampling edge.
            set move [expr {$last_start + $input_move}]
            lappend points [format "%s %.6f" [ns $move] [expr {$vcm + $sign * $previous / 2000.0}]]
            lappend points [format "%s %.6f" [ns [expr {$move + $input_edge}]] [expr {$vcm + $sign * $level / 2000.0}]]
            set previous $level
        }
        set last_start $start
    }
    return $points
}

proc clockgen::source_lines {name points} {
    set lines [list "V$name ${name}_SRC 0 PWL("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return $lines
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc clockgen::generate {options command} {
    variable ph1e_fall
    variable ph1_fall
    variable read_early
    set warmup    [dict get $options -warmup]
    set warmup_mv [dict get $options -warmup_mv]
    set levels    [dict get $options -levels]
    set holds     [dict get $options -hold]
    set ramp_ns   [dict get $options -ramp_ns]
    set p1_at_zero [dict get $options -p1_at_zero]
    if {[llength $levels] == 0} {
        error "no conversion levels"
    }
    if {[llength $holds] % 2} {
        error "-hold takes conversion and time pairs"
    }
    lassign [schedule $warmup $warmup_mv $levels $holds] rows stop

    set ph1 {}
    set ph1e {}
    set ph2 {}
    foreach row $rows {
        lassign $row start rise fall
        lappend ph1  [list $start [expr {$start + $ph1_fall}]]
        lappend ph1e [list $start [expr {$start + $ph1e_fall}]]
        lappend ph2  [list $rise $fall]
    }

    set lines {}
    lappend lines "* ============================================================================"
    lappend lines "* [file tail [dict get $options -output]]  generated clocks and inputs, do not edit"
    lappend lines "* ============================================================================"
    lappend lines "* Generated by: $command"
    lappend lines "*"
    lappend lines "* conversion  period start (ns)  PH2 rise (ns)  read (ns)  input (mV)"
    foreach row $rows {
        lassign $row start rise fall level conversion
        if {$conversion > 0} {
            lappend lines [format "* %10d  %17.3f  %13.3f  %9.3f  %10.4f" \
                $conversion $start $rise [expr {$fall - $read_early}] $level]
        }
    }
    lappend lines ""

    # times handed to the deck's control section
    lappend lines [format ".csparam clock_warmup = %d" $warmup]
    lappend lines [format ".csparam clock_count = %d" [llength $levels]]
    lappend lines [format ".csparam clock_stop = %.4fe-9" $stop]
    foreach row $rows {
        lassign $row start rise fall level conversion
        if {$conversion > 0} {
            lappend lines [format ".csparam clock_start_%d = %.4fe-9" $conversion $start]
            lappend lines [format ".csparam clock_rise_%d = %.4fe-9" $conversion $rise]
            lappend lines [format ".csparam clock_fall_%d = %.4fe-9" $conversion $fall]
            lappend lines [format ".csparam clock_level_%d = %.6f" $conversion $level]
        }
    }
    lappend lines ""

    lappend lines "* clocks, 100 ohm source"
    foreach {name pulses} [list PH1 $ph1 PH1E $ph1e PH2 $ph2] {
        lappend lines {*}[source_lines $name [clock_points $pulses $ramp_ns $p1_at_zero]]
        lappend lines "R$name ${name}_SRC $name 100"
    }
    lappend lines ""

    lappend lines "* differential input around VCM, 50 ohm source"
    foreach {name sign} {INP 1 INN -1} {
        lappend lines {*}[source_lines $name [input_points $rows $sign]]
        lappend lines "R$name ${name}_SRC $name 50"
    }

    if {$ramp_ns > 0} {
        lappend lines ""
        lappend lines "* supply ramp"
        lappend lines "VSUPPLY VDD 0 PWL(0 0 [ns $ramp_ns] {vdd})"
        lappend lines [format ".csparam clock_ramp_end = %.4fe-9" $ramp_ns]
    }
    lappend lines ""

    set channel [open [dict get $options -output] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc clockgen::main {arguments} {
    set options [dict create -output "" -levels {} -warmup 12 -warmup_mv 0.0 -hold {} -ramp_ns 0 -p1_at_zero 0]
    if {[llength $arguments] % 2} {
        error "options take one value each"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {[dict get $options -output] eq ""} {
        error "no -output file"
    }
    set words [lmap word $arguments {
        expr {[llength $word] == 1 && $word ne "" ? $word : "\"$word\""}
    }]
    set command [join [list tclsh scripts/clockgen.tcl {*}$words] " "]
    generate $options $command
}

if {[info script] eq $::argv0} {
    if {[catch {clockgen::main $::argv} message]} {
        puts stderr "clockgen: $message"
        exit 1
    }
}
