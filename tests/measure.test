# ============================================================================
# measure.test  known answers for the bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [measure::read_text [file join $::cases $name]]
}

# ----------------------------------------------------------------------------
# Synthetic stage logs
# ----------------------------------------------------------------------------

# Residue of a stage with gain 4 (1 + gain_error), an output offset and
# ideal codes; one code can be forced to a wrong value.
proc stage_log {gain_error offset_mv {wrong_row 0} {vdd 1.2}} {
    set lines [list "stage_vdd $vdd"]
    for {set n 1} {$n <= 33} {incr n} {
        set vin [measure::level_mv [expr {($n - 1) % 32}]]
        set code [measure::ideal_code $vin]
        set residue [expr {4.0 * (1.0 + $gain_error) * $vin - ($code - 3) * 300.0 + $offset_mv}]
        if {$n == $wrong_row} {
            set code [expr {$code == 6 ? 5 : $code + 1}]
        }
        set bits {}
        foreach weight {4 2 1} {
            lappend bits [expr {($code & $weight) ? $vdd : 0.0}]
        }
        set outp [expr {0.6 + $residue / 2000.0}]
        set outn [expr {0.6 - $residue / 2000.0}]
        lappend lines "stage_row $n $vin [join $bits] $outp $outn"
    }
    lappend lines "power_mw = 1.1"
    return [join $lines \n]
}

test stage-ideal {an ideal stage has no residue or code error} -body {
    set result [measure::stage [stage_log 0.0 0.0]]
    list [format %.6f [dict get $result residue_error_mv]] [dict get $result code_errors] \
        [format %.6f [dict get $result repeat_delta_mv]]
} -result {0.000000 0 0.000000}

test stage-gain-error {a 1% gain error gives 4% of the largest level} -body {
    set result [measure::stage [stage_log 0.01 0.0]]
    format %.4f [dict get $result residue_error_mv]
} -result [format %.4f [expr {0.04 * 290.625}]]

test stage-offset-sign {a negative offset counts by its magnitude} -body {
    set result [measure::stage [stage_log 0.0 -0.7]]
    format %.4f [dict get $result residue_error_mv]
} -result 0.7000

test stage-code-error {one wrong code is counted once} -body {
    dict get [measure::stage [stage_log 0.0 0.0 7]] code_errors
} -result 1

test stage-repeat-row-not-scored {a wrong code in the repeated level is not a level of its own} -body {
    dict get [measure::stage [stage_log 0.0 0.0 33]] code_errors
} -result 0

test stage-bits-at-low-supply {logic levels are read against the printed supply} -body {
    dict get [measure::stage [stage_log 0.0 0.0 0 1.14]] code_errors
} -result 0

test stage-missing-row {a missing conversion fails} -body {
    set text [join [lrange [split [stage_log 0.0 0.0] \n] 0 end-2] \n]
    measure::stage $text
} -returnCodes error -match glob -result {expected 33 stage_row lines*}

test stage-garbled {a garbled value fails} -body {
    measure::stage [case_text stage_garbled.log]
} -returnCodes error -match glob -result {*no number*}

test stage-no-supply {the supply line is required} -body {
    set text [join [lrange [split [stage_log 0.0 0.0] \n] 1 end] \n]
    measure::stage $text
} -returnCodes error -match glob -result {expected one stage_vdd*}

test ideal-codes {codes around each threshold} -body {
    lmap vin {-300 -190 -185 -115 -110 -40 -35 0 35 40 110 115 185 190 300} {measure::ideal_code $vin}
} -result {0 0 1 1 2 2 3 3 3 4 4 5 5 6 6}

test ideal-residue {residue of a level just above the top threshold} -body {
    measure::ideal_residue_mv 196.875 6
} -result -112.5

test bits-undecided {a bit at mid supply is no code} -body {
    measure::bits_to_code 0.0 0.6 1.2 1.2
} -result -1

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# A step of 0.3 V with a single time constant of 1 ns from 0 V, so the error at
# t is 0.3 exp(-t / 1 ns).
proc settle_log {{sign_swap 0}} {
    set lines {}
    foreach sign {1 -1} {
        foreach t {11.2 11.7 12.2 12.7} {
            set v [expr {$sign * 0.3 * (1.0 - exp(-$t))}]
            lappend lines "settle_row $sign $t $v"
        }
        set reference [expr {$sign * 0.3}]
        if {$sign_swap} {
            set reference [expr {-$reference}]
        }
        lappend lines "settle_ref $sign $reference"
    }
    return [join $lines \n]
}

