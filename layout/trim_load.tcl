source layout/common.tcl

load trim_load -silent

# PLACEMENT
# From the bottom: the four bit inverters, the NMOS and PMOS halves of the
# segment switches, then the 38 load units in one row between two dummies.
# Bit k of the switches and inverters shares one column.

set inv_n 0
set inv_p 6.0
set switch_n 16.1
set switch_p 26.1
set res_y 44.6

set bits {3 2 1 0}
set column {3 0.5 2 4.2 1 7.9 0 11.6}

foreach k $bits {
    set x [dict get $column $k]
    device XMinv${k}n nfet_01v8 $x $inv_n 0.42 0.15 1
    device XMinv${k}p pfet_01v8 $x $inv_p 0.84 0.15 1
    device XMsw${k}n nfet_01v8_lvt $x $switch_n 8 0.15 1
}
rect nwell [expr {[edge XMinv3p l] - 0.18}] [expr {[edge XMinv3p b] - 0.18}] \
    [expr {[edge XMinv0p r] + 0.18}] [expr {[edge XMinv3p t] + 0.18}]

# each 16 um PMOS switch is four 4 um fingers; the NMOS stays one 8 um
# finger, because the generator contacts the gates of short multi-finger
# devices on alternate sides
place_row pfet_01v8_lvt 6.05 $switch_p 4 {
    {XMsw3p 0.35 4} {XMsw2p 0.35 4} {XMsw1p 0.35 4} {XMsw0p 0.35 4}
}

res_row XRload 0 $res_y 40 22.24

# LOAD CHAIN
# Active unit j sits at position j + 1. The chain climbs unit 0, comes down
# unit 1 and so on, so node n (after n units) is at the top for odd n.

set bottom [unit_end XRload b]
set top [unit_end XRload t]
for {set n 1} {$n < 38} {incr n} {
    set side [expr {$n % 2 ? "t" : "b"}]
    unit_strap XRload $n [expr {$n + 1}] $side
}

set res_left [expr {-$dev(XRload,ring) - 0.2}]
set res_right [expr {$dev(XRload,ring) + 0.2}]
set res_vss_bottom [expr {$bottom + 0.5}]
set res_vss_top [expr {$top + 0.5}]
set tap_y [expr {$top - 0.5}]
set end_y [expr {$bottom - 0.5}]
foreach y [list $res_vss_bottom $res_vss_top] {
    hwire metal2 $y $res_left $res_right 0.4
    via1 [expr {-$dev(XRload,ring)}] $y v
    via1 $dev(XRload,ring) $y v
    via1 [unit XRload 0] $y v
    via1 [unit XRload 39] $y v
}

# segment taps on the top straps
array set tap {seg3 23 seg2 31 seg1 35 seg0 37}
foreach net {seg3 seg2 seg1 seg0} {
    set x_$net [grid [expr {([unit XRload $tap($net)] + [unit XRload [expr {$tap($net) + 1}]]) / 2.0}]]
    via1 [set x_$net] $tap_y v
}

# chain ends on the bottom pads
set x_out [unit XRload 1]
set x_vcm_end [unit XRload 38]
set x_vcm 17.0
via1 $x_out $end_y v
hwire metal2 $end_y [expr {$x_out - 1.2}] $x_out 0.3
pin out metal2 [expr {$x_out - 1.2}] [expr {$end_y - 0.15}] [expr {$x_out - 0.6}] [expr {$end_y + 0.15}]
via1 $x_vcm_end $end_y v
hwire metal2 $end_y $x_vcm_end $x_vcm 0.3

# SWITCH ROWS

set offsets {supply 1.5 seg3 0.9 seg2 0.3 seg1 -0.3 seg0 -0.9 vcm -1.5}
set low {3 seg2 2 seg1 1 seg0 0 vcm}
set x_vss -4.0
set x_vdd -1.1
set row_right [expr {$x_vcm + 0.3}]

