source layout/common.tcl

load bias -silent

# PLACEMENT
# From the bottom: R_B, the two core rows, the PMOS mirror row, then the small
# devices (diodes, cascode references and start-up) in two short rows.

set res_y 13.765
set core_b 34.0
set core_a 44.3
set mirror_y 77.3
set small_n 116.5
set small_p 129.1

# R_B: five strings of three units between two dummies
res_row XRb 0 $res_y 17 22.24

# Each core device is two 8/8 halves. The halves of XMcore1 sit one place
# apart in the two rows, so the core pair shares one centroid.
place_row nfet_01v8_lvt 0 $core_a 8 {
    {XMdummy1 8 1} {XMcore2_1a 8 1} {XMcore2_2a 8 1} {XMcore1_a 8 1}
    {XMcore2_3a 8 1} {XMcore2_4a 8 1} {XMcore2_5a 8 1} {XMdummy2 8 1}
}
place_row nfet_01v8_lvt 0 $core_b 8 {
    {XMdummy3 8 1} {XMcore2_1b 8 1} {XMcore2_2b 8 1} {XMcore2_3b 8 1}
    {XMcore1_b 8 1} {XMcore2_4b 8 1} {XMcore2_5b 8 1} {XMdummy4 8 1}
}

# Each mirror string is one device of three series fingers, drain on strip 0
# and vdd on strip 3. The three strings of XMmir1 (A), XMmir2 (B) and
# XMbn_src (C) are placed A B C C A B B C A, so the three share one centroid.
place_row pfet_01v8 0 $mirror_y 50 {
    {XMdummy5 2 1} {XMmir1_1 2 3} {XMmir2_1 2 3} {XMbn_src_1 2 3} {XMbn_src_2 2 3}
    {XMmir1_2 2 3} {XMmir2_2 2 3} {XMmir2_3 2 3} {XMbn_src_3 2 3} {XMmir1_3 2 3}
    {XMcn_src 2 2} {XMdummy6 2 1}
}

device XMcn nfet_01v8 -9.6 $small_n 1 4 1
device XMcp_sink nfet_01v8_lvt -1.4 $small_n 8 8 1
device XMst_sense nfet_01v8_lvt 5.4 $small_n 4 1 1
device XMst_inject nfet_01v8 8.95 $small_n 1 0.5 1
place_row nfet_01v8 19.5 $small_n 16 {{XMdummy7 4 1} {XMbn 4 1} {XMdummy8 4 1}}
device XMcp pfet_01v8 -10.0 $small_p 1.5 2 1
device XMst_load pfet_01v8 3.8 $small_p 0.42 20 1
rect nwell [expr {[edge XMcp l] - 0.18}] [expr {[edge XMcp b] - 0.18}] \
    [expr {[edge XMst_load r] + 0.18}] [expr {[edge XMcp t] + 0.18}]

# R_B
# Units 0 and 16 are dummies with both ends on vss. Each string climbs one
# unit, comes down the next and climbs the third.

set left [expr {-$dev(XRb,ring) - 0.2}]
set right [expr {$dev(XRb,ring) + 0.2}]
set bottom [unit_end XRb b]
set top [unit_end XRb t]
set res_degen [expr {$bottom - 0.55}]
set res_vss_bottom [expr {$bottom + 0.5}]
set res_vss_top $top
hwire metal2 $res_degen $left $right 0.4
hwire metal2 $res_vss_bottom $left $right 0.4
hwire metal2 $res_vss_top $left $right 0.6
foreach y [list $res_vss_bottom $res_vss_top] {
    via1 [expr {-$dev(XRb,ring)}] $y v
    via1 $dev(XRb,ring) $y v
}
foreach k {0 16} {
    via1 [unit XRb $k] $res_vss_bottom v
    via1 [unit XRb $k] $res_vss_top v
}
for {set string 0} {$string < 5} {incr string} {
    set first [expr {1 + 3 * $string}]
    via1 [unit XRb $first] $res_degen v
    unit_strap XRb $first [expr {$first + 1}] t
    unit_strap XRb [expr {$first + 1}] [expr {$first + 2}] b
    via1 [unit XRb [expr {$first + 2}]] $res_vss_top v
}

