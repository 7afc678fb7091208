# ============================================================================
# draw.tcl  device placement and wiring for the block scripts
# ============================================================================

# Every device comes from the kit's generators. Each terminal is brought to
# one access point: the source to a Metal1 bar under the device, the drain to
# a Metal2 strap across it and the gate to a Metal1 stub above it. A net is a
# horizontal Metal4 bus, reached from every access point by a vertical Metal3
# jumper. Wires of different nets that come too close stop the draw.

namespace eval draw {
    variable cell ""
    variable devices
    variable shapes {}
    variable tab 0.9
    variable drain_vias 100
    variable spacing
    array set spacing {m1 0.22 m2 0.25 m3 0.25 m4 0.25 m5 0.25 m6 1.7}
    variable pads
    array set pads {m1 {0.18 0.18} m2 {0.18 0.21} m3 {0.18 0.21} m4 {0.21 0.18} m5 {0.21 0.21}}
}

# ----------------------------------------------------------------------------
# Basics
# ----------------------------------------------------------------------------

proc draw::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw::rect {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
    }
}

proc draw::start {name} {
    variable cell $name
    variable shapes {}
    variable devices
    array unset devices
    random seed 20261223
    load $name -silent
    select top cell
    delete
}

# Via from metal N to metal N+1 at a point, with pads on both layers. Pads
# are as wide as the wire that leaves them (Metal3 jumpers run north, Metal4
# buses east), so that no notch is left beside a via.
proc draw::via {level x y net} {
    variable pads
    foreach layer [list m$level m[expr {$level + 1}]] {
        lassign $pads($layer) dx dy
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}] $net
    }
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw::stack {from to x y net} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $net
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Places a generated cell with its lower-left corner at x y and returns the
# offset of the cell's origin.
proc draw::place {name x y} {
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    return [box values]
}

proc draw::child_labels {instance labels} {
    variable cell
    select cell $instance
    set child [lindex [what -list] 2 0 1]
    load $child
    select top cell
    set result [list bbox [box values]]
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    foreach label $labels {
        if {$label ni $names} {continue}
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set result $label [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    load $cell
    return $result
}

# MOS in nf fingers of width w each, lower-left corner at x y
proc draw::mos {name type w l nf x y} {
    variable devices
    variable drain_vias
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        guard 0 viasrc 0 viadrn $drain_vias viagate 0 topc 1 botc 0 \
        conn_gates 1 full_metal 1 doports 1
    set labels [child_labels $name {D0 S1 D S G}]
    lassign [place $name $x $y] px1 py1 px2 py2
    lassign [dict get $labels bbox] cx1 cy1
    set ox [expr {$px1 - $cx1}]
    set oy [expr {$py1 - $cy1}]
    if {[dict exists $labels D0]} {
        lassign [dict get $labels D0] dx dy
        set pitch [expr {[lindex [dict get $labels S1] 0] - $dx}]
    } else {
        lassign [dict get $labels D] dx dy
        set pitch [expr {[lindex [dict get $labels S] 0] - $dx}]
    }
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$ox + $dx + $k * $pitch}]
    }
    set yc [expr {$oy + $dy}]
    set gy [expr {$oy + [lindex [dict get $labels G] 1]}]
    set devices($name) [dict create kind mos type $type w $w nf $nf \
        stripes $stripes yc $yc gy $gy bbox [list $px1 $py1 $px2 $py2]]
    return $devices($name)
}

# Same device, drawn as a dummy: gate, source and drain all on one net
proc draw::dummy {name type w l nf x y} {
    mos $name $type $w $l $nf $x $y
}

proc draw::cap {name w l x y} {
    variable devices
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set bbox [place $name $x $y]
    lassign $bbox x1 y1 x2 y2
    set devices($name) [dict create kind cap w $w l $l bbox $bbox \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}]]
    return $devices($name)
}