foreach row_y [list $switch_n $switch_p] type {n p} {
    foreach {net offset} $offsets {
        set y [expr {$row_y + $offset}]
        set left [expr {$type eq "n" ? $x_vss - 0.3 : $x_vdd - 0.45}]
        hwire metal2 $y $left $row_right 0.3
        set track($type,$net) $y
    }
    foreach k $bits {
        set name XMsw${k}$type
        set nf $dev($name,nf)
        set high {}
        set lower {}
        for {set s 0} {$s <= $nf} {incr s} {
            if {$s % 2} {lappend lower $s} else {lappend high $s}
        }
        taps $name $track($type,seg$k) $high
        taps $name $track($type,[dict get $low $k]) $lower
        ring_taps $track($type,supply) $name
        set y [gatey $name b]
        hwire metal2 $y [expr {[finger $name 0] - 0.4}] [expr {[finger $name [expr {$nf - 1}]] + 0.4}]
        gate_vias $name b
    }
}

# TRUNKS

proc trunk {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    foreach y $ys {via2 $x $y h}
}

foreach net {seg3 seg2 seg1 seg0} {
    trunk [set x_$net] [list $track(n,$net) $track(p,$net) $tap_y]
}
trunk $x_vcm [list $track(n,vcm) $track(p,vcm) $end_y]

# INVERTERS

set strips {}
set gates {}
foreach k $bits {
    lappend strips XMinv${k}n 0 vss XMinv${k}n 1 t${k}b XMinv${k}p 0 vdd XMinv${k}p 1 t${k}b
    lappend gates XMinv${k}n b t$k XMinv${k}p t t$k
}
set tracks {t3b 1.8 t2b 2.5 t1b 3.2 t0b 3.9}
set gate_tracks {b,t3 -1.6 b,t2 -2.3 b,t1 -3.0 b,t0 -3.7 t,t3 7.9 t,t2 8.6 t,t1 9.3 t,t0 10.0}

wire_strips $strips $tracks {vss vdd}
wire_gates $gates $gate_tracks
foreach k $bits {
    foreach side {l r} {
        stack [ringx XMinv${k}n $side] $inv_n
        stack [ringx XMinv${k}p $side] $inv_p
    }
}

# each bit's two gate tracks meet on metal2 left of the inverters
foreach k $bits x {-1.3 -1.9 -2.5 -3.1} {
    lappend reach(b,t$k) $x
    lappend reach(t,t$k) $x
    tie $x [list [dict get $gate_tracks b,t$k] [dict get $gate_tracks t,t$k]]
}

# metal4 up to the switch gates
foreach k $bits {
    set x [dict get $column $k]
    lappend reach(t${k}b) $x
    link $x [dict get $tracks t${k}b] [gatey XMsw${k}n b]
    via2 $x [gatey XMsw${k}n b] h
    set x [expr {$x + 0.8}]
    lappend reach(t,t$k) $x
    link $x [dict get $gate_tracks t,t$k] [gatey XMsw${k}p b]
    via2 $x [gatey XMsw${k}p b] h
}

foreach k $bits {
    track t${k}b [dict get $tracks t${k}b]
    track b,t$k [dict get $gate_tracks b,t$k]
    track t,t$k [dict get $gate_tracks t,t$k]
}

# SUPPLIES

hwire metal3 $inv_n [expr {$x_vss - 0.2}] [expr {[ringx XMinv0n r] + 0.3}] 0.4
hwire metal3 $inv_p [expr {$x_vdd - 0.25}] [expr {[ringx XMinv0p r] + 0.3}] 0.4
trunk $x_vss [list $inv_n $track(n,supply) $res_vss_bottom $res_vss_top]
link $x_vdd $inv_p $track(p,supply)
via2 $x_vdd $track(p,supply) h

# PORTS

foreach k $bits {
    set y [dict get $gate_tracks b,t$k]
    set x [lindex [lsort -real $reach(b,t$k)] 0]
    pin t$k metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
pin vcm metal3 [expr {$x_vcm - 0.2}] [expr {$track(n,vcm) - 0.3}] [expr {$x_vcm + 0.2}] [expr {$track(n,vcm) + 0.3}]
pin vss metal3 [expr {$x_vss - 0.2}] [expr {$inv_n - 0.2}] [expr {$x_vss + 0.2}] [expr {$inv_n + 0.2}]
pin vdd metal2 [expr {$x_vdd - 0.45}] [expr {$track(p,supply) - 0.15}] [expr {$x_vdd + 0.45}] [expr {$track(p,supply) + 0.15}]

write_cell trim_load
quit -noprompt