test settle-known-step {error of a known exponential step at the read point} -body {
    format %.5f [dict get [measure::settle [settle_log]] error_mv]
} -result [format %.5f [expr {300.0 * exp(-12.7)}]]

test settle-earlier-read {the 11.7 ns read is larger by exp(1.0)} -body {
    set result [measure::settle [settle_log]]
    format %.4f [expr {[dict get $result error_11p7_mv] / [dict get $result error_12p7_mv]}]
} -result [format %.4f [expr {exp(1.0)}]]

test settle-swapped-sign {a reference of the wrong sign fails} -body {
    measure::settle [settle_log 1]
} -returnCodes error -match glob -result {*wrong sign*}

test settle-worse-side {the worse of the two steps is reported, in both orders} -body {
    set a "settle_row 1 11.2 0.299\nsettle_row 1 11.7 0.2995\nsettle_row 1 12.2 0.2999\nsettle_row 1 12.7 0.2998\nsettle_ref 1 0.3"
    set b "settle_row -1 11.2 -0.299\nsettle_row -1 11.7 -0.2995\nsettle_row -1 12.2 -0.2999\nsettle_row -1 12.7 -0.2999\nsettle_ref -1 -0.3"
    list [format %.3f [dict get [measure::settle "$a\n$b"] error_mv]] \
         [format %.3f [dict get [measure::settle "$b\n$a"] error_mv]]
} -result {0.200 0.200}

test settle-missing-reference {a missing held run fails} -body {
    measure::settle [join [lrange [split [settle_log] \n] 0 end-1] \n]
} -returnCodes error -match glob -result {expected one settle_ref*}

# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

# Five output levels, input = output / 4000 (72.04 dB), except one segment at
# half that gain.
proc gain_log {{soft_segment 1}} {
    set lines {}
    foreach t {200 400} {
        set vin 0.0
        set previous -0.3
        set vin_now [expr {-0.3 / 4000.0}]
        lappend lines "gain_point $t -0.3 $vin_now"
        set segment 0
        foreach vout {-0.12 0.0 0.12 0.3} {
            incr segment
            set gain [expr {$segment == $soft_segment ? 2000.0 : 4000.0}]
            set vin_now [expr {$vin_now + ($vout - $previous) / $gain}]
            lappend lines "gain_point $t $vout $vin_now"
            set previous $vout
        }
    }
    return [join $lines \n]
}

test gain-least-segment {the softest segment sets the gain} -body {
    format %.3f [dict get [measure::gain [gain_log 2]] dc_gain_db]
} -result [format %.3f [expr {20.0 * log10(2000.0)}]]

test gain-order-free {point order does not matter} -body {
    set lines [lreverse [split [gain_log 3] \n]]
    format %.3f [dict get [measure::gain [join $lines \n]] dc_gain_db]
} -result [format %.3f [expr {20.0 * log10(2000.0)}]]

test gain-drift {equal reads give no drift} -body {
    format %.3f [dict get [measure::gain [gain_log 1]] gain_drift_db]
} -result 0.000

test gain-swapped-sign {an input that moves against the output fails} -body {
    measure::gain "gain_point 200 -0.3 0.0001\ngain_point 200 0.3 -0.0001\ngain_point 400 -0.3 0.0001\ngain_point 400 0.3 -0.0001"
} -returnCodes error -match glob -result {*against the output*}

test gain-one-point {one level is no gain} -body {
    measure::gain "gain_point 200 0.3 0.0001\ngain_point 400 0.3 0.0001"
} -returnCodes error -match glob -result {*at least two*}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

test thresholds-worst-magnitude {a negative error larger than the positive ones wins, in both orders} -body {
    set up "thr_bracket 51.2 0.1\nthr_result 1 -187.5\nthr_result 2 -112.5\nthr_result 3 -45.5\nthr_result 4 40.5\nthr_result 5 112.5\nthr_result 6 187.5"
    set down [join [lreverse [split $up \n]] \n]
    list [dict get [measure::thresholds $up] error_mv] [dict get [measure::thresholds $down] error_mv]
} -result {8.0 8.0}

