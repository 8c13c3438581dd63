source layout/common.tcl

load ota -silent

# PLACEMENT
# Rows from the bottom: tail, the input quad, the NMOS mirror, the PMOS
# sources. Devices of a row share the sides of their guard rings.

set tail_x -6.5
set tail_y -3.5
set in2_y 9.0
set in1_y 14.52
set mirror_y 23.5
set source_y 43.72

# The tail row sits left of centre, clear of the enable block, with a dummy
# at each end like the bias vbn diode it copies.
place_row nfet_01v8 $tail_x $tail_y 16 {
    {XMdummy5 4 1} {XMtail1 4 1} {XMtail2 4 1} {XMtail3 4 1} {XMtail4 4 1} {XMdummy6 4 1}
}

# cross-coupled quad, A B over B A, with a dummy at each end of a row
place_row nfet_01v8_lvt 0 $in1_y 4 {{XMdummy1 2 1} {XMinp1 2 1} {XMinn1 2 1} {XMdummy2 2 1}}
place_row nfet_01v8_lvt 0 $in2_y 4 {{XMdummy3 2 1} {XMinn2 2 1} {XMinp2 2 1} {XMdummy4 2 1}}

# A B B A between the cascodes
place_row nfet_01v8 0 $mirror_y 7.5 {
    {XMcna 1 2} {XMna1 2 2} {XMnb1 2 2} {XMnb2 2 2} {XMna2 2 2} {XMcnb 1 2}
}

# A B B A A B B A between the cascodes
place_row pfet_01v8 0 $source_y 25 {
    {XMcpa 1 2} {XMpa1 2 2} {XMpb1 2 2} {XMpb2 2 2} {XMpa2 2 2}
    {XMpa3 2 2} {XMpb3 2 2} {XMpb4 2 2} {XMpa4 2 2} {XMcpb 1 2}
}

set tails {XMtail1 XMtail2 XMtail3 XMtail4}
set quad {XMinp1 XMinn1 XMinn2 XMinp2}
set mirrors {XMna1 XMnb1 XMnb2 XMna2}
set sources {XMpa1 XMpb1 XMpb2 XMpa2 XMpa3 XMpb3 XMpb4 XMpa4}

# ROW BUSES
# Metal2 runs along each row over the source/drain strips and the gate
# contacts, with a via wherever the strip belongs to the bus.

proc span {first last} {
    return [list [expr {[ringx $first l] - 0.2}] [expr {[ringx $last r] + 0.2}]]
}

# tail row
lassign [span XMdummy5 XMdummy6] left right
set y [expr {$tail_y + 1.5}]
hwire metal2 $y $left $right 0.6
foreach name $tails {taps $name $y 1}
set y [expr {$tail_y - 1.5}]
hwire metal2 $y $left $right 0.6
foreach name $tails {taps $name $y 0}
taps XMdummy5 $y {0 1}
taps XMdummy6 $y {0 1}
ring_taps $y [concat XMdummy5 $tails XMdummy6]
dummy_gate XMdummy5 l
dummy_gate XMdummy6 r
set ngate_y [gatey XMtail1 t]
hwire metal2 $ngate_y [lindex [span XMtail1 XMtail4] 0] 6.4
foreach name $tails {gate_vias $name t}

# input quad: drains on the outer strips, the tail in the middle
lassign [span XMdummy1 XMdummy2] left right
foreach row_y [list $in1_y $in2_y] row [list {XMdummy1 XMinp1 XMinn1 XMdummy2} {XMdummy3 XMinn2 XMinp2 XMdummy4}] {
    lassign $row west_dummy west east east_dummy
    foreach offset {1.4 0.45 -0.45 -1.4} {
        hwire metal2 [expr {$row_y + $offset}] $left $right 0.4
    }
    ring_taps [expr {$row_y + 1.4}] $row
    taps $west [expr {$row_y - 1.4}] 1
    taps $east [expr {$row_y - 1.4}] 0
    taps $west_dummy [expr {$row_y + 1.4}] {0 1}
    taps $east_dummy [expr {$row_y + 1.4}] {0 1}
    dummy_gate $west_dummy l
    dummy_gate $east_dummy r
}
taps XMinp1 [expr {$in1_y + 0.45}] 0
taps XMinp2 [expr {$in2_y + 0.45}] 1
taps XMinn1 [expr {$in1_y - 0.45}] 1
taps XMinn2 [expr {$in2_y - 0.45}] 0
foreach y [list [gatey XMinp1 t] [gatey XMinp1 b] [gatey XMinn2 t] [gatey XMinn2 b]] {
    hwire metal2 $y $left $right
}
gate_vias XMinp1 t
gate_vias XMinn1 b
gate_vias XMinn2 t
gate_vias XMinp2 b

