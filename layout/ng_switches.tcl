source layout/common.tcl

load ng_switches -silent

# PLACEMENT
# One column per transmission gate, NMOS below and PMOS above. The devices
# differ in width, so each keeps its own guard ring and the PMOS share one well.
# The rows, tracks and gate buses are spaced from the widest device of each row.

set columns {
    {xmn1 xmp1 3    2    x   ci  p1  p1b  _lvt}
    {xmn2 xmp2 6.3  6.1  ci  y   p2  p2b  {}}
    {xmn3 xmp3 0.42 0.42 y   vcm p1  p1b  _lvt}
    {xmn4 xmp4 0.42 0.42 ci  out rst rstb _lvt}
}
set pitch 3.0

set nmos_w 0
set pmos_w 0
foreach column $columns {
    lassign $column nmos pmos wn wp
    set nmos_w [expr {max($nmos_w, $wn)}]
    set pmos_w [expr {max($pmos_w, $wp)}]
}
set nmos_top [expr {$nmos_w / 2.0 + 0.87}]
set pmos_half [expr {$pmos_w / 2.0 + 0.915}]
set nmos_y 0
set pmos_y [expr {$nmos_top + 2.215 + $pmos_half}]

set k 0
foreach column $columns {
    lassign $column nmos pmos wn wp - - - - flavour
    set x [expr {1.5 + $k * $pitch}]
    device $nmos nfet_01v8$flavour $x $nmos_y $wn 0.15 1
    device $pmos pfet_01v8$flavour $x $pmos_y $wp 0.35 1
    incr k
}

set well_bottom [expr {$pmos_y - $pmos_half - 0.18}]
set well_top [expr {$pmos_y + $pmos_half + 0.18}]
rect nwell [expr {[edge xmp1 l] - 0.18}] $well_bottom [expr {[edge xmp4 r] + 0.18}] $well_top

# SUPPLIES

set left [expr {[ringx xmn1 l] - 0.3}]
set right [expr {[ringx xmn4 r] + 0.3}]
hwire metal3 $nmos_y $left $right 0.4
hwire metal3 $pmos_y $left $right 0.4
foreach column $columns {
    lassign $column nmos pmos
    foreach side {l r} {
        stack [ringx $nmos $side] $nmos_y
        stack [ringx $pmos $side] $pmos_y
    }
}
pin vss metal3 $left [expr {$nmos_y - 0.2}] [expr {$left + 0.6}] [expr {$nmos_y + 0.2}]
pin vdd metal3 $left [expr {$pmos_y - 0.2}] [expr {$left + 0.6}] [expr {$pmos_y + 0.2}]

# SIGNAL NODES
# Each side of a gate rises on metal2 from the NMOS strip, steps out to the
# PMOS strip and meets its net on a metal3 track between the rows.

set jog [expr {$nmos_top + 0.43}]
set low [expr {$nmos_top + 0.83}]
set tracks [list ci $low y [expr {$low + 0.7}] x [expr {$low + 0.7}] out [expr {$low + 0.7}] vcm [expr {$low + 1.4}]]
array set node_x {}

foreach column $columns {
    lassign $column nmos pmos wn wp left_net right_net
    foreach k {0 1} net [list $left_net $right_net] {
        set xn [strip $nmos $k]
        set xp [strip $pmos $k]
        via1 $xn $nmos_y
        via1 $xp $pmos_y
        vwire metal2 $xn $nmos_y $jog 0.28
        hwire metal2 $jog [expr {min($xn, $xp) - 0.14}] [expr {max($xn, $xp) + 0.14}] 0.28
        vwire metal2 $xp $jog $pmos_y 0.28
        set y [dict get $tracks $net]
        via2 $xp $y v
        lappend node_x($net) $xp
    }
}

foreach net {ci y} {
    set xs [lsort -real $node_x($net)]
    set y [dict get $tracks $net]
    hwire metal3 $y [lindex $xs 0] [lindex $xs end] 0.33
    pin $net metal3 [expr {[lindex $xs 0] - 0.165}] [expr {$y - 0.165}] [expr {[lindex $xs 0] + 0.165}] [expr {$y + 0.165}]
}

# single-gate nodes get a stub long enough for the metal3 minimum area
foreach {net dir} {x -1 out 1 vcm 1} {
    set x0 $node_x($net)
    set y [dict get $tracks $net]
    set x1 [expr {$x0 - $dir * 0.165}]
    set x2 [expr {$x0 + $dir * 0.8}]
    pin $net metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
}

# GATES
# NMOS gates leave downward and PMOS gates upward on metal2. The two phase-1
# gates meet on a metal3 bar, the others end in their own pins.

set nmos_bus [expr {-$nmos_top - 0.63}]
set pmos_bus [expr {$pmos_y + $pmos_half + 0.585}]
set nmos_end [expr {$nmos_bus - 0.7}]
set pmos_end [expr {$pmos_bus + 0.7}]

foreach column $columns {
    lassign $column nmos pmos wn wp left_net right_net ngate pgate
    set x [finger $nmos 0]
    gate_vias $nmos b
    vwire metal2 $x [gatey $nmos b] $nmos_end 0.28
    gate_vias $pmos t
    vwire metal2 $x [gatey $pmos t] $pmos_end 0.28
    if {$ngate eq "p1"} {
        via2 $x $nmos_bus v
        via2 $x $pmos_bus v
    } else {
        pin $ngate metal2 [expr {$x - 0.14}] [expr {$nmos_end - 0.3}] [expr {$x + 0.14}] $nmos_end
        pin $pgate metal2 [expr {$x - 0.14}] $pmos_end [expr {$x + 0.14}] [expr {$pmos_end + 0.3}]
    }
}
set x1 [finger xmn1 0]
set x3 [finger xmn3 0]
hwire metal3 $nmos_bus $x1 $x3 0.33
hwire metal3 $pmos_bus $x1 $x3 0.33
pin p1 metal3 [expr {$x1 - 0.165}] [expr {$nmos_bus - 0.165}] [expr {$x1 + 0.165}] [expr {$nmos_bus + 0.165}]
pin p1b metal3 [expr {$x1 - 0.165}] [expr {$pmos_bus - 0.165}] [expr {$x1 + 0.165}] [expr {$pmos_bus + 0.165}]

write_cell ng_switches
quit -noprompt
