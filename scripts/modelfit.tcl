# ============================================================================
# modelfit.tcl  reads and fits of the model bench
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval modelfit {
    variable parameter_order {
        vref unit_cap temperature input_gain dac_gain offset output_cubic dc_gain beta
        tau pole2 slew doublet_share doublet_tau start_share feed_share start_delay
        read_time time_step
        threshold_1 threshold_2 threshold_3 threshold_4 threshold_5 threshold_6
        skew amplifier_noise
    }
}

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

# Reads of one tag grouped by conversion: conversion -> {t_ns vdiff vcm vx ...}
# in time order. A log that did not reach its end stops the fit.
proc modelfit::conversions {text tag} {
    if {![regexp -line {^model_run_done\s*$} $text]} {
        error "the run log has no model_run_done line, the simulation did not finish"
    }
    set rows [measure::records $text $tag {conversion t_ns vdiff vcm vx}]
    if {[llength $rows] == 0} {
        error "no $tag lines in the run log"
    }
    set result [dict create]
    foreach row $rows {
        lassign $row conversion t_ns vdiff vcm vx
        if {abs($vdiff) >= 100 || abs($vcm) >= 100 || abs($vx) >= 100} {
            error "$tag of conversion $conversion at $t_ns ns was not measured"
        }
        dict lappend result [expr {int($conversion)}] [list $t_ns $vdiff $vcm $vx]
    }
    dict for {conversion points} $result {
        dict set result $conversion [lsort -real -index 0 $points]
    }
    return $result
}

# Value of one read at the given time, or an error when it was not taken.
proc modelfit::read_at {points t_ns {column 1}} {
    foreach point $points {
        if {abs([lindex $point 0] - $t_ns) < 1e-6} {
            return [lindex $point $column]
        }
    }
    error "no read at $t_ns ns"
}

# ----------------------------------------------------------------------------
# Linear least squares
# ----------------------------------------------------------------------------

# Solves A x = b in the least-squares sense through the normal equations,
# with rows of A given as lists.
proc modelfit::least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "[llength $rows] equations for $count unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            error "the least-squares system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set scale [lindex $matrix $column $column]
        lset matrix $column [lmap value [lindex $matrix $column] {expr {$value / $scale}}]
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $matrix $i $column]
            set line {}
            foreach value [lindex $matrix $i] reference [lindex $matrix $column] {
                lappend line [expr {$value - $factor * $reference}]
            }
            lset matrix $i $line
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# ----------------------------------------------------------------------------
# Exponential tail and slew
# ----------------------------------------------------------------------------

# Fits v(t) = final - amplitude exp(-t / tau) to {t_ns value} points. The
# time constant is searched on a log scale (golden section), the final value
# and amplitude follow by least squares at each trial. Returns final,
# amplitude, tau in ns and the rms misfit.
proc modelfit::exponential_tail {points {low_ns 0.05} {high_ns 100.0}} {
    if {[llength $points] < 4} {
        error "an exponential fit needs at least four points, found [llength $points]"
    }
    set first [lindex $points 0 0]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {log($low_ns)}]
    set b [expr {log($high_ns)}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [lindex [exponential_trial $points $first [expr {exp($c)}]] end]
    set fd [lindex [exponential_trial $points $first [expr {exp($d)}]] end]
    for {set n 0} {$n < 80} {incr n} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [lindex [exponential_trial $points $first [expr {exp($c)}]] end]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [lindex [exponential_trial $points $first [expr {exp($d)}]] end]
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    if {$tau < 1.01 * $low_ns || $tau > 0.99 * $high_ns} {
        error [format "the exponential fit ends at its search limit (%.4g ns)" $tau]
    }
    lassign [exponential_trial $points $first $tau] final amplitude rms
    set amplitude [expr {$amplitude * exp($first / $tau)}]
    return [list $final $amplitude $tau $rms]
}

proc modelfit::exponential_trial {points first tau} {
    set rows {}
    set values {}
    foreach point $points {
        lassign $point t value
        lappend rows [list 1.0 [expr {-exp(-($t - $first) / $tau)}]]
        lappend values $value
    }
    lassign [least_squares $rows $values] final amplitude
    set sum 0.0
    foreach row $rows value $values {
        set fit [expr {$final + $amplitude * [lindex $row 1]}]
        set sum [expr {$sum + ($value - $fit) ** 2}]
    }
    return [list $final $amplitude [expr {sqrt($sum / [llength $rows])}]]
}

