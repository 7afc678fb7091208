# ============================================================================
# spectrum.tcl  coherent sine record, spectrum and SNDR
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval spectrum {
    variable length        1024
    variable pi            3.14159265358979323846
    variable stage_top     6
    variable backend_top   255
    variable output_top    1023
}

# ----------------------------------------------------------------------------
# Record checks
# ----------------------------------------------------------------------------

proc spectrum::gcd {a b} {
    while {$b != 0} {
        set next [expr {$a % $b}]
        set a $b
        set b $next
    }
    return $a
}

# NaN and Inf pass [string is double], so the magnitude is compared as well.
proc spectrum::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc spectrum::check_record {samples length} {
    if {[llength $samples] == 0} {
        error "empty record"
    }
    if {[llength $samples] != $length} {
        error "record has [llength $samples] samples, expected $length"
    }
    set index 0
    foreach sample $samples {
        if {![is_finite $sample]} {
            error "sample $index is no number: $sample"
        }
        incr index
    }
}

proc spectrum::check_cycles {cycles length} {
    if {![string is integer -strict $cycles]} {
        error "cycle count is no integer: $cycles"
    }
    if {$cycles < 1 || 2 * $cycles >= $length} {
        error "cycle count $cycles lies outside 1 to [expr {($length - 1) / 2}]"
    }
    if {[gcd $cycles $length] != 1} {
        error "cycle count $cycles shares a factor with the record length $length"
    }
}

# ----------------------------------------------------------------------------
# Transforms
# ----------------------------------------------------------------------------

# Both return the real and imaginary parts of bins 0 to N/2.

proc spectrum::dft {samples} {
    variable pi
    set count [llength $samples]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos(2.0 * $pi * $n / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $n / $count)}]
    }
    set real {}
    set imaginary {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set sum_real 0.0
        set sum_imaginary 0.0
        set phase 0
        foreach sample $samples {
            set sum_real [expr {$sum_real + $sample * [lindex $cosines $phase]}]
            set sum_imaginary [expr {$sum_imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $k) % $count}]
        }
        lappend real $sum_real
        lappend imaginary $sum_imaginary
    }
    return [list $real $imaginary]
}

proc spectrum::fft {samples} {
    variable pi
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        error "an FFT needs a power of two samples, found $count"
    }

    # Bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$i & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset real $reversed [expr {double([lindex $samples $i])}]
    }

    # Twiddle factors
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count / 2} {incr n} {
        lappend cosines [expr {cos(2.0 * $pi * $n / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $n / $count)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set wr [lindex $cosines [expr {$k * $stride}]]
                set wi [expr {-[lindex $sines [expr {$k * $stride}]]}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }
    set last [expr {$count / 2}]
    return [list [lrange $real 0 $last] [lrange $imaginary 0 $last]]
}

proc spectrum::transform {samples} {
    set count [llength $samples]
    if {$count >= 2 && ($count & ($count - 1)) == 0} {
        return [fft $samples]
    }
    return [dft $samples]
}

# ----------------------------------------------------------------------------
# Sine analysis
# ----------------------------------------------------------------------------

# Mean-square power of each bin from 0 to N/2. Bins below Nyquist hold half
# of their power in the mirrored bin, so they count twice.
proc spectrum::bin_powers {samples} {
    lassign [transform $samples] real imaginary
    set count [llength $samples]
    set last [expr {$count / 2}]
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        set magnitude [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
        set scale [expr {($k == 0 || 2 * $k == $count) ? 1.0 : 2.0}]
        lappend powers [expr {$scale * $magnitude / double($count) / $count}]
    }
    return $powers
}

# No window: the record must hold a whole, coprime number of cycles, so the
# tone falls in one bin and every sample phase is distinct. DC is left out.
proc spectrum::analyse {samples cycles {length {}}} {
    if {$length eq {}} {
        set length $::spectrum::length
    }
    check_record $samples $length
    check_cycles $cycles $length
    set powers [bin_powers $samples]

    set signal [lindex $powers $cycles]
    set rest 0.0
    set spur 0.0
    set spur_bin {}
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k == $cycles} {
            continue
        }
        set power [lindex $powers $k]
        set rest [expr {$rest + $power}]
        if {$spur_bin eq {} || $power > $spur} {
            set spur $power
            set spur_bin $k
        }
    }
    if {$signal <= 0.0} {
        error "no signal in bin $cycles"
    }
    if {$rest <= 0.0 || $spur <= 0.0} {
        error "no noise or distortion outside bin $cycles, so no SNDR"
    }

    set sndr_db [expr {10.0 * log10($signal / $rest)}]
    return [dict create \
        signal_bin $cycles \
        amplitude  [expr {sqrt(2.0 * $signal)}] \
        sndr_db    $sndr_db \
        sfdr_db    [expr {10.0 * log10($signal / $spur)}] \
        spur_bin   $spur_bin \
        enob_bits  [expr {($sndr_db - 1.76) / 6.02}]]
}

