# ============================================================================
# plots.tcl  datasheet plots drawn with ImageMagick
# ============================================================================
#
# tclsh scripts/plots.tcl residue STAGE_POST_LOG OUT.png
# tclsh scripts/plots.tcl spectrum SNDR_LOG OUT.png
# tclsh scripts/plots.tcl step MODEL_STAGE_LOG OUT.png
# tclsh scripts/plots.tcl thresholds VALUES_CSV OUT.png

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval plots {
    variable width  640
    variable height 400
    variable left   70
    variable right  20
    variable top    30
    variable bottom 50
    variable font   DejaVu-Sans
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc plots::x_pixel {value low high} {
    variable width
    variable left
    variable right
    return [expr {$left + ($value - $low) / double($high - $low) * ($width - $left - $right)}]
}

proc plots::y_pixel {value low high} {
    variable height
    variable top
    variable bottom
    return [expr {$height - $bottom - ($value - $low) / double($high - $low) * ($height - $top - $bottom)}]
}

# Frame, ticks and labels; each axis is {low high step label}
proc plots::frame {title x_axis y_axis} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $x_axis x_low x_high x_step x_label
    lassign $y_axis y_low y_high y_step y_label
    set draw {}
    lappend draw "stroke #c0c0c0" "fill none"
    for {set x $x_low} {$x <= $x_high + 1e-9} {set x [expr {$x + $x_step}]} {
        set px [x_pixel $x $x_low $x_high]
        lappend draw [format "line %.1f %d %.1f %d" $px $top $px [expr {$height - $bottom}]]
    }
    for {set y $y_low} {$y <= $y_high + 1e-9} {set y [expr {$y + $y_step}]} {
        set py [y_pixel $y $y_low $y_high]
        lappend draw [format "line %d %.1f %d %.1f" $left $py [expr {$width - $right}] $py]
    }
    lappend draw "stroke black"
    lappend draw [format "rectangle %d %d %d %d" $left $top [expr {$width - $right}] [expr {$height - $bottom}]]
    lappend draw "stroke none" "fill black" "font-size 12"
    for {set x $x_low} {$x <= $x_high + 1e-9} {set x [expr {$x + $x_step}]} {
        set px [x_pixel $x $x_low $x_high]
        set label [format %g $x]
        lappend draw [format "text %.1f %d '%s'" [expr {$px - 3.5 * [string length $label]}] [expr {$height - $bottom + 16}] $label]
    }
    for {set y $y_low} {$y <= $y_high + 1e-9} {set y [expr {$y + $y_step}]} {
        set py [y_pixel $y $y_low $y_high]
        lappend draw [format "text %d %.1f '%s'" 8 [expr {$py + 4}] [format %g $y]]
    }
    lappend draw "font-size 13"
    lappend draw [format "text %d %d '%s'" [expr {$width / 2 - 60}] [expr {$height - 12}] $x_label]
    lappend draw [format "text %d %d '%s'" $left 20 "$title ($y_label)"]
    return $draw
}

proc plots::polyline {points x_axis y_axis colour} {
    lassign $x_axis x_low x_high
    lassign $y_axis y_low y_high
    set coordinates {}
    foreach {x y} $points {
        set y [expr {min($y_high, max($y_low, $y))}]
        lappend coordinates [format "%.1f,%.1f" [x_pixel $x $x_low $x_high] [y_pixel $y $y_low $y_high]]
    }
    return [list "stroke $colour" "stroke-width 1.5" "fill none" "polyline [join $coordinates { }]" "stroke-width 1"]
}

proc plots::markers {points x_axis y_axis colour} {
    lassign $x_axis x_low x_high
    lassign $y_axis y_low y_high
    set draw [list "stroke none" "fill $colour"]
    foreach {x y} $points {
        set px [x_pixel $x $x_low $x_high]
        set py [y_pixel $y $y_low $y_high]
        lappend draw [format "circle %.1f %.1f %.1f %.1f" $px $py [expr {$px + 3}] $py]
    }
    return $draw
}