# NMOS mirror row
lassign [span XMcna XMcnb] left right
set rows {vss_top 3.0 0.6 mida 1.9 0.4 midb 0.9 0.4 mirror -0.1 0.4 out -1.1 0.4 vss_bottom -3.0 0.6}
foreach {net offset width} $rows {
    set m($net) [expr {$mirror_y + $offset}]
    hwire metal2 $m($net) $left $right $width
}
foreach y [list $m(vss_top) $m(vss_bottom)] {
    foreach name $mirrors {taps $name $y {0 2}}
    ring_taps $y [concat XMcna $mirrors XMcnb]
}
taps XMna1 $m(mida) 1
taps XMna2 $m(mida) 1
taps XMcna $m(mida) {0 2}
taps XMnb1 $m(midb) 1
taps XMnb2 $m(midb) 1
taps XMcnb $m(midb) {0 2}
taps XMcna $m(mirror) 1
taps XMcnb $m(out) 1
set m(gate) [gatey XMna1 t]
set m(vcn) [gatey XMna1 b]
hwire metal2 $m(gate) $left 14.4
hwire metal2 $m(vcn) $left $right
foreach name $mirrors {gate_vias $name t}
gate_vias XMcna b
gate_vias XMcnb b

# PMOS source row
lassign [span XMcpa XMcpb] left right
set rows {vdd_top 10.5 1.0 folda 7.0 0.5 foldb 3.5 0.5 mirror 0 0.5 out -3.5 0.5 vdd_bottom -10.5 1.0}
foreach {net offset width} $rows {
    set p($net) [expr {$source_y + $offset}]
    hwire metal2 $p($net) $left $right $width
}
foreach y [list $p(vdd_top) $p(vdd_bottom)] {
    foreach name $sources {taps $name $y {0 2}}
    ring_taps $y [concat XMcpa $sources XMcpb]
}
foreach name {XMpa1 XMpa2 XMpa3 XMpa4} {taps $name $p(folda) 1}
foreach name {XMpb1 XMpb2 XMpb3 XMpb4} {taps $name $p(foldb) 1}
taps XMcpa $p(folda) {0 2}
taps XMcpb $p(foldb) {0 2}
taps XMcpa $p(mirror) 1
taps XMcpb $p(out) 1
set p(gate) [gatey XMpa1 t]
set p(vcp) [gatey XMpa1 b]
hwire metal2 $p(gate) $left $right
hwire metal2 $p(vcp) $left $right
foreach name $sources {gate_vias $name t}
gate_vias XMcpa b
gate_vias XMcpb b

# TRUNKS
# Metal3 runs up through the rows and drops a via on each bus of its net.

proc trunk {x ys {pad 0.3}} {
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - $pad}] [expr {[lindex $ys end] + $pad}] 0.4
    foreach y $ys {via2 $x $y h}
}

set x_inp -2.75
set x_folda -1.65
set x_tail -0.55
set x_foldb 0.55
set x_inn 1.65
set x_vss 2.75
set x_mirror -5.0
set x_out 5.0

trunk $x_inp [list [gatey XMinp1 t] [gatey XMinp2 b]]
trunk $x_inn [list [gatey XMinn1 b] [gatey XMinn2 t]]
trunk $x_folda [list [expr {$in1_y + 0.45}] [expr {$in2_y + 0.45}] $p(folda)]
trunk $x_foldb [list [expr {$in1_y - 0.45}] [expr {$in2_y - 0.45}] $p(foldb)]
trunk $x_tail [list [expr {$in1_y - 1.4}] [expr {$in2_y - 1.4}] [expr {$tail_y + 1.5}]]
trunk $x_vss [list [expr {$tail_y - 1.5}] [expr {$in2_y + 1.4}] [expr {$in1_y + 1.4}] $m(vss_bottom) $m(vss_top)]
trunk $x_mirror [list $m(mirror) $m(gate) $p(mirror)]
trunk $x_out [list $m(out) $p(out)]

# ENABLE
# Columns of small devices right of the quad: NMOS at enable_n, PMOS at
# enable_p, source/drain nets on metal3 tracks between them and the gate
# nets on tracks outside, tied by two metal2 trunks.

set enable_n 2.0
set enable_p 10.0
set columns {
    {XMenn 0.42 XMenp 0.84}
    {XMpgn 1    XMpgp 1}
    {XMngn 1    XMngp 1}
    {XMnoff 0.42 XMpoff 0.42}
    {XMmoff 0.42 {} {}}
}
set k 0
foreach column $columns {
    lassign $column nmos wn pmos wp
    set x [expr {11.5 + 3.0 * $k}]
    device $nmos nfet_01v8 $x $enable_n $wn 0.15 1
    if {$pmos ne ""} {
        device $pmos pfet_01v8 $x $enable_p $wp 0.15 1
    }
    incr k
}
rect nwell [expr {[edge XMenp l] - 0.18}] [expr {[edge XMpgp b] - 0.18}] \
    [expr {[edge XMpoff r] + 0.18}] [expr {[edge XMpgp t] + 0.18}]

set track {enb 4.0 vbp 4.7 pgate 5.4 vbn 6.1 ngate 6.8 mirror 7.5}
set gate_track {n,en -0.2 n,enb -0.9 p,en 12.2 p,enb 12.9}