proc spectrum::report {result} {
    set lines {}
    foreach name {sndr_db sfdr_db enob_bits amplitude signal_bin spur_bin} {
        lappend lines [format "%s = %.6g" $name [dict get $result $name]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Coherent input
# ----------------------------------------------------------------------------

proc spectrum::is_prime {value} {
    if {$value < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $value} {incr divisor} {
        if {$value % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# Largest prime cycle count below N/2 that is coprime with N.
proc spectrum::nyquist_cycles {{length {}}} {
    if {$length eq {}} {
        set length $::spectrum::length
    }
    for {set cycles [expr {($length - 1) / 2}]} {$cycles >= 2} {incr cycles -1} {
        if {[is_prime $cycles] && [gcd $cycles $length] == 1} {
            return $cycles
        }
    }
    error "no prime cycle count below half of $length samples"
}

proc spectrum::sine {amplitude cycles {length {}} {offset 0.0}} {
    variable pi
    if {$length eq {}} {
        set length $::spectrum::length
    }
    foreach {name value} [list amplitude $amplitude offset $offset] {
        if {![is_finite $value]} {
            error "sine $name is no number: $value"
        }
    }
    check_cycles $cycles $length
    set levels {}
    for {set n 0} {$n < $length} {incr n} {
        lappend levels [expr {$offset + $amplitude * sin(2.0 * $pi * (($cycles * $n) % $length) / $length)}]
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Model bench record
# ----------------------------------------------------------------------------

proc spectrum::combine {stage backend} {
    variable stage_top
    variable backend_top
    variable output_top
    set codes {}
    foreach d $stage b $backend {
        if {![string is integer -strict $d] || $d < 0 || $d > $stage_top} {
            error "stage code $d is outside 0 to $stage_top"
        }
        if {![string is integer -strict $b] || $b < 0 || $b > $backend_top} {
            error "backend code $b is outside 0 to $backend_top"
        }
        lappend codes [expr {min($output_top, max(0, 128 * $d + $b))}]
    }
    return $codes
}

# One sndr_cycles line and one sndr_code line (index, stage code, backend
# code) per sample, in order from 0.
proc spectrum::model_record {text} {
    set found [measure::records $text sndr_cycles {cycles}]
    if {[llength $found] != 1} {
        error "expected one sndr_cycles line, found [llength $found]"
    }
    set cycles [lindex $found 0 0]
    set stage {}
    set backend {}
    foreach row [measure::records $text sndr_code {n stage backend}] {
        lassign $row n d b
        if {$n != [llength $stage]} {
            error "sndr_code $n is out of order"
        }
        lappend stage $d
        lappend backend $b
    }
    return [list [combine $stage $backend] $cycles]
}

proc spectrum::model_sndr {text} {
    lassign [model_record $text] codes cycles
    return [analyse $codes $cycles]
}
