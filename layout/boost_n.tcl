# ============================================================================
# boost_n.tcl  PMOS-input booster layout
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width, length and fingers of one placed unit; each schematic device
# is the sum of its units. RZ and CC are width and length.
set sizes {
    MT  {5.0  1.0  8}
    MD  {5.0  1.0  1}
    MR  {5.0  0.3  2}
    MS  {5.0  1.0  3}
    MC  {5.0  0.3  1}
    MP  {5.0  0.3  1}
    MM  {5.0  0.3  1}
    RZ  {0.5  10.0}
    CC  {7.5  7.5}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Bottom to top: type, nets in the band below, nets in the band above, and
# units as name, size, gate, drain, source. The sinks and NMOS cascodes sit
# in the middle row, so the folding nodes reach the input pair above and the
# mirror node and output reach the mirror below without passing a row.
# Reference (R) and output (O) units of each pair alternate about the pair's
# centre; D units are dummies. The two folding nodes, and the mirror node
# and the output, never run side by side, because both pairs swing apart.
set rows {
    pmos {VDD} {OUT PCAS MR MO XR} {
        DA1  MM  VDD    VDD  VDD
        MMR  MM  XR     MR   VDD
        MMO  MM  XR     MO   VDD
        MPR1 MP  PCAS   XR   MR
        MPO1 MP  PCAS   OUT  MO
        MPO2 MP  PCAS   OUT  MO
        MPR2 MP  PCAS   XR   MR
        DA2  MP  VDD    VDD  VDD
    }
    nmos {OUT VSS XR} {FO IBIAS NCAS FR} {
        DC1  MD  VSS    VSS  VSS
        MSR1 MS  IBIAS  FR   VSS
        MSO1 MS  IBIAS  FO   VSS
        MSO2 MS  IBIAS  FO   VSS
        MSR2 MS  IBIAS  FR   VSS
        MCR  MC  NCAS   XR   FR
        MCO  MC  NCAS   OUT  FO
        DC2  MC  VSS    VSS  VSS
    }
    pmos {FO VDD FR} {VREF IN PBIAS BS} {
        DB1  MR  VDD    VDD  VDD
        MR1  MR  VREF   FR   BS
        MI1  MR  IN     FO   BS
        MI2  MR  IN     FO   BS
        MR2  MR  VREF   FR   BS
        MT   MT  PBIAS  BS   VDD
        DB2  MD  VDD    VDD  VDD
    }
}

# Nets of one side, which take the side's prefix
set local {IN OUT BS FR FO XR MR MO}

set gap     2.4
set middle  6.0
set margin  6.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

draw::start boost_n

set half [expr {$middle / 2.0}]
lassign [draw::rows $rows [list XP -$half -1 XN $half 1] $sizes $local $gap] left bottom right top

# compensation outside the lanes, level with the middle row
lassign [dict get $sizes RZ] rw rl
lassign [dict get $sizes CC] cw cl
set cy [expr {($bottom + $top) / 2.0}]
set extra {}
foreach {prefix sense edge} [list XP -1 [expr {$left - $margin}] XN 1 [expr {$right + $margin}]] {
    set resistor [draw::res ${prefix}RZ $rw $rl 0.0 0.0]
    lassign [dict get $resistor bbox] x1 y1 x2 y2
    lassign [dict get $resistor R1] xr yr
    set dx [expr {$sense < 0 ? $edge - $x2 : $edge - $x1}]
    draw::shift ${prefix}RZ $dx [expr {$cy - $yr}]
    set xr [expr {$xr + $dx}]

    # Top plate reached from the resistor's side on both halves, to keep
    # the two output nodes equal.
    set access [expr {$xr + $sense * 2.5}]
    set capacitor [draw::cap ${prefix}CC $cw $cl 0.0 [expr {$cy - ($cw + 1.2) / 2.0}]]
    lassign [dict get $capacitor bbox] x1 y1 x2 y2
    set dx [expr {$sense < 0 ? $access - 1.7 - $x2 : $access + 1.7 - $x1}]
    draw::shift ${prefix}CC $dx
    set plate [expr {$sense < 0 ? $x1 + $dx - 0.8 : $x2 + $dx + 0.8}]

    draw::net ${prefix}CZ $cy [list ${prefix}RZ.1 ${prefix}CC.t@$access]
    lappend extra \
        0,up   ${prefix}OUT ${prefix}RZ.2 \
        1,down VSS          ${prefix}RZ.b@[expr {$xr - $sense * 0.7}] \
        1,down VSS          ${prefix}CC.b@$plate
}

draw::wire_rows $extra {
    INP XPIN  INN XNIN  OUTP XPOUT  OUTN XNOUT
    VREF VREF  PBIAS PBIAS  IBIAS IBIAS  NCAS NCAS  PCAS PCAS  VDD VDD  VSS VSS
}

draw::finish build/layout