proc plots::write {draw output} {
    variable width
    variable height
    variable font
    exec convert -size ${width}x$height xc:white -font $font -draw [join $draw \n] +dither -colors 16 PNG8:$output
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# Residue of the stage bench's 32 levels against the input, with the ideal
# transfer 4 Vin - D Vref between the thresholds.
proc plots::residue {text output} {
    set measured {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> n level ideal code residue]} {
            if {$n <= 32} {
                lappend measured $level $residue
            }
        }
    }
    if {[llength $measured] != 64} {
        error "expected 32 levels in the stage table, found [expr {[llength $measured] / 2}]"
    }
    set x_axis {-300 300 100 {input (mV)}}
    set y_axis {-300 300 100 mV}
    set draw [frame "Residue against input, stage bench" $x_axis $y_axis]
    set ideal {}
    set edges {-300 -187.5 -112.5 -37.5 37.5 112.5 187.5 300}
    for {set k 0} {$k < 7} {incr k} {
        set low [lindex $edges $k]
        set high [lindex $edges [expr {$k + 1}]]
        set segment {}
        foreach x [list $low $high] {
            lappend segment $x [expr {4.0 * $x - ($k - 3) * 300.0}]
        }
        lappend draw {*}[polyline $segment $x_axis $y_axis #808080]
    }
    lappend draw {*}[markers $measured $x_axis $y_axis #c00000]
    write $draw $output
}

# Spectrum of the model's coherent sine record, in dB below the tone.
proc plots::spectrum {text output} {
    lassign [spectrum::model_record $text] codes cycles
    set powers [spectrum::bin_powers $codes]
    set signal [lindex $powers $cycles]
    set count [llength $codes]
    set points {}
    for {set k 1} {$k < [llength $powers]} {incr k} {
        set power [expr {max([lindex $powers $k], $signal * 1e-15)}]
        lappend points [expr {$k * 40.0 / $count}] [expr {10.0 * log10($power / $signal)}]
    }
    set result [spectrum::analyse $codes $cycles]
    set title [format "Model output spectrum, SNDR %.1f dB" [dict get $result sndr_db]]
    set x_axis {0 20 5 {frequency (MHz)}}
    set y_axis {-120 0 20 dBc}
    set draw [frame $title $x_axis $y_axis]
    lappend draw {*}[polyline $points $x_axis $y_axis #0030a0]
    write $draw $output
}

# The judged full-scale step of the model bench's stage run: residue against
# time after the rise of PH2, from its stage_read lines of conversion 2.
proc plots::step {text output} {
    set points {}
    foreach row [measure::records $text stage_read {conversion at residue common cmctl}] {
        lassign $row conversion at residue
        if {$conversion == 2} {
            lappend points $at [expr {1e3 * $residue}]
        }
    }
    if {[llength $points] < 10} {
        error "expected the reads of conversion 2, found [expr {[llength $points] / 2}]"
    }
    set x_axis {0 13 1 {time after the rise of PH2 (ns)}}
    set y_axis {-150 350 50 mV}
    set draw [frame "Residue of the full-scale step, stage run of the model bench" $x_axis $y_axis]
    lappend draw {*}[polyline $points $x_axis $y_axis #0030a0]
    lappend draw {*}[markers $points $x_axis $y_axis #0030a0]
    write $draw $output
}

# Worst threshold error of each mismatch sample, from a run's values.csv.
proc plots::thresholds {text output} {
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^threshold,tt sample (\d+),([-0-9.eE+]+),mV,} $line -> sample value]} {
            lappend points $sample $value
        }
    }
    if {[llength $points] == 0} {
        error "no threshold samples in the values"
    }
    set x_axis {0 21 1 {mismatch sample at tt}}
    set y_axis {0 30 5 mV}
    set draw [frame "Worst threshold error of each sample, limit 25 mV" $x_axis $y_axis]
    lappend draw {*}[polyline {0 25 21 25} $x_axis $y_axis #c00000]
    lappend draw {*}[markers $points $x_axis $y_axis #0030a0]
    write $draw $output
}

measure::run {
    if {[llength $argv] != 3} {
        error "usage: plots.tcl residue|spectrum|step|thresholds LOG OUT.png"
    }
    lassign $argv kind log output
    set text [measure::read_text $log]
    switch -- $kind {
        residue    { plots::residue $text $output }
        step       { plots::step $text $output }
        thresholds { plots::thresholds $text $output }
        spectrum { plots::spectrum $text $output }
        default  { error "unknown plot $kind" }
    }
    puts "plots: $output"
}
