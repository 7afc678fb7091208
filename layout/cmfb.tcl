# ============================================================================
# cmfb.tcl  switched-capacitor CMFB layout
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

#            w     l     nf
set switch_n {0.5  0.3   1}
set switch_p {1.0  0.2   1}
#            w     l
set sense    {5.0  5.0}
set bank     {3.6  3.6}

# Switches in column order: drain side, source side, gate. The output and
# CMCTL switches take the columns next to the capacitors, so the output buses
# stay short; the reference switches run out to the left.
set switches {
    SA1 AOP VOCM  P1   SB1 BOP VOCM  P2
    SA3 AON VOCM  P1   SB3 BON VOCM  P2
    SA2 ACP VBCM  P1   SB2 BCP VBCM  P2
    SA4 ACN VBCM  P1   SB4 BCN VBCM  P2
    SA6 ACP CMCTL P2   SB6 BCP CMCTL P1
    SA8 ACN CMCTL P2   SB8 BCN CMCTL P1
    SA5 AOP OUTP  P2   SA7 AON OUTN  P2
    SB5 BOP OUTP  P1   SB7 BON OUTN  P1
}

# Capacitors by row: name, size, top plate, bottom plate
set capacitors {
    XCAP bank AOP ACP    XCCP sense OUTP CMCTL   XCBP bank BOP BCP
    XCAN bank AON ACN    XCCN sense OUTN CMCTL   XCBN bank BON BCN
}

set pitch 4.2
set x0    2.0
set yn    6.0
set yp    10.5

# ----------------------------------------------------------------------------
# Switch array
# ----------------------------------------------------------------------------

draw::start cmfb

set column 0
set gates {}
foreach {name drain source gate} $switches {
    set x [expr {$x0 + $column * $pitch}]
    lassign $switch_n w l nf
    draw::mos ${name}N nmos $w $l $nf $x $yn
    lassign $switch_p w l nf
    draw::mos ${name}P pmos $w $l $nf $x $yp
    set left [expr {min([lindex [dict get $draw::devices(${name}N) bbox] 0], [lindex [dict get $draw::devices(${name}P) bbox] 0]) - 0.7}]
    set right [expr {max([lindex [dict get $draw::devices(${name}N) bbox] 2], [lindex [dict get $draw::devices(${name}P) bbox] 2]) + 0.7}]
    lappend members($drain) ${name}N.d@$left ${name}P.d@$left
    lappend members($source) ${name}N.s@$right ${name}P.s@$right
    lappend members($gate) ${name}N.g
    lappend members(${gate}B) ${name}P.g
    incr column
}
set columns $column

# ----------------------------------------------------------------------------
# Ties and well
# ----------------------------------------------------------------------------

set xend [expr {$x0 + $columns * $pitch}]
set nbottom [lindex [dict get $draw::devices(SA1N) bbox] 1]
set ptop [lindex [dict get $draw::devices(SA1P) bbox] 3]
draw::tie TAPN p [expr {$x0 - 1.0}] [expr {$nbottom - 1.2}] $xend
draw::tie TAPP n [expr {$x0 - 1.0}] [expr {$ptop + 1.4}] $xend
draw::well [expr {$x0 - 1.6}] [expr {$yp - 1.2}] [expr {$xend + 0.6}] [expr {$ptop + 2.2}]

# Tie jumpers run in the gaps between columns
foreach column {0 5 10 14} {
    set left [lindex [dict get $draw::devices([lindex $switches [expr {$column * 4}]]P) bbox] 2]
    set right [lindex [dict get $draw::devices([lindex $switches [expr {$column * 4 + 4}]]N) bbox] 0]
    set x [expr {($left + $right) / 2.0}]
    lappend members(VSS) TAPN.x@$x
    lappend members(VDD) TAPP.x@$x
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Beside the array and above the buses, the upper row shifted so that its
# jumpers pass clear of the lower row's vias
set row 0
foreach {ycap shift} [list [expr {$ptop + 4.0}] 0.0 [expr {$ptop + 11.5}] 1.5] {
    set x [expr {$xend + 2.0 + $shift}]
    foreach {name size top bottom} [lrange $capacitors [expr {$row * 12}] [expr {$row * 12 + 11}]] {
        lassign [set $size] w l
        set device [draw::cap $name $w $l $x $ycap]
        lappend members($top) $name.t
        lappend members($bottom) $name.b
        set x [expr {[lindex [dict get $device bbox] 2] + 5.2}]
    }
    incr row
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

set low [expr {$nbottom - 2.4}]
set high [expr {$ptop + 3.0}]
set buses {
    P1    low  0
    P2    low  1
    VSS   low  2
    P1B   high 0
    P2B   high 1
    VDD   high 2
}
# Each bank's output node has its own CMCTL node as one neighbour and a
# reference level or nothing as the other, so that OUTP and OUTN see the same
# coupling to CMCTL in both phases.
set middle {AOP ACP ACN AON VOCM BOP BCP BCN BON VBCM - OUTP CMCTL OUTN}
foreach {net side slot} $buses {
    set y [expr {$side eq "low" ? $low - $slot * 0.8 : $high + $slot * 0.8}]
    set ends [draw::net $net $y $members($net)]
    set place($net) [list [lindex $ends 0] $y]
}
set slot 0
foreach net $middle {
    if {$net eq "-"} {
        incr slot
        continue
    }
    set y [expr {$nbottom - 0.6 + $slot * 0.7}]
    set ends [draw::net $net $y $members($net)]
    set place($net) [list [lindex $ends 0] $y]
    incr slot
}

foreach net {OUTP OUTN CMCTL VOCM VBCM P1 P1B P2 P2B VDD VSS} {
    draw::pin $net {*}$place($net)
}

draw::finish build/layout
