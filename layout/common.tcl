drc off
units microns

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# VIAS
# Each via carries its own metal pads, stretched along dir (h or v) where
# the rules ask for a larger overlap on one pair of sides.

proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {dir h}} {
    if {$dir eq "v"} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    }
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y {dir h}} {
    if {$dir eq "v"} {
        rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    } else {
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    }
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal4 link from a metal3 wire at y1 to a via stack at y2, whose square
# pad keeps the metal3 minimum area
proc link {x y1 y2} {
    vwire metal4 $x $y1 $y2 0.4
    rect metal3 [expr {$x - 0.25}] [expr {$y2 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
    via3 $x $y1 h
    via3 $x $y2 h
}

proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y $dir
}

# PORTS

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# DEVICES
# A kit device is drawn at the origin, then moved so that its diffusion is
# centred on (x, y). The generator centres every device on its own origin, so
# the strip positions below follow from w, l and nf alone.

array set dev {}

proc device {name model x y w l nf args} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 1 \
        viagl 100 viagr 100 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear

    if {[string match "pfet*" $model]} {
        set gate_gap 0.205
        set ring_gap 0.805
    } else {
        set gate_gap 0.16
        set ring_gap 0.76
    }
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,nf) $nf
    set dev($name,pitch) $pitch
    set dev($name,half) $half
    set dev($name,gate) [expr {$w / 2.0 + $gate_gap + 0.115}]
    set dev($name,ring) [expr {$half + 0.425}]
    set dev($name,ringh) [expr {$w / 2.0 + $ring_gap}]

    # The generator's gate contact strips of short devices are under the
    # metal1 minimum area, so each gets a pad.
    if {$l < 0.5} {
        for {set k 0} {$k < $nf} {incr k} {
            foreach side {t b} {
                set xg [finger $name $k]
                set yg [gatey $name $side]
                rect metal1 [expr {$xg - 0.18}] [expr {$yg - 0.13}] [expr {$xg + 0.18}] [expr {$yg + 0.13}]
            }
        }
    }
}

# x of source/drain strip k (0 to nf, left to right)
proc strip {name k} {
    global dev
    return [grid [expr {$dev($name,x) - $dev($name,nf) * $dev($name,pitch) / 2.0 + $k * $dev($name,pitch)}]]
}

# x of gate finger k
proc finger {name k} {
    global dev
    return [grid [expr {$dev($name,x) - $dev($name,nf) * $dev($name,pitch) / 2.0 + ($k + 0.5) * $dev($name,pitch)}]]
}

# y of the top (t) or bottom (b) gate contact strip
proc gatey {name side} {
    global dev
    if {$side eq "t"} {
        return [grid [expr {$dev($name,y) + $dev($name,gate)}]]
    }
    return [grid [expr {$dev($name,y) - $dev($name,gate)}]]
}

# x of the left (l) or right (r) guard ring strip
proc ringx {name side} {
    global dev
    if {$side eq "l"} {
        return [grid [expr {$dev($name,x) - $dev($name,ring)}]]
    }
    return [grid [expr {$dev($name,x) + $dev($name,ring)}]]
}

# outer edge of the guard ring tap: l, r, b or t
proc edge {name side} {
    global dev
    set x $dev($name,x)
    set y $dev($name,y)
    switch $side {
        l {return [expr {$x - $dev($name,ring) - 0.085}]}
        r {return [expr {$x + $dev($name,ring) + 0.085}]}
        b {return [expr {$y - $dev($name,ringh) - 0.11}]}
        t {return [expr {$y + $dev($name,ringh) + 0.11}]}
    }
}

# An end dummy has its gate strap run on metal1 to the ring strip on side
# (l or r), so that gate, strips and body all sit on the ring's net.
proc dummy_gate {name side} {
    set y [gatey $name t]
    rect metal1 [finger $name 0] [expr {$y - 0.115}] [ringx $name $side] [expr {$y + 0.115}]
}