# Largest rate of change between neighbouring {t_ns value} points, in V/s.
proc modelfit::slew_rate {points} {
    if {[llength $points] < 2} {
        error "a slew rate needs at least two points"
    }
    set sorted [lsort -real -index 0 $points]
    set fastest 0.0
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] t0 v0
        lassign [lindex $sorted $i] t1 v1
        if {$t1 <= $t0} {
            error "two reads at $t0 ns"
        }
        set rate [expr {abs($v1 - $v0) / (($t1 - $t0) * 1e-9)}]
        if {$rate > $fastest} {
            set fastest $rate
        }
    }
    if {$fastest == 0.0} {
        error "the output does not move"
    }
    return $fastest
}

# ----------------------------------------------------------------------------
# Amplification, as the SystemVerilog model integrates it
# ----------------------------------------------------------------------------

# Output at each of the read times (ns after the PH2 rise) for one step.
proc modelfit::amplify {parameters previous target times_ns} {
    dict with parameters {}
    set start [expr {$start_share * $previous + $feed_share * $target}]
    set output $start
    set rate 0.0
    set lag [expr {1.0 - exp(-6.283185307179586 * $pole2 * $time_step)}]
    set decay [expr {exp(-$time_step / $doublet_tau)}]
    set slow [expr {$doublet_share * ($target - $start)}]
    set result {}
    set step 0
    foreach t_ns [lsort -real $times_ns] {
        set until [expr {int(round(($t_ns * 1e-9 - $start_delay) / $time_step))}]
        while {$step < $until} {
            set wanted [expr {($target - $slow - $output) / $tau}]
            if {$wanted > $slew} {
                set wanted $slew
            } elseif {$wanted < -$slew} {
                set wanted [expr {-$slew}]
            }
            set rate [expr {$rate + ($wanted - $rate) * $lag}]
            set output [expr {$output + $rate * $time_step}]
            set slow [expr {$slow * $decay}]
            incr step
        }
        lappend result $output
    }
    return $result
}

# ----------------------------------------------------------------------------
# Nelder-Mead
# ----------------------------------------------------------------------------

