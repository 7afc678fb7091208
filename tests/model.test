# ============================================================================
# model.test  known answers for the model fit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelfit.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [measure::read_text [file join $::cases $name]]
}

# ----------------------------------------------------------------------------
# Exponential tail and slew
# ----------------------------------------------------------------------------

test exponential-known {a known exponential is found again} -body {
    set points {}
    foreach t {4 5 6 8 10 12 14 18 24 30} {
        lappend points [list $t [expr {0.25 - 0.004 * exp(-$t / 1.7)}]]
    }
    lassign [modelfit::exponential_tail $points] final amplitude tau rms
    format "%.6f %.5f %.3f %d" $final $amplitude $tau [expr {$rms < 1e-9}]
} -result {0.250000 0.00400 1.700 1}

test exponential-rising {a tail from above gives a negative amplitude} -body {
    set points {}
    foreach t {2 3 4 5 6 7 8 9} {
        lappend points [list $t [expr {-0.1 + 0.002 * exp(-$t / 0.9)}]]
    }
    lassign [modelfit::exponential_tail $points] final amplitude tau
    format "%.6f %.5f %.3f" $final $amplitude $tau
} -result {-0.100000 -0.00200 0.900}

test exponential-short {four points at least} -body {
    modelfit::exponential_tail {{1 0.1} {2 0.2} {3 0.25}}
} -returnCodes error -match glob -result {*at least four points*}

test exponential-flat {a line with no decay ends at the search limit} -body {
    modelfit::exponential_tail {{1 0.1} {2 0.2} {3 0.3} {4 0.4} {5 0.5}}
} -returnCodes error -match glob -result {*search limit*}

test slew-known {a known ramp gives its slew rate} -body {
    set points {}
    foreach t {0.5 1.0 1.5 2.0 2.5 3.0} {
        lappend points [list $t [expr {min(0.3, 0.12 * $t)}]]
    }
    format %.4g [modelfit::slew_rate $points]
} -result 1.2e+08

test slew-still {an output that does not move has no slew rate} -body {
    modelfit::slew_rate {{1 0.2} {2 0.2} {3 0.2}}
} -returnCodes error -match glob -result {*does not move*}

test amplify-slew {the integrator slews at the set rate, then settles} -body {
    set parameters [dict create tau 0.2e-9 pole2 50e9 slew 0.1e9 doublet_share 0.0 \
        doublet_tau 1e-9 start_share 0.0 feed_share 0.0 start_delay 0.0 time_step 1e-12]
    lassign [modelfit::amplify $parameters 0.0 0.3 {1.0 12.7}] early late
    format "%.3f %.6f" $early $late
} -result {0.100 0.300000}

test amplify-linear {a small step settles with its time constant} -body {
    set parameters [dict create tau 1e-9 pole2 1e12 slew 1e12 doublet_share 0.0 \
        doublet_tau 1e-9 start_share 0.0 feed_share 0.0 start_delay 0.0 time_step 1e-12]
    set value [lindex [modelfit::amplify $parameters 0.0 0.01 {3.0}] 0]
    format %.3f [expr {(0.01 - $value) / 0.01}]
} -result [format %.3f [expr {exp(-3.0)}]]

# ----------------------------------------------------------------------------
# Least squares and Nelder-Mead
# ----------------------------------------------------------------------------

test least-squares-plane {three exact equations give the plane} -body {
    set result [modelfit::least_squares {{0.29 3 1} {0.1 2 1} {0.18 2 1}} \
        [list [expr {4 * 0.29 - 0.9 + 1e-4}] [expr {0.4 - 0.6 + 1e-4}] [expr {0.72 - 0.6 + 1e-4}]]]
    lmap value $result {format %.6f $value}
} -result {4.000000 -0.300000 0.000100}

test least-squares-singular {equal rows cannot be solved} -body {
    modelfit::least_squares {{1 2} {1 2} {2 4}} {1 1 2}
} -returnCodes error -match glob -result {*singular*}

test nelder-mead-bowl {the least of a shifted bowl is found} -body {
    proc bowl {point} {
        lassign $point x y
        expr {($x - 1.5) ** 2 + 3.0 * ($y + 0.5) ** 2}
    }
    lassign [modelfit::nelder_mead bowl {0.0 0.0} {0.5 0.5} 400 1e-14] best
    lmap value $best {format %.3f $value}
} -result {1.500 -0.500}

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

test block-log {reads are grouped by conversion in time order} -body {
    set reads [modelfit::conversions [case_text model_block.log] block_read]
    list [lsort -integer [dict keys $reads]] [modelfit::read_at [dict get $reads 2] 12.7]
} -result {{1 2} 0.260499}

test block-log-unfinished {a log without its end mark fails} -body {
    modelfit::conversions [case_text model_unfinished.log] block_read
} -returnCodes error -match glob -result {*did not finish*}

test block-log-garbled {a read with a field that is no number fails} -body {
    modelfit::conversions [case_text model_garbled.log] block_read
} -returnCodes error -match glob -result {*no number*}

test block-log-unmeasured {a read left at its 1 kV start fails} -body {
    modelfit::conversions [case_text model_unmeasured.log] block_read
} -returnCodes error -result {block_read of conversion 2 at 12.0 ns was not measured}

test block-log-missing {a log that is not there fails} -body {
    measure::read_text [file join $::cases model_none.log]
} -returnCodes error -match glob -result {no log at *}

test block-read-missing {a read time that was not taken fails} -body {
    set reads [modelfit::conversions [case_text model_block.log] block_read]
    modelfit::read_at [dict get $reads 1] 9.5
} -returnCodes error -result {no read at 9.5 ns}

test thresholds-log {thresholds lie where the preamplifier output crosses zero} -body {
    lmap value [modelfit::thresholds [case_text model_thresholds.log]] {format %.5f $value}
} -result {-0.18850 -0.11250 -0.03750 0.03750 0.11250 0.18950}

test thresholds-outside {a comparator that decides alike at both levels fails} -body {
    modelfit::thresholds [case_text model_thresholds_outside.log]
} -returnCodes error -match glob -result {comparator 6 decides alike*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

test parameters-missing {every parameter must have a value} -body {
    modelfit::write_parameters [file join [temporaryDirectory] model.params] {vref 0.3} "header"
} -returnCodes error -match glob -result {no value for model parameter *}

# ----------------------------------------------------------------------------
# SystemVerilog model
# ----------------------------------------------------------------------------

proc model_binary {bench} {
    set binary [makeFile {} $bench.vvp]
    exec iverilog -g2012 -o $binary [file join $::root model stage_model.sv] [file join $::root model $bench.sv]
    return $binary
}

test model-self-check {the model's own bench, undecided comparators included} -body {
    set output [exec vvp -n [model_binary stage_model_tb]]
    regexp -inline {\d+ failures} $output
} -result {{0 failures}}

test model-design-values {with no file the full-scale step settles near its ideal residue} -body {
    set output [exec vvp -n [model_binary agreement_tb]]
    set rows [measure::records $output model_row {conversion level code residue}]
    lmap row $rows {format "%d %.4f" [lindex $row 2] [lindex $row 3]}
} -result {{0 -0.2999} {6 0.2999}}

test model-unknown-parameter {a name the model does not know is fatal} -body {
    exec vvp -n [model_binary agreement_tb] +model_params=[file join $::cases model_unknown.params]
} -returnCodes error -match glob -result {*unknown parameter bandwidth*}

removeFile stage_model_tb.vvp
removeFile agreement_tb.vvp
cleanupTests