# via1 on every gate finger of a device, on one side
proc gate_vias {name side} {
    global dev
    set y [gatey $name $side]
    for {set k 0} {$k < $dev($name,nf)} {incr k} {
        via1 [finger $name $k] $y h
    }
}

# Devices of one row, left to right, sharing the sides of their guard rings.
# Each item is {name l nf}; x is the centre of the row.
proc place_row {model x y w items} {
    set total [expr {0.85 * ([llength $items] - 1)}]
    foreach item $items {
        lassign $item name l nf
        set total [expr {$total + $nf * ($l + 0.29) + 0.29}]
    }
    set left [expr {$x - $total / 2.0}]
    foreach item $items {
        lassign $item name l nf
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
        device $name $model [expr {$left + $half}] $y $w $l $nf
        set left [expr {$left + 2 * $half + 0.85}]
    }
}

# via1 on the listed source/drain strips of a device at height y
proc taps {name y strips} {
    foreach k $strips {
        via1 [strip $name $k] $y v
    }
}

# via1 on both guard ring strips of each device at height y
proc ring_taps {y names} {
    foreach name $names {
        via1 [ringx $name l] $y v
        via1 [ringx $name r] $y v
    }
}

# RESISTORS
# A row of nx res_high_po units in one guard ring, centred on (x, y). The
# ring carries metal1 on its left and right sides.

proc res_row {name x y nx l} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx \
        m 1 guard 1 viagl 100 viagr 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,nx) $nx
    set dev($name,ring) [expr {$nx * 0.415 + 0.325}]
    set dev($name,end) [expr {$l / 2.0 + 1.0}]
}

# x of unit k, 0 at the left
proc unit {name k} {
    global dev
    return [grid [expr {$dev($name,x) + ($k - ($dev($name,nx) - 1) / 2.0) * 0.83}]]
}

# centre of the end contact pad, t or b; each pad is 0.25 by 2.1 um
proc unit_end {name side} {
    global dev
    if {$side eq "t"} {
        return [grid [expr {$dev($name,y) + $dev($name,end)}]]
    }
    return [grid [expr {$dev($name,y) - $dev($name,end)}]]
}

# metal1 strap across the end pads of units k1 to k2 on one side
proc unit_strap {name k1 k2 side} {
    set y [unit_end $name $side]
    rect metal1 [expr {[unit $name $k1] - 0.125}] [expr {$y - 1.05}] [expr {[unit $name $k2] + 0.125}] [expr {$y + 1.05}]
}

# SMALL DEVICES
# Source/drain strips go on metal2 stubs to metal3 tracks, or on a via stack
# to the supply rail through the device centre. Each net's x positions are
# kept in reach() for drawing its track afterwards.

array set reach {}

proc wire_strips {strips tracks rails} {
    global dev reach
    foreach {name k net} $strips {
        set x [strip $name $k]
        set y $dev($name,y)
        if {$net in $rails} {
            stack $x $y
            continue
        }
        set yt [dict get $tracks $net]
        via1 $x $y v
        vwire metal2 $x $y $yt 0.28
        via2 $x $yt v
        lappend reach($net) $x
    }
}

proc wire_gates {gates tracks} {
    global reach
    foreach {name side net} $gates {
        set x [finger $name 0]
        set yt [dict get $tracks $side,$net]
        gate_vias $name $side
        vwire metal2 $x [gatey $name $side] $yt 0.28
        via2 $x $yt v
        lappend reach($side,$net) $x
    }
}

# metal3 track over every x listed for a key, at least long enough for the
# metal3 minimum area
proc track {key y} {
    global reach
    set xs [lsort -real $reach($key)]
    set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.8) - 0.165}]
    hwire metal3 $y $x1 [expr {[lindex $xs end] + 0.165}] 0.33
}

# metal2 trunk tying tracks of one net at several heights
proc tie {x ys} {
    set ys [lsort -real $ys]
    vwire metal2 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.28
    foreach y $ys {via2 $x $y v}
}

proc write_cell {cell} {
    load $cell
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
}