# Minimises the command prefix cost over a list of coordinates, starting from
# start with the given initial steps.
proc modelfit::nelder_mead {cost start steps {iterations 300} {tolerance 1e-10}} {
    set count [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex $point
    }
    set values [lmap point $simplex {{*}$cost $point}]
    for {set n 0} {$n < $iterations} {incr n} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        if {abs([lindex $values end] - [lindex $values 0]) <= $tolerance * (abs([lindex $values 0]) + 1e-30)} {
            break
        }
        set centroid [lrepeat $count 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid p $point {expr {$c + $p / $count}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst {expr {2.0 * $c - $w}}]
        set fr [{*}$cost $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [{*}$cost $expanded]
            if {$fe < $fr} {
                lset simplex end $expanded
                lset values end $fe
            } else {
                lset simplex end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $fr
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set fc [{*}$cost $contracted]
            if {$fc < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $fc
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $count} {incr i} {
                    set point [lmap b $best p [lindex $simplex $i] {expr {0.5 * ($b + $p)}}]
                    lset simplex $i $point
                    lset values $i [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $simplex $best] [lindex $values $best]]
}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

# Each comparator is read at two levels either side of its ideal threshold:
# the preamplifier's differential output at the strobe and the frozen
# decision. The threshold is the zero of the line through the two outputs,
# and the decisions must fall on either side of it.
proc modelfit::thresholds {text} {
    if {![regexp -line {^model_run_done\s*$} $text]} {
        error "the thresholds log has no model_run_done line, the simulation did not finish"
    }
    set rows [measure::records $text thr_read {comparator level pre_p pre_n decided}]
    set result {}
    for {set k 1} {$k <= 6} {incr k} {
        set reads [lsort -real -index 0 [lmap row $rows {
            lassign $row comparator level pre_p pre_n decided
            if {$comparator != $k} continue
            if {abs($pre_p) > 10 || abs($pre_n) > 10} {
                error "comparator $k has no preamplifier read at $level V"
            }
            list $level [expr {$pre_p - $pre_n}] $decided
        }]]
        if {[llength $reads] != 2} {
            error "expected two reads of comparator $k, found [llength $reads]"
        }
        lassign $reads low high
        lassign $low low_level low_out low_decided
        lassign $high high_level high_out high_decided
        if {$low_decided >= 0 || $high_decided <= 0} {
            error "comparator $k decides alike at [format %.4f $low_level] and [format %.4f $high_level] V, its threshold lies outside"
        }
        if {$low_out == $high_out} {
            error "comparator $k preamplifier does not move"
        }
        lappend result [expr {$low_level + ($high_level - $low_level) * $low_out / ($low_out - $high_out)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc modelfit::write_parameters {path parameters header} {
    variable parameter_order
    set lines {}
    foreach line [split $header \n] {
        lappend lines "# $line"
    }
    foreach name $parameter_order {
        if {![dict exists $parameters $name]} {
            error "no value for model parameter $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            error "model parameter $name is no number: $value"
        }
        lappend lines [format "%-16s %.9g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Fit of the block run
# ----------------------------------------------------------------------------

# Dynamic parameters in the coordinates that Nelder-Mead moves: time
# constants, pole and slew on a log scale, shares as they are.
namespace eval modelfit {
    variable dynamic_names {tau pole2 slew doublet_share doublet_tau start_share feed_share}
    variable dynamic_logs  {1   1     1    0             1           0           0}
    variable dynamic_low   {0.2e-9 50e6  1e7  -0.2 0.5e-9 -2.0 -2.0}
    variable dynamic_high  {10e-9  50e9  1e11  0.2 100e-9  2.0  2.0}
    variable first_read_ns 6.0
}

proc modelfit::to_coordinates {parameters} {
    variable dynamic_names
    variable dynamic_logs
    lmap name $dynamic_names log $dynamic_logs {
        set value [dict get $parameters $name]
        if {$name eq "start_delay"} {
            expr {$value * 1e9}
        } elseif {$log} {
            expr {log($value)}
        } else {
            set value
        }
    }
}

proc modelfit::from_coordinates {parameters point} {
    variable dynamic_names
    variable dynamic_logs
    foreach name $dynamic_names log $dynamic_logs value $point {
        if {$name eq "start_delay"} {
            dict set parameters $name [expr {$value * 1e-9}]
        } elseif {$log} {
            dict set parameters $name [expr {exp($value)}]
        } else {
            dict set parameters $name $value
        }
    }
    return $parameters
}

# Each case is {previous target times_ns values}. The misfit is the rms
# difference in volts over every read.
proc modelfit::misfit {parameters cases} {
    set sum 0.0
    set count 0
    foreach case $cases {
        lassign $case previous target times values
        foreach model [amplify $parameters $previous $target $times] value $values {
            set sum [expr {$sum + ($model - $value) ** 2}]
            incr count
        }
    }
    return [expr {sqrt($sum / $count)}]
}

# Outside its range a parameter costs 1 V of misfit, so the simplex turns back.
proc modelfit::dynamic_cost {parameters cases point} {
    variable dynamic_names
    variable dynamic_low
    variable dynamic_high
    set trial [from_coordinates $parameters $point]
    foreach name $dynamic_names low $dynamic_low high $dynamic_high {
        set value [dict get $trial $name]
        if {$value < $low || $value > $high} {
            return 1.0
        }
    }
    return [misfit $trial $cases]
}

# Steps are {input_v dac_level} for each conversion, reads come from
# conversions, previous is the residue before the first one. The static
# terms (residue = a vin + b D + c + e r^3 at the read, r the ideal residue,
# e the output's compression) and the dynamics are fitted
# in turn: the static fit uses each read less its settling error from the
# latest dynamics, so the terms that the stage shows at the read are kept.
proc modelfit::fit_block {steps reads previous parameters read_ns} {
    variable first_read_ns
    set conversions [lsort -integer [dict keys $reads]]
    if {[llength $conversions] != [llength $steps]} {
        error "[llength $conversions] conversions read, [llength $steps] expected"
    }
    set settling [lrepeat [llength $steps] 0.0]
    set fitted {}
    for {set round 0} {$round < 2} {incr round} {
        set rows {}
        set values {}
        foreach conversion $conversions step $steps error $settling {
            lassign $step vin level
            set ideal [expr {4.0 * $vin - 0.3 * $level}]
            lappend rows [list $vin $level 1.0 [expr {$ideal ** 3}]]
            lappend values [expr {[read_at [dict get $reads $conversion] $read_ns] - $error}]
        }
        set fitted [least_squares $rows $values]
        lassign $fitted slope_in slope_dac constant cubic

        set cases {}
        set before $previous
        foreach conversion $conversions step $steps {
            lassign $step vin level
            set ideal [expr {4.0 * $vin - 0.3 * $level}]
            set target [expr {$slope_in * $vin + $slope_dac * $level + $constant + $cubic * $ideal ** 3}]
            set points [dict get $reads $conversion]
            set used [lmap point $points {
                if {[lindex $point 0] < $first_read_ns} continue
                set point
            }]
            lappend cases [list $before $target [lmap point $used {lindex $point 0}] \
                [lmap point $used {lindex $point 1}]]
            set before [lindex $points end 1]
        }
        lassign [nelder_mead [list modelfit::dynamic_cost $parameters $cases] \
            [to_coordinates $parameters] {0.3 0.5 0.5 0.01 0.5 0.05 0.05} 250 1e-6] best
        set parameters [from_coordinates $parameters $best]

        set settling {}
        foreach case $cases {
            lassign $case before target
            lappend settling [expr {[lindex [amplify $parameters $before $target [list $read_ns]] 0] - $target}]
        }
    }
    return [list $parameters $fitted [misfit $parameters $cases] $cases]
}
