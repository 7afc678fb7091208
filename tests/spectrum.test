# ============================================================================
# spectrum.test  known tones, noise and spurs for the SNDR analysis
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]

set cycles 509

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

# Linear congruential generator with the constants of the C standard's
# example rand(), so the noise is the same on every machine.
proc lcg_uniform {seed count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        lappend values [expr {$seed / 2147483648.0}]
    }
    return $values
}

proc ideal_codes {bits} {
    set half [expr {((1 << $bits) - 1) / 2.0}]
    lmap level [spectrum::sine $half $::cycles 1024 $half] {expr {round($level)}}
}

proc with_harmonics {harmonics} {
    set record [spectrum::sine 1.0 $::cycles]
    foreach {order dbc} $harmonics {
        set amplitude [expr {10.0 ** ($dbc / 20.0)}]
        for {set n 0} {$n < 1024} {incr n} {
            set phase [expr {2.0 * $spectrum::pi * ($order * $::cycles * $n % 1024) / 1024}]
            lset record $n [expr {[lindex $record $n] + $amplitude * sin($phase)}]
        }
    }
    return $record
}

proc figure {result name {digits 3}} {
    format %.${digits}f [dict get $result $name]
}

# ----------------------------------------------------------------------------
# Transforms
# ----------------------------------------------------------------------------

test fft-cosine {a unit cosine in bin 5 of 16 gives N/2 there and nothing elsewhere} -body {
    set record {}
    for {set n 0} {$n < 16} {incr n} {
        lappend record [expr {cos(2.0 * $spectrum::pi * 5 * $n / 16)}]
    }
    lassign [spectrum::fft $record] real imaginary
    lmap re $real im $imaginary {format %.9f [expr {hypot($re, $im)}]}
} -result {0.000000000 0.000000000 0.000000000 0.000000000 0.000000000 8.000000000 0.000000000 0.000000000 0.000000000}

test fft-sine-sign {a sine has a negative imaginary part in its bin} -body {
    set record {}
    for {set n 0} {$n < 8} {incr n} {
        lappend record [expr {sin(2.0 * $spectrum::pi * $n / 8)}]
    }
    lassign [spectrum::fft $record] real imaginary
    format "%.9f %.9f" [expr {abs([lindex $real 1])}] [lindex $imaginary 1]
} -result {0.000000000 -4.000000000}

