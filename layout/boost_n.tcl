# ============================================================================
# boost_n.tcl  PMOS-input booster layout
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width, length and fingers of one placed unit; each schematic device
# is the sum of its units.
set sizes {
    MT  {5.0  1.0  8}
    MD  {5.0  1.0  1}
    MR  {5.0  0.3  2}
    MS  {5.0  1.0  3}
    MC  {5.0  0.3  1}
    MP  {5.0  0.3  1}
    MM  {5.0  0.3  1}
    CC  {10.0 10.0}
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

# compensation capacitors outside the lanes, level with the middle row
lassign [dict get $sizes CC] w l
set ycap [expr {($bottom + $top) / 2.0 - $w / 2.0 - 0.6}]
draw::cap XPCC $w $l [expr {$left - $margin - $w - 1.2}] $ycap
draw::cap XNCC $w $l [expr {$right + $margin}] $ycap

draw::wire_rows {
    1,down VSS   XPCC.b
    1,down VSS   XNCC.b
    0,up   XPOUT XPCC.t
    0,up   XNOUT XNCC.t
} {
    INP XPIN  INN XNIN  OUTP XPOUT  OUTN XNOUT
    VREF VREF  PBIAS PBIAS  IBIAS IBIAS  NCAS NCAS  PCAS PCAS  VDD VDD  VSS VSS
}

draw::finish build/layout