# strip nets: device, strip, net
set strips {
    XMenn 0 vss XMenn 1 enb XMenp 0 vdd XMenp 1 enb
    XMpgn 0 vbp XMpgn 1 pgate XMpgp 0 vbp XMpgp 1 pgate
    XMngn 0 vbn XMngn 1 ngate XMngp 0 vbn XMngp 1 ngate
    XMnoff 0 vss XMnoff 1 ngate XMpoff 0 pgate XMpoff 1 vdd
    XMmoff 0 vss XMmoff 1 mirror
}
set gates {
    XMenn n en XMpgn n en XMngn n en XMnoff n enb XMmoff n enb
    XMenp p en XMpgp p enb XMngp p enb XMpoff p en
}

# supplies on metal3 along each row
set vss_rail_right [expr {[ringx XMmoff r] + 0.3}]
set vdd_rail_right 26.2
hwire metal3 $enable_n [expr {$x_vss - 0.2}] $vss_rail_right 0.4
hwire metal3 $enable_p [expr {[ringx XMenp l] - 0.3}] $vdd_rail_right 0.4
foreach column $columns {
    lassign $column nmos wn pmos
    foreach side {l r} {
        stack [ringx $nmos $side] $enable_n
        if {$pmos ne ""} {stack [ringx $pmos $side] $enable_p}
    }
}

array set reach {}
foreach {name k net} $strips {
    set x [strip $name $k]
    set y $dev($name,y)
    if {$net eq "vss" || $net eq "vdd"} {
        stack $x $y
        continue
    }
    set yt [dict get $track $net]
    via1 $x $y v
    vwire metal2 $x $y $yt 0.28
    via2 $x $yt v
    lappend reach($net) $x
}

foreach {name type net} $gates {
    set x [finger $name 0]
    set yt [dict get $gate_track $type,$net]
    if {$type eq "n"} {
        gate_vias $name b
        vwire metal2 $x [gatey $name b] $yt 0.28
    } else {
        gate_vias $name t
        vwire metal2 $x [gatey $name t] $yt 0.28
    }
    via2 $x $yt v
    lappend reach($type,$net) $x
}

# enable and its complement reach the gate tracks through metal2 trunks
set x_en 9.2
set x_enb 9.8
foreach key {n,en n,enb p,en p,enb} {
    lassign [split $key ,] type net
    set xs [lsort -real $reach($key)]
    set y [dict get $gate_track $key]
    set xt [set x_$net]
    hwire metal3 $y [expr {$xt - 0.165}] [expr {[lindex $xs end] + 0.165}] 0.33
    via2 $xt $y v
}
vwire metal2 $x_en [expr {[dict get $gate_track n,en] - 0.2}] [expr {[dict get $gate_track p,en] + 0.2}] 0.28
vwire metal2 $x_enb [expr {[dict get $gate_track n,enb] - 0.2}] [expr {[dict get $gate_track p,enb] + 0.2}] 0.28
via2 $x_enb [dict get $track enb] v
lappend reach(enb) $x_enb

# source/drain tracks, stretched to the links
set x_ngate 6.2
set x_pgate 24.4
set x_mirror_link 14.0
lappend reach(ngate) $x_ngate
lappend reach(pgate) $x_pgate
lappend reach(mirror) $x_mirror_link
foreach net {enb vbp pgate vbn ngate mirror} {
    set xs [lsort -real $reach($net)]
    set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.8) - 0.165}]
    hwire metal3 [dict get $track $net] $x1 [expr {[lindex $xs end] + 0.165}] 0.33
}

# LINKS
# Metal4 carries the enable block's outputs and supply to the rows.

link $x_ngate [dict get $track ngate] $ngate_y
via2 $x_ngate $ngate_y h
link $x_mirror_link [dict get $track mirror] $m(gate)
via2 $x_mirror_link $m(gate) h
link $x_pgate [dict get $track pgate] $p(gate)
via2 $x_pgate $p(gate) h
link 25.8 $enable_p $p(vdd_bottom)
via2 25.8 $p(vdd_bottom) h

# PORTS

proc trunk_pin {name x y} {
    pin $name metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}
trunk_pin inp $x_inp [gatey XMinp2 b]
trunk_pin inn $x_inn [gatey XMinn1 b]
trunk_pin out $x_out $m(out)
trunk_pin vss $x_vss [expr {$tail_y - 1.5}]
pin en metal2 [expr {$x_en - 0.14}] -0.4 [expr {$x_en + 0.14}] 0.0
foreach net {vbp vbn} {
    set y [dict get $track $net]
    set x [lindex [lsort -real $reach($net)] 0]
    pin $net metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
lassign [span XMcna XMcnb] left right
pin vcn metal2 $left [expr {$m(vcn) - 0.15}] [expr {$left + 0.6}] [expr {$m(vcn) + 0.15}]
lassign [span XMcpa XMcpb] left right
pin vcp metal2 $left [expr {$p(vcp) - 0.15}] [expr {$left + 0.6}] [expr {$p(vcp) + 0.15}]
pin vdd metal2 $left [expr {$p(vdd_top) - 0.5}] [expr {$left + 1.0}] [expr {$p(vdd_top) + 0.5}]

write_cell ota
quit -noprompt
