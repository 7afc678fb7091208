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
    MR  {5.0  0.3  2}
    MS  {5.0  1.0  3}
    MC  {5.0  0.3  1}
    MP  {5.0  0.3  1}
    MM  {5.0  0.3  1}
    CC  {8.0  8.0}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Bottom to top: type, nets in the band below, nets in the band above, and
# units as name, size, gate, drain, source. Reference (R) and output (O)
# units of each pair alternate about the pair's centre; D units are dummies.
set rows {
    nmos {VSS} {IBIAS NCAS FR FO XR OUT} {
        DC1  MS  VSS    VSS  VSS
        MSR1 MS  IBIAS  FR   VSS
        MSO1 MS  IBIAS  FO   VSS
        MSO2 MS  IBIAS  FO   VSS
        MSR2 MS  IBIAS  FR   VSS
        MCR  MC  NCAS   XR   FR
        MCO  MC  NCAS   OUT  FO
        DC2  MC  VSS    VSS  VSS
    }
    pmos {VDD FR FO XR OUT} {VREF IN PCAS BS MR MO} {
        DB1  MR  VDD    VDD  VDD
        MR1  MR  VREF   FR   BS
        MI1  MR  IN     FO   BS
        MI2  MR  IN     FO   BS
        MR2  MR  VREF   FR   BS
        MPR1 MP  PCAS   XR   MR
        MPO1 MP  PCAS   OUT  MO
        MPO2 MP  PCAS   OUT  MO
        MPR2 MP  PCAS   XR   MR
        DB2  MP  VDD    VDD  VDD
    }
    pmos {VDD BS MR MO} {XR PBIAS} {
        DA1  MM  VDD    VDD  VDD
        MT   MT  PBIAS  BS   VDD
        MMR  MM  XR     MR   VDD
        MMO  MM  XR     MO   VDD
        DA2  MM  VDD    VDD  VDD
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
    0,down VSS   XPCC.b
    0,down VSS   XNCC.b
    0,up   XPOUT XPCC.t
    0,up   XNOUT XNCC.t
} {
    INP XPIN  INN XNIN  OUTP XPOUT  OUTN XNOUT
    VREF VREF  PBIAS PBIAS  IBIAS IBIAS  NCAS NCAS  PCAS PCAS  VDD VDD  VSS VSS
}

draw::finish build/layout
