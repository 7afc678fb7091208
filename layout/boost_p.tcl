# ============================================================================
# boost_p.tcl  NMOS-input booster layout
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width, length and fingers of one placed unit; each schematic device
# is the sum of its units.
set sizes {
    MT  {5.0  1.0  6}
    MD  {5.0  1.0  1}
    MR  {5.0  0.3  1}
    MS  {5.0  1.0  4}
    MC  {5.0  0.3  1}
    MN  {5.0  0.3  1}
    MM  {2.5  0.3  1}
    CC  {7.3  7.3}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Bottom to top: type, nets in the band below, nets in the band above, and
# units as name, size, gate, drain, source. The PMOS sinks and cascodes sit
# in the middle row, so the folding nodes reach the input pair above and the
# mirror node and output reach the mirror below without passing a row.
# Reference (R) and output (O) units of each pair alternate about the pair's
# centre; D units are dummies. The two folding nodes, and the mirror node
# and the output, never run side by side, because both pairs swing apart.
set rows {
    nmos {VSS} {OUT NCAS MR MO XR} {
        DA1  MM  VSS    VSS  VSS
        MMR  MM  XR     MR   VSS
        MMO  MM  XR     MO   VSS
        MNR  MN  NCAS   XR   MR
        MNO  MN  NCAS   OUT  MO
        DA2  MN  VSS    VSS  VSS
    }
    pmos {OUT VDD XR} {FO PBIAS PCAS FR} {
        DC1  MD  VDD    VDD  VDD
        MSR1 MS  PBIAS  FR   VDD
        MSO1 MS  PBIAS  FO   VDD
        MSO2 MS  PBIAS  FO   VDD
        MSR2 MS  PBIAS  FR   VDD
        MCR1 MC  PCAS   XR   FR
        MCO1 MC  PCAS   OUT  FO
        MCO2 MC  PCAS   OUT  FO
        MCR2 MC  PCAS   XR   FR
        DC2  MC  VDD    VDD  VDD
    }
    nmos {FO VSS FR} {VREF IN IBIAS BS} {
        DB1  MR  VSS    VSS  VSS
        MR1  MR  VREF   FR   BS
        MI1  MR  IN     FO   BS
        MI2  MR  IN     FO   BS
        MR2  MR  VREF   FR   BS
        MT   MT  IBIAS  BS   VSS
        DB2  MD  VSS    VSS  VSS
    }
}

# Nets of one side, which take the side's prefix
set local {IN OUT BS FR FO XR MR MO}

set gap     2.4
set middle  6.0
set margin  7.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

draw::start boost_p

set half [expr {$middle / 2.0}]
lassign [draw::rows $rows [list XP -$half -1 XN $half 1] $sizes $local $gap] left bottom right top

# compensation capacitors outside the lanes, level with the middle row
lassign [dict get $sizes CC] w l
set ycap [expr {($bottom + $top) / 2.0 - $w / 2.0 - 0.6}]
draw::cap XPCC $w $l [expr {$left - $margin - $w - 1.2}] $ycap
draw::cap XNCC $w $l [expr {$right + $margin}] $ycap

draw::wire_rows {
    0,down VSS   XPCC.b
    0,down VSS   XNCC.b
    0,up   XPOUT XPCC.t
    0,up   XNOUT XNCC.t
} {
    INP XPIN  INN XNIN  OUTP XPOUT  OUTN XNOUT
    VREF VREF  PBIAS PBIAS  IBIAS IBIAS  NCAS NCAS  PCAS PCAS  VDD VDD  VSS VSS
}

draw::finish build/layout