proc draw::res {name w l x y} {
    variable devices
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set labels [child_labels $name {R1 R2 B}]
    lassign [place $name $x $y] px1 py1 px2 py2
    lassign [dict get $labels bbox] cx1 cy1
    set ox [expr {$px1 - $cx1}]
    set oy [expr {$py1 - $cy1}]
    set devices($name) [dict create kind res bbox [list $px1 $py1 $px2 $py2]]
    foreach label {R1 R2 B} {
        lassign [dict get $labels $label] lx ly
        dict set devices($name) $label [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
    }
    return $devices($name)
}

# Substrate or well tie strip, Metal1 on top
proc draw::tie {name type x1 y x2} {
    variable devices
    set y1 [expr {$y - 0.15}]
    set y2 [expr {$y + 0.15}]
    if {$type eq "p"} {
        box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        sg13g2::subconn_draw
    } else {
        rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect nsc $x1 $y1 $x2 $y2
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
    set devices($name) [dict create kind tie x1 $x1 x2 $x2 y $y \
        bbox [list $x1 $y1 $x2 $y2]]
}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

# Draws the terminal's own wiring and returns its access point {x y layer}.
# A terminal is DEVICE.s, .d, .g (MOS), .t, .b (capacitor top and bottom
# plate), .1, .2, .b (resistor), or .x for a tie, each optionally with @X
# to set the access point's x. A capacitor's plates are reached from the
# right (top) and left (bottom), or the other way round when @X says so.
proc draw::terminal {spec net} {
    variable devices
    variable tab
    if {![regexp {^([^.]+)\.([a-z0-9]+)(@(-?[0-9.]+))?$} $spec -> name pin -> at]} {
        error "bad terminal $spec"
    }
    if {![info exists devices($name)]} {
        error "no device $name"
    }
    set device $devices($name)
    lassign [dict get $device bbox] bx1 by1 bx2 by2
    switch [dict get $device kind]:$pin {
        mos:s {
            set stripes [dict get $device stripes]
            set bottom [expr {[dict get $device yc] - [dict get $device w] / 2.0}]
            set ybar [expr {$bottom - 0.4}]
            set sources {}
            for {set k 1} {$k < [llength $stripes]} {incr k 2} {
                lappend sources [lindex $stripes $k]
            }
            foreach xs $sources {
                rect m1 [expr {$xs - 0.1}] [expr {$ybar}] [expr {$xs + 0.1}] [expr {$bottom + 0.12}] $net
            }
            set flip [expr {[dict exists $device flip] && [dict get $device flip]}]
            set x [expr {$at ne "" ? $at : ($flip ? $bx1 - $tab + 0.2 : $bx2 + $tab - 0.2)}]
            set left [expr {min([lindex $sources 0] - 0.1, $x - 0.2)}]
            set right [expr {max([lindex $sources end] + 0.1, $x + 0.2)}]
            rect m1 $left [expr {$ybar - 0.15}] $right [expr {$ybar + 0.15}] $net
            return [list $x $ybar 1]
        }
        mos:d {
            set stripes [dict get $device stripes]
            set yc [dict get $device yc]
            set drains {}
            for {set k 0} {$k < [llength $stripes]} {incr k 2} {
                lappend drains [lindex $stripes $k]
            }
            set flip [expr {[dict exists $device flip] && [dict get $device flip]}]
            set x [expr {$at ne "" ? $at : ($flip ? $bx2 + $tab - 0.2 : $bx1 - $tab + 0.2)}]
            set left [expr {min([lindex $drains 0] - 0.1, $x - 0.2)}]
            set right [expr {max([lindex $drains end] + 0.1, $x + 0.2)}]
            rect m2 $left [expr {$yc - 0.15}] $right [expr {$yc + 0.15}] $net
            return [list $x $yc 2]
        }
        mos:g {
            set stripes [dict get $device stripes]
            set nf [dict get $device nf]
            set k [expr {$nf / 2}]
            set x [expr {([lindex $stripes $k] + [lindex $stripes [expr {$k + 1}]]) / 2.0}]
            set gy [dict get $device gy]
            if {$at ne ""} {
                if {$nf == 1 && abs($at - $x) > 0.01} {
                    error "$spec: a single finger has its gate at $x"
                }
                set x $at
            }
            rect m1 [expr {$x - 0.1}] $gy [expr {$x + 0.1}] [expr {$gy + 0.6}] $net
            return [list $x [expr {$gy + 0.65}] 1]
        }
        cap:b {
            set cy [dict get $device cy]
            set x [expr {$at ne "" ? $at : $bx1 - 0.8}]
            if {$x > $bx2} {
                if {$x < $bx2 + 0.5} {error "$spec: access inside the plate"}
                rect m5 [expr {$bx2 - 0.3}] [expr {$cy - 0.4}] [expr {$x + 0.3}] [expr {$cy + 0.4}] $net
            } else {
                if {$x > $bx1 - 0.5} {error "$spec: access inside the plate"}
                rect m5 [expr {$x - 0.3}] [expr {$cy - 0.4}] [expr {$bx1 + 0.3}] [expr {$cy + 0.4}] $net
            }
            return [list $x $cy 5]
        }
        cap:t {
            set cy [dict get $device cy]
            set x [expr {$at ne "" ? $at : $bx2 + 1.6}]
            if {$x < $bx1} {
                if {$x > $bx1 - 1.6} {error "$spec: access too near the bottom plate"}
                rect m6 [expr {$x - 0.82}] [expr {$cy - 0.82}] [expr {$bx1 + 1.5}] [expr {$cy + 0.82}] $net
            } else {
                if {$x < $bx2 + 1.6} {error "$spec: access too near the bottom plate"}
                rect m6 [expr {$bx2 - 1.5}] [expr {$cy - 0.82}] [expr {$x + 0.82}] [expr {$cy + 0.82}] $net
            }
            rect m5 [expr {$x - 0.6}] [expr {$cy - 0.6}] [expr {$x + 0.6}] [expr {$cy + 0.6}] $net
            rect via5 [expr {$x - 0.45}] [expr {$cy - 0.45}] [expr {$x + 0.45}] [expr {$cy + 0.45}]
            return [list $x $cy 5]
        }
        res:1 - res:2 {
            lassign [dict get $device R$pin] x y
            return [list $x $y 2]
        }
        res:b {
            lassign [dict get $device B] x y
            if {$at ne ""} {set x $at}
            return [list $x $y 1]
        }
        tie:x {
            set x [expr {$at ne "" ? $at : ([dict get $device x1] + [dict get $device x2]) / 2.0}]
            return [list $x [dict get $device y] 1]
        }
        default {
            error "terminal $spec does not exist"
        }
    }
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# Joins the terminals of one net through a Metal4 bus at y
proc draw::net {name y terminals} {
    set xs {}
    foreach spec $terminals {
        if {[string index $spec 0] eq "@"} {
            lappend xs [string range $spec 1 end]
            continue
        }
        lassign [terminal $spec $name] x ya layer
        if {$layer < 3} {
            stack $layer 3 $x $ya $name
        } elseif {$layer > 3} {
            for {set level [expr {$layer - 1}]} {$level >= 3} {incr level -1} {
                via $level $x $ya $name
            }
        }
        rect m3 [expr {$x - 0.18}] $ya [expr {$x + 0.18}] $y $name
        via 3 $x $y $name
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect m4 [expr {[lindex $xs 0] - 0.21}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.21}] [expr {$y + 0.18}] $name
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Vertical Metal3 between buses of one net, at a lane clear of devices
proc draw::riser {name x ys} {
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.18}] [lindex $ys 0] [expr {$x + 0.18}] [lindex $ys end] $name
    foreach y $ys {
        via 3 $x $y $name
    }
}

# Port label on the net's bus, at x y on Metal4
proc draw::pin {name x y} {
    set x [snap [expr {$x - 0.17}]]; set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c metal4
    select area label
    port make
}

# Well over a rectangle
proc draw::well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Moves a placed device and its recorded geometry
proc draw::shift {name dx {dy 0.0}} {
    variable devices
    select cell $name
    lassign [box values] x1 y1
    move to [snap [expr {$x1 + $dx}]]um [snap [expr {$y1 + $dy}]]um
    set device $devices($name)
    lassign [dict get $device bbox] x1 y1 x2 y2
    dict set device bbox [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    if {[dict exists $device stripes]} {
        set stripes {}
        foreach x [dict get $device stripes] {lappend stripes [expr {$x + $dx}]}
        dict set device stripes $stripes
        dict set device yc [expr {[dict get $device yc] + $dy}]
        dict set device gy [expr {[dict get $device gy] + $dy}]
    }
    foreach key {R1 R2 B} {
        if {[dict exists $device $key]} {
            lassign [dict get $device $key] x y
            dict set device $key [list [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
    foreach key {cx cy} delta [list $dx $dy] {
        if {[dict exists $device $key]} {
            dict set device $key [expr {[dict get $device $key] + $delta}]
        }
    }
    set devices($name) $device
}

# Rows of MOS units, bottom to top, each {type down up units}: the nets that
# the row reaches in the band of buses below it and above it, and its units
# as name, size, gate, drain, source. The units are placed for every side
# {prefix x direction}, from x to the right (1) or to the left (-1), so two
# sides mirror each other, or centred on x (0); nets in local take the side's prefix. A row's
# jumpers stay in its own bands, so jumpers of two rows never cross. Every
# row has a tie strip under it, to the rail of its type.
#
# A band lists tracks from the row outwards. Nets joined as A|B share one
# track and must not overlap in x, and a track named - is left empty. A
# track marked ^ in the band above is taken from the next row's band below,
# so both rows reach one bus and the net needs no riser. Units named in
# mirrored have their drain access on the right and their source on the
# left, so the two halves of a row mirror each other.
proc draw::rows {rows sides sizes local gap {mirrored {}}} {
    variable devices
    variable band
    variable layout
    array unset band
    array unset layout
    array set size $sizes
    set cursor 0.0
    set index 0
    set layout(rows) {}
    set layout(sides) $sides
    set layout(local) $local
    set left 1e9
    set right -1e9
    foreach {type down up units} $rows {
        set reach {}
        set upper {}
        foreach track $up {
            if {[string index $track 0] eq "^"} {
                lappend reach {*}[split [string range $track 1 end] |]
            } else {
                lappend upper $track
            }
        }
        set nets(down) [split [join $down |] |]
        set nets(up) [split [join $upper |] |]
        set active [expr {$cursor + 1.3 + max([llength $down] - 1, 0) * 0.7}]
        set top $active
        set extent {}
        foreach {prefix x direction} $sides {
            set first $x
            foreach {unit kind gate drain source} $units {
                lassign $size($kind) w l nf
                set name $prefix$unit
                set device [mos $name $type $w $l $nf $x [expr {$active - 0.18}]]
                if {$unit in $mirrored} {
                    dict set devices($name) flip 1
                }
                lassign [dict get $device bbox] x1 y1 x2 y2
                if {$direction < 0} {
                    shift $name [expr {$x - $x2 - ($x - $x1)}]
                    set x [expr {$x - ($x2 - $x1) - $gap}]
                } else {
                    set x [expr {$x2 + $gap}]
                }
                set top [expr {max($top, [dict get $device gy] + 0.85)}]
                foreach {pin net} [list g $gate d $drain s $source] {
                    set bus [expr {$net in $local ? "$prefix$net" : $net}]
                    if {$net in $nets(down)} {
                        lappend members($index,down,$bus) $name.$pin
                    } elseif {$net in $nets(up)} {
                        lappend members($index,up,$bus) $name.$pin
                    } elseif {$net in $reach} {
                        lappend members([expr {$index + 1}],down,$bus) $name.$pin
                    } else {
                        error "row $index: net $net of $name is in neither band"
                    }
                }
            }
            set last [expr {$x - ($direction < 0 ? -1 : 1) * $gap}]
            if {$direction == 0} {
                set offset [expr {$first - ($first + $last) / 2.0}]
                foreach {unit kind gate drain source} $units {
                    shift $prefix$unit $offset
                }
                set first [expr {$first + $offset}]
                set last [expr {$last + $offset}]
            }
            lappend extent $prefix [expr {min($first, $last)}] [expr {max($first, $last)}]
            set left [expr {min($left, $first, $last)}]
            set right [expr {max($right, $first, $last)}]
        }
        foreach {side tracks} [list down $down up $upper] {
            set k 0
            foreach track $tracks {
                if {$side eq "down"} {
                    set y [expr {$active - 1.0 - $k * 0.7}]
                } else {
                    set y [expr {$top + 0.5 + $k * 0.7}]
                }
                foreach net [split $track |] {
                    if {$net eq "-"} {continue}
                    set band($index,$side,$net) $y
                    foreach {prefix x direction} $sides {
                        set band($index,$side,$prefix$net) $y
                    }
                }
                incr k
            }
        }
        set floor $cursor
        set cursor [expr {$top + 0.5 + max([llength $upper] - 1, 0) * 0.7 + 0.4}]
        lappend layout(rows) [list $type $active $top $extent $floor $cursor]
        incr index
    }
    foreach key [array names members] {
        if {![info exists band($key)]} {
            error "no bus for [join [lrange [split $key ,] 1 2] { }] of row [lindex [split $key ,] 0]"
        }
    }
    set layout(members) [array get members]
    return [list $left 0.0 $right $cursor]
}

# Wires the rows: ties, the buses of every band, and risers in lanes beside
# each side for nets in several bands. Extra terminals (capacitors) come as
# {index,side net terminal ...}, ports as {port net ...}.
proc draw::wire_rows {extra ports} {
    variable band
    variable layout
    array set members $layout(members)
    foreach {key net terminal} $extra {
        lappend members($key,$net) $terminal
    }
    set local $layout(local)

    # bands of every net
    set spans {}
    foreach key [array names members] {
        lassign [split $key ,] index side net
        dict lappend spans $net $band($key)
    }
    set rails {}
    foreach row $layout(rows) {
        lappend rails [expr {[lindex $row 0] eq "nmos" ? "VSS" : "VDD"}]
    }

    # Lanes beside each side, on a grid of 0.75 um from the side's axis. A
    # riser takes the first free lane clear of the rows it passes, so a net
    # that joins two neighbouring rows stays beside them and its buses stay
    # short; risers share a lane where their spans do not overlap.
    set prefixes {}
    foreach {prefix x direction} $layout(sides) {lappend prefixes $prefix}
    set lane {}
    foreach {prefix origin direction} $layout(sides) {
        set sense [expr {$direction < 0 ? -1 : 1}]
        set wanted {}
        foreach net [dict keys $spans] {
            set owner ""
            foreach other $prefixes {
                if {[string match $other* $net] && [string range $net [string length $other] end] in $local} {
                    set owner $other
                }
            }
            set shared [expr {$owner eq "" && $prefix eq [lindex $prefixes 0]}]
            set ys [lsort -unique -real [dict get $spans $net]]
            if {($owner eq $prefix || $shared) && ([llength $ys] > 1 || $net in $rails)} {
                if {$net in $rails} {
                    set ys [list [lindex $ys 0] [lindex $ys end]]
                }
                lappend wanted [list $net [lindex $ys 0] [lindex $ys end]]
            }
        }
        set wanted [lsort -command [list apply {{a b} {
            set da [expr {[lindex $a 2] - [lindex $a 1]}]
            set db [expr {[lindex $b 2] - [lindex $b 1]}]
            expr {$da < $db ? 1 : ($da > $db ? -1 : [string compare [lindex $a 0] [lindex $b 0]])}
        }}] $wanted]
        set taken {}
        foreach item $wanted {
            lassign $item net ylow yhigh
            set edge $origin
            foreach row $layout(rows) {
                lassign $row type active top extent floor ceiling
                if {$ceiling < $ylow - 0.3 || $floor > $yhigh + 0.3} {continue}
                foreach {owner x1 x2} $extent {
                    if {$owner ne $prefix} {continue}
                    set edge [expr {$sense < 0 ? min($edge, $x1) : max($edge, $x2)}]
                }
            }
            set first [expr {int(ceil((($edge - $origin) * $sense + 1.4) / 0.75))}]
            for {set k $first} {1} {incr k} {
                set free 1
                if {[dict exists $taken $k]} {
                    foreach {low high} [dict get $taken $k] {
                        if {$ylow < $high + 1.0 && $low < $yhigh + 1.0} {set free 0}
                    }
                }
                if {$free} {break}
            }
            dict lappend taken $k $ylow $yhigh
            dict set lane $net [expr {$origin + $sense * $k * 0.75}]
        }
    }

    # tie under every row, reaching the rail's lane
    set index 0
    foreach row $layout(rows) {
        lassign $row type active top extent floor ceiling
        set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        set xs [list [dict get $lane $rail]]
        foreach {prefix x1 x2} $extent {lappend xs $x1 $x2}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        tie TIE$index [expr {$type eq "nmos" ? "p" : "n"}] $x1 [expr {$active - 1.1}] $x2
        set key $index,down,$rail
        if {![info exists band($key)]} {
            error "row $index has no $rail bus in the band below it"
        }
        lappend members($key) TIE$index.x@[dict get $lane $rail]
        if {$type eq "pmos"} {
            well [expr {$x1 - 0.5}] [expr {$active - 1.6}] [expr {$x2 + 0.5}] [expr {$top + 0.3}]
        }
        incr index
    }

    # buses, each reaching its net's lane
    set place {}
    foreach key [lsort [array names members]] {
        lassign [split $key ,] index side net
        set terminals $members($key)
        if {[dict exists $lane $net]} {lappend terminals @[dict get $lane $net]}
        set ends [net $net $band($key) $terminals]
        if {![dict exists $place $net]} {
            dict set place $net [list [lindex $ends 0] $band($key)]
        }
    }
    dict for {net x} $lane {
        riser $net $x [lsort -unique -real [dict get $spans $net]]
    }

    foreach {port net} $ports {
        pin $port {*}[dict get $place $net]
    }
}

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

# Stops on any two wires of different nets on one layer closer than the
# layer's spacing; the DRC deck would only see the short after extraction.
proc draw::check {} {
    variable shapes
    variable spacing
    set faults {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 anet
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other bx1 by1 bx2 by2 bnet
            if {$other ne $layer || $anet eq $bnet} {continue}
            set gap $spacing($layer)
            if {$bx1 < $ax2 + $gap && $ax1 < $bx2 + $gap && $by1 < $ay2 + $gap && $ay1 < $by2 + $gap} {
                lappend faults "$layer $anet ($ax1 $ay1 $ax2 $ay2) against $bnet ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
    if {[llength $faults] > 0} {
        error "nets too close:\n[join $faults \n]"
    }
}

proc draw::finish {folder} {
    variable cell
    check
    select top cell
    set area [box values]
    drc check
    drc catchup
    set errors [drc listall why]
    if {[llength $errors] > 0} {
        foreach {why boxes} $errors {
            puts stderr "magic drc: $why at [lindex $boxes 0] ([llength $boxes] places)"
        }
    }
    file mkdir $folder
    gds write [file join $folder $cell.gds]
    lassign $area x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