test thresholds-missing {five comparators fail} -body {
    measure::thresholds "thr_bracket 51.2 0.1\nthr_result 1 -187.5\nthr_result 2 -112.5\nthr_result 3 -37.5\nthr_result 4 37.5\nthr_result 5 112.5"
} -returnCodes error -match glob -result {expected six*}

test thresholds-bracket-edge {a threshold at the bracket edge fails} -body {
    measure::thresholds [case_text thresholds_bracket_edge.log]
} -returnCodes error -match glob -result {comparator 4 ends at the edge*}

test thresholds-bracket-edge-low {the lower edge fails too} -body {
    measure::thresholds "thr_bracket 51.2 0.1\nthr_result 1 -238.65\nthr_result 2 -112.5\nthr_result 3 -37.5\nthr_result 4 37.5\nthr_result 5 112.5\nthr_result 6 187.5"
} -returnCodes error -match glob -result {comparator 1 ends at the edge*}

test thresholds-inside-bracket {an error one step inside the edge is a figure} -body {
    set text "thr_bracket 51.2 0.1\nthr_result 1 -187.5\nthr_result 2 -112.5\nthr_result 3 -37.5\nthr_result 4 88.55\nthr_result 5 112.5\nthr_result 6 187.5"
    format %.2f [dict get [measure::thresholds $text] error_mv]
} -result 51.05

test thresholds-no-bracket {a log without its bracket fails} -body {
    measure::thresholds "thr_result 1 -187.5\nthr_result 2 -112.5\nthr_result 3 -37.5\nthr_result 4 37.5\nthr_result 5 112.5\nthr_result 6 187.5"
} -returnCodes error -match glob -result {expected one thr_bracket*}

test thresholds-twice {a comparator reported twice fails} -body {
    measure::thresholds [case_text thresholds_twice.log]
} -returnCodes error -match glob -result {*twice*}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

proc startup_log {settle_at_ns} {
    set lines [list "startup_ramp_end_ns 1000"]
    for {set t 23.7} {$t < 3000} {set t [expr {$t + 25.0}]} {
        set v [expr {$t < $settle_at_ns ? 0.05 : 0.1}]
        lappend lines "startup_row $t $v"
    }
    return [join $lines \n]
}

test startup-known {settled at the first read after 1500 ns, 1000 ns after the ramp} -body {
    format %.1f [dict get [measure::startup [startup_log 1500]] settle_ns]
} -result 523.7

test startup-early {a residue settled before the ramp ends reads 0 and keeps its time from zero} -body {
    set result [measure::startup [startup_log 600]]
    format "%.1f %.1f" [dict get $result settle_ns] [dict get $result settled_at_ns]
} -result {0.0 623.7}

test startup-never {a residue still moving at the end fails} -body {
    measure::startup [startup_log 2950]
} -returnCodes error -match glob -result {*not settled*}

# ----------------------------------------------------------------------------
# Logs on disk
# ----------------------------------------------------------------------------

test log-missing {a missing log fails} -body {
    measure::read_text [file join $cases no_such.log]
} -returnCodes error -match glob -result {no log at*}

test post-script-fails-without-log {the post script exits non-zero without a log} -body {
    set env(SIGNOFF_DIR) [file join $cases no_such_folder]
    set status [catch {exec tclsh [file join $root scripts post.tcl] stage 2>@1} output]
    unset env(SIGNOFF_DIR)
    list $status [string match "*no log*" $output]
} -result {1 1}

cleanupTests

# ----------------------------------------------------------------------------
# Noise listings
# ----------------------------------------------------------------------------

# Amplifier: 3e-4 V thermal from xm1 and 4e-4 V flicker from xm2 at the
# output, 5e-4 V in all. Sampled: 2e-4 V thermal from one resistor.
proc amplifier_listing {{total 5.0e-4}} {
    return [join [list \
        "onoise_total = $total" \
        "onoise_total_n.xa.xm1.nsg13_lv_nmos = 123.0" \
        "onoise_total_n.xa.xm1.nsg13_lv_nmos_flicker = 0.0" \
        "onoise_total_n.xa.xm1.nsg13_lv_nmos_idid = 3.0e-4" \
        "onoise_total_n.xa.xm2.nsg13_lv_nmos = 1.0" \
        "onoise_total_n.xa.xm2.nsg13_lv_nmos_flicker = 4.0e-4" \
        "onoise_total_n.xa.xm2.nsg13_lv_nmos_idid = 0.0"] \n]
}