# CORE ROWS

proc span {first last} {
    return [list [expr {[ringx $first l] - 0.2}] [expr {[ringx $last r] + 0.2}]]
}

foreach row {a b} row_y [list $core_a $core_b] {
    set names [list XMcore1_$row]
    foreach k {1 2 3 4 5} {lappend names XMcore2_${k}$row}
    set first [expr {$row eq "a" ? "XMdummy1" : "XMdummy3"}]
    set last [expr {$row eq "a" ? "XMdummy2" : "XMdummy4"}]
    lassign [span $first $last] left right
    foreach {net offset} {vss 2.4 core 0.8 vbp -0.8 degen -2.4} {
        set c($row,$net) [expr {$row_y + $offset}]
        hwire metal2 $c($row,$net) $left $right 0.4
    }
    ring_taps $c($row,vss) [concat $first $names $last]
    taps XMcore1_$row $c($row,vss) 0
    taps XMcore1_$row $c($row,core) 1
    foreach name [lrange $names 1 end] {
        taps $name $c($row,degen) 0
        taps $name $c($row,vbp) 1
    }
    foreach dummy [list $first $last] {taps $dummy $c($row,vss) {0 1}}
    dummy_gate $first l
    dummy_gate $last r
    set c($row,gate) [gatey XMcore1_$row t]
    hwire metal2 $c($row,gate) $left $right
    foreach name $names {gate_vias $name t}
}

# MIRROR ROW

set strings {
    XMmir1_1 vbp XMmir2_1 core XMbn_src_1 vbn XMbn_src_2 vbn XMmir1_2 vbp
    XMmir2_2 core XMmir2_3 core XMbn_src_3 vbn XMmir1_3 vbp
}
lassign [span XMdummy5 XMdummy6] left right
set rows {vdd_top 22 1.0 vbp 9 0.5 core 5 0.5 vbn 1 0.5 vcn -3 0.5 vdd_bottom -22 1.0}
foreach {net offset width} $rows {
    set p($net) [expr {$mirror_y + $offset}]
    hwire metal2 $p($net) $left $right $width
}
set pmos {XMdummy5}
foreach {name net} $strings {
    lappend pmos $name
    taps $name $p($net) 0
}
lappend pmos XMcn_src XMdummy6
taps XMcn_src $p(vcn) 0
foreach y [list $p(vdd_top) $p(vdd_bottom)] {
    foreach {name net} $strings {taps $name $y 3}
    taps XMcn_src $y 2
    taps XMdummy5 $y {0 1}
    taps XMdummy6 $y {0 1}
    ring_taps $y $pmos
}
dummy_gate XMdummy5 l
dummy_gate XMdummy6 r
set p(gate) [gatey XMmir1_1 t]
hwire metal2 $p(gate) $left $right
foreach name [lrange $pmos 1 end-1] {gate_vias $name t}

# TRUNKS

proc trunk {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    foreach y $ys {via2 $x $y h}
}

set x_vss -4.5
trunk $x_vss [list $res_vss_bottom $res_vss_top $c(a,vss) $c(b,vss)]
trunk -3.0 [list $res_degen $c(a,degen) $c(b,degen)]
trunk 3.0 [list $c(a,core) $c(b,core) $c(a,gate) $c(b,gate) $p(core)]
trunk 4.5 [list $c(a,vbp) $c(b,vbp) $p(vbp) $p(gate)]

# SMALL DEVICES

