# ============================================================================
# ota.tcl  telescopic OTA core and bias layout
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width, length and fingers of one placed unit; each schematic device
# is the sum of its units.
set sizes {
    TAIL   {5.0   1.0   9}
    TD     {5.0   1.0   1}
    PAIR   {5.0   0.2   8}
    PD     {5.0   0.2   1}
    NCAS   {5.0   0.3   7}
    ND     {5.0   0.3   1}
    PCAS   {5.0   0.2  13}
    LOAD   {5.0   0.5  11}
    LD     {5.0   0.5   1}
    NU3    {5.0   1.0   3}
    NH2    {3.75  1.0   2}
    NU1    {5.0   1.0   1}
    PU4    {5.0   1.0   4}
    PU2    {5.0   1.0   2}
    NREP   {5.0   0.2   1}
    NLC    {2.6   0.2   1}
    NDIO   {2.5   0.3   1}
    NDD    {5.0   0.3   1}
    PREP   {2.645 0.5   2}
    PRC    {2.2   0.2   1}
    PDIO   {5.0   0.3   1}
}

# Resistors (width, length, top end, bottom end) and capacitors (side, top
# plate); every resistor ring and capacitor bottom plate is on VSS.
set resistors {
    XRA   {0.5  51.4  VA    VSS}
    XRRS  {0.5  32.0  VRST  VSS}
    XRS   {0.5  13.4  SR    VSS}
    XRC   {0.5  30.3  VDD   VC}
    XRN   {0.5  29.2  NCAS  NX}
    XRP   {0.5  29.2  PX    PCAS}
}
set capacitors {
    XCRS1  {20.0  VRST}
    XCRS2  {20.0  VRST}
    XCCMI  {12.0  VCMI}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Bottom to top: type, tracks in the band below, tracks in the band above,
# and units as name, size, gate, drain, source. The tail is split over two
# rows with the bias unit XMNB at the centre of the upper one. The input pair
# is a cross-quad of 8-finger units over two rows. D units are dummies.
#
# The cascode and load rows put the N half on the left and the P half on the
# right, mirrored about the centre, so OUTN and OUTP, CN and CP, and GNN and
# GNP each share one track without meeting. The cascode rows reach one output
# bus between them and the PMOS cascode sources reach the load row's bus, so
# none of these nets has a riser. Empty tracks keep the output and cascode
# source buses off their neighbours. The load halves lose their common
# centroid, which only shifts the stage offset that the redundancy absorbs.
set rows {
    nmos {VSS} {IBIAS S} {
        DT1    TD     VSS    VSS   VSS
        XMTa   TAIL   IBIAS  S     VSS
        XMTb   TAIL   IBIAS  S     VSS
        XMTc   TAIL   IBIAS  S     VSS
        XMTd   TAIL   IBIAS  S     VSS
        XMTe   TAIL   IBIAS  S     VSS
        XMTf   TAIL   IBIAS  S     VSS
        DT2    TD     VSS    VSS   VSS
    }
    nmos {VSS} {IBIAS S} {
        DT3    TD     VSS    VSS   VSS
        XMTg   TAIL   IBIAS  S     VSS
        XMTh   TAIL   IBIAS  S     VSS
        XMTi   TAIL   IBIAS  S     VSS
        XMNB   NU3    IBIAS  IBIAS VSS
        XMTj   TAIL   IBIAS  S     VSS
        XMTk   TAIL   IBIAS  S     VSS
        XMTl   TAIL   IBIAS  S     VSS
        DT4    TD     VSS    VSS   VSS
    }
    nmos {VSS S} {AN INP INN AP} {
        DP1    PD     VSS    VSS   VSS
        XM1a   PAIR   INP    AN    S
        XM2a   PAIR   INN    AP    S
        DP2    PD     VSS    VSS   VSS
    }
    nmos {VSS S} {AN INP INN AP} {
        DP3    PD     VSS    VSS   VSS
        XM2b   PAIR   INN    AP    S
        XM1b   PAIR   INP    AN    S
        DP4    PD     VSS    VSS   VSS
    }
    nmos {AN VSS AP} {GNN|GNP - ^OUTN|OUTP} {
        DN1    ND     VSS    VSS   VSS
        XMCNa  NCAS   GNN    OUTN  AN
        XMCNb  NCAS   GNN    OUTN  AN
        XMCPb  NCAS   GNP    OUTP  AP
        XMCPa  NCAS   GNP    OUTP  AP
        DN2    ND     VSS    VSS   VSS
    }
    pmos {VDD - OUTN|OUTP} {GPN - - GPP - ^CN|CP} {
        DC1    PD     VDD    VDD   VDD
        XMPCNa PCAS   GPN    OUTN  CN
        XMPCNb PCAS   GPN    OUTN  CN
        XMPCPb PCAS   GPP    OUTP  CP
        XMPCPa PCAS   GPP    OUTP  CP
        DC2    PD     VDD    VDD   VDD
    }
    pmos {VDD - CN|CP} {VBCM CMCTL} {
        DL1    LD     VDD    VDD   VDD
        XMLNFa LOAD   VBCM   CN    VDD
        XMLNCa LOAD   CMCTL  CN    VDD
        XMLNCb LOAD   CMCTL  CN    VDD
        XMLNFb LOAD   VBCM   CN    VDD
        XMLPFb LOAD   VBCM   CP    VDD
        XMLPCb LOAD   CMCTL  CP    VDD
        XMLPCa LOAD   CMCTL  CP    VDD
        XMLPFa LOAD   VBCM   CP    VDD
        DL2    LD     VDD    VDD   VDD
    }
    nmos {VSS SR ND} {IBIAS PBIAS VC VBCM PCAS VCMI NX} {
        DB1    NU1    VSS    VSS   VSS
        XMNPB  NU3    IBIAS  PBIAS VSS
        XMNP   NH2    IBIAS  PCAS  VSS
        XMNC   NH2    IBIAS  VC    VSS
        XMNL   NH2    IBIAS  ND    VSS
        XMNLC  NLC    VCMI   VBCM  ND
        XMIR   NREP   VCMI   VCMI  SR
        XMNX   NDIO   NX     NX    VSS
        DB2    NDD    VSS    VSS   VSS
    }
    pmos {VDD PBIAS - GPP - GPN - VCMI VA VRST NCAS VBCM PX RD} {} {
        DQ1    PU2    VDD    VDD   VDD
        XMPB   PU4    PBIAS  PBIAS VDD
        XMPR   PU4    PBIAS  VCMI  VDD
        XMPN   PU2    PBIAS  NCAS  VDD
        XMPA   PU2    PBIAS  VA    VDD
        XMPRS  PU2    PBIAS  VRST  VDD
        XMPL   PREP   VBCM   RD    VDD
        XMRC1  PRC    GPP    VBCM  RD
        XMRC2  PRC    GPN    VBCM  RD
        XMPX   PDIO   PX     PX    VDD
        DQ2    PDIO   VDD    VDD   VDD
    }
}

set mirrored {XMCPb XMCPa XMPCPb XMPCPa XMLPFb XMLPCb XMLPCa XMLPFa}

set gap     2.4
set margin  6.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

draw::start ota

# Drain vias over the middle 40 % of each finger only. The shorter Metal2
# drain stripes take about 4.5 fF off each output and 6.5 fF off CP and CN.
set draw::drain_vias 40

lassign [draw::rows $rows {"" 0.0 0} $sizes {} $gap $mirrored] left bottom right top

# band of every bus, by net, from the highest row down
set home {}
for {set index [expr {[llength $rows] / 4 - 1}]} {$index >= 0} {incr index -1} {
    foreach side {up down} {
        foreach key [array names draw::band $index,$side,*] {
            set net [lindex [split $key ,] 2]
            if {![dict exists $home $net]} {
                dict set home $net [list $index,$side $draw::band($key)]
            }
        }
    }
}

# Resistors in columns beside the lanes, each with its top end 1.5 um above
# its top net's bus. The bottom end and the ring reach their net's highest
# bus under that one, so the jumpers of the two ends never overlap.
set extra {}
set x [expr {$right + $margin}]
foreach {name values} $resistors {
    lassign $values w l upper lower
    set device [draw::res $name $w $l $x 0.0]
    lassign [dict get $device R1] xr yr
    lassign [dict get $home $upper] key ytop
    draw::shift $name 0.0 [expr {$ytop + 1.5 - $yr}]
    lappend extra $key $upper $name.1
    foreach {net terminal} [list $lower $name.2 VSS $name.b@[expr {$xr + 0.7}]] {
        set best ""
        foreach key [array names draw::band *,$net] {
            set y $draw::band($key)
            if {$y < $ytop - 0.8 && ($best eq "" || $y > [lindex $best 1])} {
                set best [list [join [lrange [split $key ,] 0 1] ,] $y]
            }
        }
        if {$best eq ""} {error "$name: no $net bus under $upper"}
        lappend extra [lindex $best 0] $net $terminal
    }
    set x [expr {[lindex [dict get $draw::devices($name) bbox] 2] + 1.6}]
}

# capacitors stacked in one column, bottom plates to the lowest VSS bus
set y 0.0
set x [expr {$x + 2.0}]
foreach {name values} $capacitors {
    lassign $values side net
    set device [draw::cap $name $side $side $x $y]
    lappend extra [lindex [dict get $home $net] 0] $net $name.t 0,down VSS $name.b
    set y [expr {[lindex [dict get $device bbox] 3] + 2.0}]
}

draw::wire_rows $extra {
    INP INP  INN INN  OUTP OUTP  OUTN OUTN  CMCTL CMCTL
    GNP GNP  GNN GNN  AP AP  AN AN  GPP GPP  GPN GPN  CP CP  CN CN
    IBIAS IBIAS  VA VA  VC VC  VCMI VCMI  VRST VRST  VBCM VBCM
    PBIAS PBIAS  NCAS NCAS  PCAS PCAS  VDD VDD  VSS VSS
}

draw::finish build/layout
