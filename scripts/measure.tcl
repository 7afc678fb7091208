# ============================================================================
# measure.tcl  figures of the stage benches from run logs
# ============================================================================

namespace eval measure {
    variable vcm_v        0.60
    variable vref_mv      300.0
    variable first_mv     -290.625
    variable step_mv      18.75
    variable levels       32
    variable thresholds   {-187.5 -112.5 -37.5 37.5 112.5 187.5}
    variable startup_band 1.2
}

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

proc measure::log_path {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) run.log]
}

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every line that starts with the tag must carry exactly the named fields,
# each a plain number, so a garbled line stops the figure instead of skewing it.
proc measure::records {text tag fields} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $fields]} {
            error "$tag line has [llength $values] fields, expected [llength $fields]: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$tag line has a value that is no number: $line"
            }
        }
        lappend rows $values
    }
    return $rows
}

proc measure::format_figure {name value} {
    return [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Ideal stage
# ----------------------------------------------------------------------------

proc measure::ideal_code {vin_mv} {
    variable thresholds
    set code 3
    foreach threshold $thresholds {
        if {abs($vin_mv - $threshold) < 1e-6} {
            error "level $vin_mv mV lies on a threshold"
        }
    }
    foreach threshold [lrange $thresholds 3 5] {
        if {$vin_mv > $threshold} { incr code }
    }
    foreach threshold [lrange $thresholds 0 2] {
        if {$vin_mv < $threshold} { incr code -1 }
    }
    return $code
}

proc measure::ideal_residue_mv {vin_mv code} {
    variable vref_mv
    return [expr {4.0 * $vin_mv - ($code - 3) * $vref_mv}]
}

# A bit between 30% and 70% of the supply is no logic level: the code is
# then reported as -1, which never equals an ideal code.
proc measure::bits_to_code {d2 d1 d0 vdd} {
    set code 0
    foreach bit [list $d2 $d1 $d0] weight {4 2 1} {
        if {$bit > 0.7 * $vdd} {
            incr code $weight
        } elseif {$bit >= 0.3 * $vdd} {
            return -1
        }
    }
    return $code
}

proc measure::level_mv {index} {
    variable first_mv
    variable step_mv
    return [expr {$first_mv + $step_mv * $index}]
}

# ----------------------------------------------------------------------------
# Stage bench
# ----------------------------------------------------------------------------

proc measure::stage {text} {
    variable levels
    variable vcm_v
    set rows [records $text stage_row {n vin_mv d2 d1 d0 outp outn}]
    set supplies [records $text stage_vdd {vdd}]
    if {[llength $supplies] != 1} {
        error "expected one stage_vdd line, found [llength $supplies]"
    }
    set vdd [lindex $supplies 0 0]
    if {[llength $rows] != $levels + 1} {
        error "expected [expr {$levels + 1}] stage_row lines, found [llength $rows]"
    }

    set table {}
    set worst_mv 0.0
    set code_errors 0
    set cm_worst_mv 0.0
    set residues {}
    foreach row $rows {
        lassign $row n vin_mv d2 d1 d0 outp outn
        set index [expr {int($n) - 1}]
        if {$index != [llength $residues]} {
            error "stage_row $n is out of order"
        }
        set expected_mv [level_mv [expr {$index % $levels}]]
        if {abs($vin_mv - $expected_mv) > 1e-3} {
            error "stage_row $n carries $vin_mv mV, expected $expected_mv mV"
        }
        set code [bits_to_code $d2 $d1 $d0 $vdd]
        set ideal [ideal_code $vin_mv]
        set residue_mv [expr {1000.0 * ($outp - $outn)}]
        set error_mv [expr {$residue_mv - [ideal_residue_mv $vin_mv $ideal]}]
        set cm_mv [expr {1000.0 * (($outp + $outn) / 2.0 - $vcm_v)}]
        lappend residues $residue_mv
        lappend table [list $n $vin_mv $ideal $code $residue_mv $error_mv $cm_mv]
        if {abs($cm_mv) > $cm_worst_mv} {
            set cm_worst_mv [expr {abs($cm_mv)}]
        }
        if {$index >= $levels} {
            continue
        }
        if {$code != $ideal} {
            incr code_errors
        }
        if {abs($error_mv) > $worst_mv} {
            set worst_mv [expr {abs($error_mv)}]
        }
    }
    set repeat_mv [expr {abs([lindex $residues end] - [lindex $residues 0])}]
    return [dict create table $table residue_error_mv $worst_mv \
        code_errors $code_errors repeat_delta_mv $repeat_mv cm_error_mv $cm_worst_mv]
}

proc measure::stage_report {result} {
    set lines {}
    lappend lines "stage table: n, level (mV), ideal code, code, residue (mV), error (mV), output CM - VCM (mV)"
    foreach row [dict get $result table] {
        lappend lines [format "  %2d %10.3f %2d %2d %10.3f %8.3f %8.3f" {*}$row]
    }
    foreach name {residue_error_mv code_errors repeat_delta_mv cm_error_mv} {
        lappend lines [format_figure $name [dict get $result $name]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Settling bench
# ----------------------------------------------------------------------------

proc measure::settle {text} {
    set rows [records $text settle_row {sign t_ns vdiff}]
    set references [records $text settle_ref {sign vdiff}]
    set result [dict create]
    foreach sign {1 -1} {
        set found {}
        foreach reference $references {
            if {[lindex $reference 0] == $sign} {
                lappend found [lindex $reference 1]
            }
        }
        if {[llength $found] != 1} {
            error "expected one settle_ref for sign $sign, found [llength $found]"
        }
        set settled [lindex $found 0]
        if {$settled * $sign <= 0} {
            error "settled residue $settled V has the wrong sign for a step of sign $sign"
        }
        foreach t_ns {11.2 11.7 12.2 12.7} {
            set reads {}
            foreach row $rows {
                lassign $row row_sign row_t value
                if {$row_sign == $sign && abs($row_t - $t_ns) < 1e-6} {
                    lappend reads $value
                }
            }
            if {[llength $reads] != 1} {
                error "expected one settle_row for sign $sign at $t_ns ns, found [llength $reads]"
            }
            set error_mv [expr {abs([lindex $reads 0] - $settled) * 1000.0}]
            set key [string map {. p} [format "error_%.1f_mv" $t_ns]]
            if {![dict exists $result $key] || $error_mv > [dict get $result $key]} {
                dict set result $key $error_mv
            }
        }
    }
    dict set result error_mv [dict get $result error_12p7_mv]
    return $result
}

# ----------------------------------------------------------------------------
# Gain bench
# ----------------------------------------------------------------------------

# Least incremental gain between neighbouring output levels, in dB.
proc measure::least_gain_db {points} {
    if {[llength $points] < 2} {
        error "a gain needs at least two output levels, found [llength $points]"
    }
    set sorted [lsort -real -index 0 $points]
    set least {}
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] out_low in_low
        lassign [lindex $sorted $i] out_high in_high
        set delta_in [expr {$in_high - $in_low}]
        if {$delta_in == 0.0} {
            error "no input change between outputs $out_low and $out_high V"
        }
        set gain [expr {($out_high - $out_low) / $delta_in}]
        if {$gain <= 0} {
            error "the input moves against the output between $out_low and $out_high V"
        }
        if {$least eq {} || $gain < $least} {
            set least $gain
        }
    }
    return [expr {20.0 * log10($least)}]
}

proc measure::gain {text} {
    set rows [records $text gain_point {t_ns vout vin}]
    set result [dict create]
    foreach t_ns {200 400} {
        set points {}
        foreach row $rows {
            lassign $row row_t vout vin
            if {abs($row_t - $t_ns) < 1e-6} {
                lappend points [list $vout $vin]
            }
        }
        dict set result gain_${t_ns}_db [least_gain_db $points]
    }
    dict set result dc_gain_db [dict get $result gain_200_db]
    dict set result gain_drift_db [expr {abs([dict get $result gain_400_db] - [dict get $result gain_200_db])}]
    return $result
}

# ----------------------------------------------------------------------------
# Thresholds bench
# ----------------------------------------------------------------------------

# A search whose result lies within one resolution step of its bracket edge
# cannot tell the edge from a threshold outside the bracket, so it fails.
proc measure::thresholds {text} {
    variable thresholds
    set brackets [records $text thr_bracket {half_width_mv resolution_mv}]
    if {[llength $brackets] != 1} {
        error "expected one thr_bracket line, found [llength $brackets]"
    }
    lassign [lindex $brackets 0] half_width_mv resolution_mv
    if {$resolution_mv <= 0 || $half_width_mv <= $resolution_mv} {
        error "thr_bracket of +-$half_width_mv mV at $resolution_mv mV resolution is no search"
    }
    set rows [records $text thr_result {index threshold_mv}]
    set seen [dict create]
    foreach row $rows {
        lassign $row index threshold_mv
        if {$index != int($index) || $index < 1 || $index > 6} {
            error "no comparator $index"
        }
        set index [expr {int($index)}]
        if {[dict exists $seen $index]} {
            error "comparator $index reported twice"
        }
        dict set seen $index $threshold_mv
    }
    if {[dict size $seen] != 6} {
        error "expected six comparators, found [dict size $seen]"
    }
    set result [dict create error_mv 0.0]
    foreach index {1 2 3 4 5 6} {
        set ideal [lindex $thresholds [expr {$index - 1}]]
        set error_mv [expr {[dict get $seen $index] - $ideal}]
        if {abs($error_mv) >= $half_width_mv - $resolution_mv} {
            error "comparator $index ends at the edge of its +-$half_width_mv mV bracket ($error_mv mV)"
        }
        dict set result error_${index}_mv $error_mv
        if {abs($error_mv) > [dict get $result error_mv]} {
            dict set result error_mv [expr {abs($error_mv)}]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------------

# Time from the end of the supply ramp until every later residue stays within
# the band around the last one; at least five reads must follow that time.
proc measure::startup {text} {
    variable startup_band
    set ends [records $text startup_ramp_end_ns {t_ns}]
    if {[llength $ends] != 1} {
        error "expected one startup_ramp_end_ns line, found [llength $ends]"
    }
    set ramp_end [lindex $ends 0 0]
    set rows [lsort -real -index 0 [records $text startup_row {t_ns vdiff}]]
    if {[llength $rows] < 6} {
        error "too few startup_row lines: [llength $rows]"
    }
    set final_mv [expr {1000.0 * [lindex $rows end 1]}]
    set first [llength $rows]
    for {set i [expr {[llength $rows] - 1}]} {$i >= 0} {incr i -1} {
        set value_mv [expr {1000.0 * [lindex $rows $i 1]}]
        if {abs($value_mv - $final_mv) > $startup_band} {
            break
        }
        set first $i
    }
    if {[llength $rows] - $first < 5} {
        error "the residue had not settled by the end of the run"
    }

    # Counted from the end of the supply ramp. A residue that is already in
    # its band when the ramp ends reads 0, and the time from zero is kept
    # beside it.
    set settled_at [lindex $rows $first 0]
    set settle_ns [expr {max(0.0, $settled_at - $ramp_end)}]
    return [dict create settle_ns $settle_ns settled_at_ns $settled_at final_mv $final_mv]
}

# ----------------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------------

# Integrated noise of one .noise run, as written by 'print all': the total and
# one rms value per noise source. A name that other names extend with _SUFFIX
# is a device total and is skipped, because its sources are listed apart.
proc measure::noise_sources {text} {
    set values [dict create]
    set total {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_total(.*?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            error "noise value that is no number: $line"
        }
        if {$name eq ""} {
            set total $value
        } elseif {[string index $name 0] eq "_"} {
            dict lappend values [string range $name 1 end] $value
        }
    }
    if {$total eq {} || $total <= 0} {
        error "no onoise_total in the noise listing"
    }

    # Source names may hold spaces (the kit's resistor lists "body thermal
    # noise"), so the device is the longest listed name that prefixes it.
    # A name that prefixes another before an underscore is a device's sum,
    # not a source. The prefixes are collected once, because a filter over
    # the listing for each name took a minute on the stage's 15000 sources.
    set parents [dict create]
    foreach name [dict keys $values] {
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            dict set parents [string range $name 0 [expr {$cut - 1}]] 1
        }
    }

    set sources {}
    set sum 0.0
    foreach name [dict keys $values] {
        if {[dict exists $parents $name]} {
            continue
        }
        set device $name
        set suffix ""
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            if {[dict exists $values [string range $name 0 [expr {$cut - 1}]]]} {
                set device [string range $name 0 [expr {$cut - 1}]]
                set suffix [string range $name [expr {$cut + 1}] end]
                break
            }
        }
        set kind thermal
        if {[regexp {flicker|1overf|1/f} $suffix]} {
            set kind flicker
        }
        foreach value [dict get $values $name] {
            lappend sources [list $device $kind [expr {$value * $value}]]
            set sum [expr {$sum + $value * $value}]
        }
    }
    if {abs($sum - $total * $total) > 0.01 * $total * $total} {
        error [format "noise sources add to %.4g V rms against a total of %.4g V rms" [expr {sqrt($sum)}] $total]
    }
    return [list $total $sources]
}

# Input-referred noise from the sampled listing (already at the input) and the
# amplifier listing (output noise over the closed-loop gain), with the largest
# contributors by device and kind.
proc measure::noise {sampled_text amplifier_text {closed_loop_gain 4.0} {count 5}} {
    lassign [noise_sources $sampled_text] sampled_v sampled
    lassign [noise_sources $amplifier_text] amplifier_v amplifier
    set scale [expr {1.0 / ($closed_loop_gain * $closed_loop_gain)}]
    set shares [dict create]
    foreach {sources factor} [list $sampled 1.0 $amplifier $scale] {
        foreach source $sources {
            lassign $source device kind power
            set key [list [regsub {^[a-z]+\.} $device ""] $kind]
            set before [expr {[dict exists $shares $key] ? [dict get $shares $key] : 0.0}]
            dict set shares $key [expr {$before + $power * $factor}]
        }
    }
    set total_power [expr {$sampled_v * $sampled_v + $amplifier_v * $amplifier_v * $scale}]
    set ranked [lsort -real -decreasing -stride 2 -index 1 $shares]
    set top {}
    foreach {key power} $ranked {
        if {$power <= 0 || [llength $top] == $count} {
            break
        }
        lassign $key device kind
        lappend top [list $device $kind [expr {100.0 * $power / $total_power}]]
    }
    return [dict create input_uv_rms [expr {1e6 * sqrt($total_power)}] \
        sampled_uv_rms [expr {1e6 * $sampled_v}] \
        amplifier_uv_rms [expr {1e6 * $amplifier_v / $closed_loop_gain}] top $top]
}

proc measure::noise_report {result} {
    set lines {}
    set rank 0
    foreach entry [dict get $result top] {
        lassign $entry device kind percent
        lappend lines [format "noise contributor %d: %s %s, %.1f %% of the input-referred power" \
            [incr rank] $device $kind $percent]
    }
    lappend lines [format_figure listed_uv_rms [dict get $result input_uv_rms]]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Entry for the post scripts
# ----------------------------------------------------------------------------

proc measure::print_figures {result names} {
    foreach name $names {
        puts [format_figure $name [dict get $result $name]]
    }
}

proc measure::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}