set strips {
    XMbn 0 vss XMbn 1 vbn XMdummy7 0 vss XMdummy7 1 vss XMdummy8 0 vss XMdummy8 1 vss
    XMcn 0 vss XMcn 1 vcn
    XMcp_sink 0 vss XMcp_sink 1 vcp XMst_sense 0 vss XMst_sense 1 kick
    XMst_inject 0 vss XMst_inject 1 vbp
    XMcp 0 vdd XMcp 1 vcp XMst_load 0 vdd XMst_load 1 kick
}
set gates {
    XMbn b vbn XMcn b vcn XMcp_sink b core XMst_sense b core XMst_inject b kick
    XMcp t vcp XMst_load t vss
}
set tracks {}
foreach {net offset} {vbn 5.3 vcn 6.0 vcp 6.7 kick 7.4 vbp 8.1 core 8.8} {
    dict set tracks $net [expr {$small_n + $offset}]
}
set top [edge XMdummy5 t]
set gate_tracks [list b,vbn [expr {$top + 3.8}] b,vcn [expr {$top + 3.1}] b,core [expr {$top + 2.4}] \
    b,kick [expr {$top + 1.7}] t,vcp [expr {$small_p + 2.2}] t,vss [expr {$small_p + 2.9}]]

wire_strips $strips $tracks {vss vdd}
wire_gates $gates $gate_tracks

set ring_names {XMdummy7 XMbn XMdummy8 XMcn XMcp_sink XMst_sense XMst_inject XMcp XMst_load}
dummy_gate XMdummy7 l
dummy_gate XMdummy8 r
foreach name $ring_names {
    stack [ringx $name l] $dev($name,y)
    stack [ringx $name r] $dev($name,y)
}

# gate tracks meet their source/drain tracks on metal2 at the left edge
set ties {vbn -13.0 vcn -13.6 core -14.2 kick -14.8 vcp -15.4 vss -16.0}
foreach {net x} $ties {
    set side [expr {$net eq "vcp" || $net eq "vss" ? "t" : "b"}]
    lappend reach($side,$net) $x
    if {$net eq "vss"} {
        tie $x [list $small_n [dict get $gate_tracks t,vss]]
    } else {
        lappend reach($net) $x
        tie $x [list [dict get $tracks $net] [dict get $gate_tracks $side,$net]]
    }
}

# links down to the rows
set links [list vbp 10.5 $p(vbp) core 9.5 $p(core) vbn -7.0 $p(vbn) vcn -5.5 $p(vcn)]
foreach {net x y} $links {
    lappend reach($net) $x
    link $x [dict get $tracks $net] $y
    via2 $x $y h
}
link -3.0 $small_p $p(vdd_top)
via2 -3.0 $p(vdd_top) h
link -1.5 $small_n $c(a,vss)
via2 -1.5 $c(a,vss) h

foreach net {vbn vcn vcp kick vbp core} {track $net [dict get $tracks $net]}
foreach key {b,vbn b,vcn b,core b,kick t,vcp t,vss} {track $key [dict get $gate_tracks $key]}
hwire metal3 $small_n -16.2 [expr {[ringx XMdummy8 r] + 0.3}] 0.4
hwire metal3 $small_p [expr {[ringx XMcp l] - 0.3}] [expr {[ringx XMst_load r] + 0.3}] 0.4

# PORTS

foreach net {vbn vcn vcp} {
    set y [dict get $tracks $net]
    set x [lindex [lsort -real $reach($net)] 0]
    pin $net metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
lassign [span XMdummy5 XMdummy6] left right
pin vbp metal2 $left [expr {$p(gate) - 0.15}] [expr {$left + 0.6}] [expr {$p(gate) + 0.15}]
pin vdd metal2 $left [expr {$p(vdd_top) - 0.5}] [expr {$left + 1.0}] [expr {$p(vdd_top) + 0.5}]
pin vss metal3 [expr {$x_vss - 0.2}] [expr {$res_vss_bottom - 0.3}] [expr {$x_vss + 0.2}] [expr {$res_vss_bottom + 0.3}]

write_cell bias
quit -noprompt