proc sampled_listing {} {
    return [join [list \
        "onoise_total = 2.0e-4" \
        "onoise_total_r.xs.r1 = 2.0e-4" \
        "onoise_total_r.xs.r1_1overf = 0.0" \
        "onoise_total_r.xs.r1_thermal = 2.0e-4"] \n]
}

test noise-known-total {sampled and amplifier parts add in power, the amplifier over the gain of 4} -body {
    format %.2f [dict get [measure::noise [sampled_listing] [amplifier_listing]] input_uv_rms]
} -result [format %.2f [expr {1e6 * sqrt(2.0e-4 ** 2 + (5.0e-4 / 4) ** 2)}]]

test noise-ranking {contributors by device and kind, largest first} -body {
    lmap entry [dict get [measure::noise [sampled_listing] [amplifier_listing]] top] {
        format "%s %s %.1f" {*}$entry
    }
} -result {{xs.r1 thermal 71.9} {xa.xm2.nsg13_lv_nmos flicker 18.0} {xa.xm1.nsg13_lv_nmos thermal 10.1}}

test noise-ranking-order {the ranking does not depend on the order of the listing} -body {
    set reversed [join [lreverse [split [amplifier_listing] \n]] \n]
    lmap entry [dict get [measure::noise [sampled_listing] $reversed] top] {lindex $entry 0}
} -result {xs.r1 xa.xm2.nsg13_lv_nmos xa.xm1.nsg13_lv_nmos}

test noise-spaced-names {resistor sources with spaces in their names belong to their device} -body {
    set listing [join [list \
        "onoise_total = 5.0e-4" \
        "onoise_total_n.xb.xr1.nr1 = 9.0e-3" \
        "onoise_total_n.xb.xr1.nr1_body 1/f noise = 3.0e-4" \
        "onoise_total_n.xb.xr1.nr1_body thermal noise = 4.0e-4" \
        "onoise_total_n.xb.xr1.nr1_end 1 resistance thermal noise = 0.0"] \n]
    lmap entry [dict get [measure::noise [sampled_listing] $listing] top] {
        format "%s %s %.1f" {*}$entry
    }
} -result {{xs.r1 thermal 71.9} {xb.xr1.nr1 thermal 18.0} {xb.xr1.nr1 flicker 10.1}}

test noise-sources-short {sources that do not add up to the total fail} -body {
    measure::noise [sampled_listing] [amplifier_listing 1.0e-3]
} -returnCodes error -match glob -result {noise sources add to*}

test noise-missing-total {a listing without its total fails} -body {
    measure::noise [sampled_listing] [join [lrange [split [amplifier_listing] \n] 1 end] \n]
} -returnCodes error -match glob -result {no onoise_total*}

# A kit resistor: sources named with spaces, and a device total that does
# not match its sources.
test noise-resistor-sources {sources of a kit resistor count, its device total does not} -body {
    set listing [join [list \
        "onoise_total = 5.0e-4" \
        "onoise_total_n.xa.x15.nr1 = 1.4e+03" \
        "onoise_total_n.xa.x15.nr1_body 1/f noise = 3.0e-4" \
        "onoise_total_n.xa.x15.nr1_body thermal noise = 4.0e-4" \
        "onoise_total_n.xa.x15.nr1_end 1 parasitic shot noise = 0.0"] \n]
    lmap entry [dict get [measure::noise [sampled_listing] $listing] top] {
        format "%s %s %.1f" {*}$entry
    }
} -result {{xs.r1 thermal 71.9} {xa.x15.nr1 thermal 18.0} {xa.x15.nr1 flicker 10.1}}

test noise-garbled {a value that is no number fails} -body {
    measure::noise [sampled_listing] "[amplifier_listing]\nonoise_total_n.xa.xm3.nsg13_lv_nmos_idid = 4.0e-4x"
} -returnCodes error -match glob -result {noise value that is no number*}