test fft-against-dft {FFT and plain DFT agree on a noise record} -body {
    set record [lcg_uniform 7 256]
    lassign [spectrum::fft $record] fast_real fast_imaginary
    lassign [spectrum::dft $record] slow_real slow_imaginary
    set worst 0.0
    foreach a $fast_real b $slow_real c $fast_imaginary d $slow_imaginary {
        set worst [expr {max($worst, abs($a - $b), abs($c - $d))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fft-odd-length {an FFT of 12 samples fails} -body {
    spectrum::fft [lrepeat 12 0.0]
} -returnCodes error -match glob -result {*power of two*}

test dft-odd-length {a record of 30 samples goes through the plain DFT} -body {
    set record [lmap level [spectrum::sine 2.0 7 30] u [lcg_uniform 3 30] {expr {$level + 0.01 * $u}}]
    set result [spectrum::analyse $record 7 30]
    list [dict get $result signal_bin] [figure $result amplitude 2]
} -result {7 2.00}

# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------

test tone-full-scale {bin and amplitude of a full-scale sine} -body {
    set result [spectrum::analyse [spectrum::sine 511.5 $cycles 1024 511.5] $cycles]
    list [dict get $result signal_bin] [figure $result amplitude 9]
} -result {509 511.500000000}

test tone-ideal-10-bit {a rounded 10-bit sine is near 6.02 N + 1.76 dB} -body {
    set result [spectrum::analyse [ideal_codes 10] $cycles]
    list [expr {abs([dict get $result sndr_db] - 61.96) < 0.5}] \
         [expr {abs([dict get $result enob_bits] - 10.0) < 0.1}] [figure $result amplitude 1]
} -result {1 1 511.5}

test tone-ideal-9-bit {one bit less costs about 6 dB} -body {
    set ten [dict get [spectrum::analyse [ideal_codes 10] $cycles] sndr_db]
    set nine [dict get [spectrum::analyse [ideal_codes 9] $cycles] sndr_db]
    expr {abs($ten - $nine - 6.02) < 0.7}
} -result 1

test tone-offset-ignored {a DC offset does not enter the SNDR} -body {
    set noise [lcg_uniform 11 1024]
    set centred [lmap level [spectrum::sine 100.0 $cycles] u $noise {expr {$level + $u}}]
    set shifted [lmap level $centred {expr {$level + 250.0}}]
    expr {abs([dict get [spectrum::analyse $centred $cycles] sndr_db] - \
              [dict get [spectrum::analyse $shifted $cycles] sndr_db]) < 1e-6}
} -result 1

# ----------------------------------------------------------------------------
# Noise and spurs
# ----------------------------------------------------------------------------

# Uniform noise of +-4 has a power of 16/3 against 400^2/2 for the sine.
test noise-known-power {white noise of known power gives 10 log10(Ps/Pn)} -body {
    set record [lmap level [spectrum::sine 400.0 $cycles] u [lcg_uniform 12345 1024] {
        expr {$level + 4.0 * (2.0 * $u - 1.0)}
    }]
    set expected [expr {10.0 * log10((400.0 ** 2 / 2.0) / (16.0 / 3.0))}]
    expr {abs([dict get [spectrum::analyse $record $cycles] sndr_db] - $expected) < 0.3}
} -result 1

test noise-doubled {four times the noise power costs 6.02 dB} -body {
    set noise [lcg_uniform 99 1024]
    set results {}
    foreach scale {1.0 2.0} {
        set record [lmap level [spectrum::sine 400.0 $cycles] u $noise {expr {$level + $scale * $u}}]
        lappend results [dict get [spectrum::analyse $record $cycles] sndr_db]
    }
    format %.2f [expr {[lindex $results 0] - [lindex $results 1]}]
} -result 6.02

test harmonic-third {a third harmonic at -50 dBc folds to bin 503 and sets both figures} -body {
    set result [spectrum::analyse [with_harmonics {3 -50.0}] $cycles]
    list [figure $result sndr_db] [figure $result sfdr_db] [dict get $result spur_bin]
} -result {50.000 50.000 503}

test harmonic-largest-spur-low {the larger of two spurs sets the SFDR, larger one in the high bin} -body {
    set result [spectrum::analyse [with_harmonics {2 -60.0 3 -50.0}] $cycles]
    list [figure $result sndr_db] [figure $result sfdr_db] [dict get $result spur_bin]
} -result [list [format %.3f [expr {-10.0 * log10(1e-5 + 1e-6)}]] 50.000 503]

test harmonic-largest-spur-high {the larger of two spurs sets the SFDR, larger one in the low bin} -body {
    set result [spectrum::analyse [with_harmonics {2 -50.0 3 -60.0}] $cycles]
    list [figure $result sndr_db] [figure $result sfdr_db] [dict get $result spur_bin]
} -result [list [format %.3f [expr {-10.0 * log10(1e-5 + 1e-6)}]] 50.000 6]

test harmonic-nyquist-bin {a tone at Nyquist counts once, at its full power} -body {
    set record [spectrum::sine 1.0 $cycles]
    set n 0
    foreach level $record {
        lset record $n [expr {$level + 0.01 * ($n % 2 ? -1.0 : 1.0)}]
        incr n
    }
    set result [spectrum::analyse $record $cycles]
    list [figure $result sndr_db] [dict get $result spur_bin]
} -result [list [format %.3f [expr {10.0 * log10(0.5 / 1e-4)}]] 512]

# ----------------------------------------------------------------------------
# Records that cannot be analysed
# ----------------------------------------------------------------------------

test fail-empty {an empty record fails} -body {
    spectrum::analyse {} $cycles
} -returnCodes error -result {empty record}

test fail-short {a record one sample short fails} -body {
    spectrum::analyse [lrange [ideal_codes 10] 1 end] $cycles
} -returnCodes error -result {record has 1023 samples, expected 1024}

test fail-long {a record one sample long fails} -body {
    spectrum::analyse [concat [ideal_codes 10] 512] $cycles
} -returnCodes error -result {record has 1025 samples, expected 1024}

test fail-garbled {a sample that is no number fails} -body {
    spectrum::analyse [lreplace [ideal_codes 10] 300 300 51x] $cycles
} -returnCodes error -result {sample 300 is no number: 51x}

test fail-not-a-number {NaN is no sample} -body {
    spectrum::analyse [lreplace [ideal_codes 10] 7 7 NaN] $cycles
} -returnCodes error -result {sample 7 is no number: NaN}

test fail-infinite {an infinite sample fails} -body {
    spectrum::analyse [lreplace [ideal_codes 10] 8 8 -Inf] $cycles
} -returnCodes error -result {sample 8 is no number: -Inf}

test fail-common-factor {a cycle count that shares a factor with N fails} -body {
    spectrum::analyse [ideal_codes 10] 510
} -returnCodes error -result {cycle count 510 shares a factor with the record length 1024}

test fail-nyquist-cycles {a cycle count at N/2 fails} -body {
    spectrum::analyse [ideal_codes 10] 512
} -returnCodes error -match glob -result {cycle count 512 lies outside*}

test fail-zero-cycles {no cycles fails} -body {
    spectrum::analyse [ideal_codes 10] 0
} -returnCodes error -match glob -result {cycle count 0 lies outside*}

test fail-fractional-cycles {a fractional cycle count fails} -body {
    spectrum::analyse [ideal_codes 10] 509.5
} -returnCodes error -result {cycle count is no integer: 509.5}

test fail-no-signal {a constant record has no signal} -body {
    spectrum::analyse [lrepeat 1024 512] $cycles
} -returnCodes error -result {no signal in bin 509}

test fail-noiseless {a record with nothing beside the tone has no SNDR} -body {
    spectrum::analyse {0 1 0 -1} 1 4
} -returnCodes error -match glob -result {no noise or distortion*}

# ----------------------------------------------------------------------------
# Coherent input
# ----------------------------------------------------------------------------

test input-cycles {the largest prime below N/2} -body {
    list [spectrum::nyquist_cycles] [spectrum::nyquist_cycles 1000] [spectrum::nyquist_cycles 64]
} -result {509 499 31}

test input-levels {levels of the coherent sine} -body {
    set levels [spectrum::sine 290.0 $cycles]
    list [llength $levels] [format %.6f [lindex $levels 0]] \
         [format %.6f [lindex $levels 1]] [format %.6f [lindex $levels 256]]
} -result [list 1024 0.000000 [format %.6f [expr {290.0 * sin(2.0 * $spectrum::pi * 509 / 1024)}]] \
    [format %.6f [expr {290.0 * sin(2.0 * $spectrum::pi * 509 / 4)}]]]

test input-bad-cycles {the generator refuses a cycle count that is not coprime} -body {
    spectrum::sine 290.0 256
} -returnCodes error -match glob -result {cycle count 256 shares a factor*}

test input-bad-amplitude {the generator refuses an amplitude that is no number} -body {
    spectrum::sine 290mV $cycles
} -returnCodes error -result {sine amplitude is no number: 290mV}

# ----------------------------------------------------------------------------
# Model bench record
# ----------------------------------------------------------------------------

# Ideal stage from the measurement script and an ideal 8-bit backend across
# +-300 mV of residue, saturating at 0 and 255.
proc model_log {amplitude_mv {cycles 509}} {
    set lines [list "sndr_cycles $cycles"]
    set n 0
    foreach level [spectrum::sine $amplitude_mv $cycles] {
        set d [measure::ideal_code $level]
        set residue [measure::ideal_residue_mv $level $d]
        set b [expr {min(255, max(0, int(floor(($residue + 300.0) * 256.0 / 600.0))))}]
        lappend lines "sndr_code $n $d $b"
        incr n
    }
    return [join $lines \n]
}

proc direct_codes {amplitude_mv} {
    lmap level [spectrum::sine $amplitude_mv $::cycles] {
        expr {min(1023, max(0, int(floor($level * 1024.0 / 600.0 + 512.0))))}
    }
}

test model-ideal-stages {ideal stage and backend give the codes of an ideal 10-bit converter} -body {
    lassign [spectrum::model_record [model_log 290.0]] codes cycles
    list $cycles [expr {$codes eq [direct_codes 290.0]}]
} -result {509 1}

test model-ideal-sndr {SNDR of ideal stages at 290 mV} -body {
    set result [spectrum::model_sndr [model_log 290.0]]
    expr {abs([dict get $result sndr_db] - (61.96 + 20.0 * log10(290.0 / 300.0))) < 0.5}
} -result 1

test model-full-scale {the ends of the range combine to 0 and 1023} -body {
    spectrum::combine {0 0 3 6 6} {0 5 128 250 255}
} -result {0 5 512 1018 1023}

test model-backend-range {a backend code above 255 fails} -body {
    spectrum::combine {3 6} {128 256}
} -returnCodes error -result {backend code 256 is outside 0 to 255}

test model-stage-range {a stage code of 7 fails} -body {
    spectrum::combine {7} {0}
} -returnCodes error -result {stage code 7 is outside 0 to 6}

test model-missing-sample {a log one sample short fails} -body {
    spectrum::model_sndr [join [lrange [split [model_log 290.0] \n] 0 end-1] \n]
} -returnCodes error -result {record has 1023 samples, expected 1024}

test model-garbled {a garbled code line fails} -body {
    spectrum::model_sndr [string map {"sndr_code 17 " "sndr_code 17 x"} [model_log 290.0]]
} -returnCodes error -match glob -result {sndr_code line has a value that is no number*}

test model-out-of-order {a repeated sample index fails} -body {
    spectrum::model_sndr [string map {"sndr_code 18 " "sndr_code 17 "} [model_log 290.0]]
} -returnCodes error -result {sndr_code 17 is out of order}

test model-no-cycles {a log without its cycle count fails} -body {
    spectrum::model_sndr [join [lrange [split [model_log 290.0] \n] 1 end] \n]
} -returnCodes error -result {expected one sndr_cycles line, found 0}

# ----------------------------------------------------------------------------
# Scripts
# ----------------------------------------------------------------------------

test script-sinegen {the generator writes 1024 levels of the default sine} -body {
    close [file tempfile path]
    exec tclsh [file join $root scripts sinegen.tcl] $path 290
    set channel [open $path r]
    set levels [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list [llength $levels] [lindex $levels 0] [expr {abs([lindex $levels 1] - [lindex [spectrum::sine 290.0 509] 1]) < 1e-8}]
} -result {1024 0.000000000 1}

test script-sinegen-usage {the generator fails without an amplitude} -body {
    list [catch {exec tclsh [file join $root scripts sinegen.tcl] out.txt 2>@1} output] \
        [string match "*usage*" $output] [file exists out.txt]
} -result {1 1 0}

test script-sndr {the SNDR script prints the figures of a log} -body {
    set channel [file tempfile path]
    puts $channel [model_log 290.0]
    close $channel
    set output [exec tclsh [file join $root scripts sndr.tcl] $path]
    file delete $path
    set expected [dict get [spectrum::model_sndr [model_log 290.0]] sndr_db]
    list [llength [split $output \n]] [expr {[lsearch -exact $output sndr_db] == 0}] \
        [expr {abs([lindex $output 2] - $expected) < 1e-4}]
} -result {6 1 1}

test script-sndr-missing-log {the SNDR script fails without a log} -body {
    set status [catch {exec tclsh [file join $root scripts sndr.tcl] [file join $root tests cases no_such.log] 2>@1} output]
    list $status [string match "*no log*" $output]
} -result {1 1}

cleanupTests
