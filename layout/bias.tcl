source layout/common.tcl

load bias -silent

# PLACEMENT
# From the bottom: R_B, the core row, the PMOS mirror row, then the small
# devices (diodes, cascode references and start-up) in two short rows.

set res_y 13.765
set core_y 32.0
set mirror_y 50.5
set small_n 73.0
set small_p 84.4

# R_B: five strings of three units between two dummies
res_row XRb 0 $res_y 17 22.24

# the core device among its five K units, a dummy at each end
place_row nfet_01v8_lvt 0 $core_y 4 {
    {XMdummy1 2 1} {XMcore2_1 2 1} {XMcore2_2 2 1} {XMcore1 2 1}
    {XMcore2_3 2 1} {XMcore2_4 2 1} {XMcore2_5 2 1} {XMdummy2 2 1}
}

# each 50 um device is two 25 um units, A B B A for the core pair
place_row pfet_01v8 0 $mirror_y 25 {
    {XMbn_src_a 2 1} {XMmir1_a 2 1} {XMmir2_a 2 1} {XMmir2_b 2 1}
    {XMmir1_b 2 1} {XMbn_src_b 2 1} {XMcn_src 2 1}
}

device XMbn nfet_01v8 -10.0 $small_n 7.5 1 1
device XMcn nfet_01v8 -4.7 $small_n 1 4 1
device XMcp_sink nfet_01v8_lvt 1.1 $small_n 2 2 1
device XMst_sense nfet_01v8_lvt 5.4 $small_n 1 1 1
device XMst_inject nfet_01v8 8.95 $small_n 1 0.5 1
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

# CORE ROW

proc span {first last} {
    return [list [expr {[ringx $first l] - 0.2}] [expr {[ringx $last r] + 0.2}]]
}

set cores {XMdummy1 XMcore2_1 XMcore2_2 XMcore1 XMcore2_3 XMcore2_4 XMcore2_5 XMdummy2}
set units {XMcore2_1 XMcore2_2 XMcore2_3 XMcore2_4 XMcore2_5}
lassign [span XMdummy1 XMdummy2] left right
set c(vss) [expr {$core_y + 1.4}]
set c(core) [expr {$core_y + 0.45}]
set c(vbp) [expr {$core_y - 0.45}]
set c(degen) [expr {$core_y - 1.4}]
foreach net {vss core vbp degen} {hwire metal2 $c($net) $left $right 0.4}
ring_taps $c(vss) $cores
taps XMcore1 $c(vss) 0
taps XMdummy1 $c(vss) {0 1}
taps XMdummy2 $c(vss) {0 1}
dummy_gate XMdummy1 l
dummy_gate XMdummy2 r
taps XMcore1 $c(core) 1
foreach name $units {
    taps $name $c(degen) 0
    taps $name $c(vbp) 1
}
set c(gate) [gatey XMcore1 t]
hwire metal2 $c(gate) $left $right
foreach name [lrange $cores 1 end-1] {gate_vias $name t}

# MIRROR ROW

set pmos {XMbn_src_a XMmir1_a XMmir2_a XMmir2_b XMmir1_b XMbn_src_b XMcn_src}
lassign [span XMbn_src_a XMcn_src] left right
set rows {vdd_top 10.5 1.0 vbp 6.5 0.5 core 2.5 0.5 vbn -1.5 0.5 vcn -5.5 0.5 vdd_bottom -10.5 1.0}
foreach {net offset width} $rows {
    set p($net) [expr {$mirror_y + $offset}]
    hwire metal2 $p($net) $left $right $width
}
foreach y [list $p(vdd_top) $p(vdd_bottom)] {
    foreach name $pmos {taps $name $y 0}
    ring_taps $y $pmos
}
taps XMmir1_a $p(vbp) 1
taps XMmir1_b $p(vbp) 1
taps XMmir2_a $p(core) 1
taps XMmir2_b $p(core) 1
taps XMbn_src_a $p(vbn) 1
taps XMbn_src_b $p(vbn) 1
taps XMcn_src $p(vcn) 1
set p(gate) [gatey XMmir1_a t]
hwire metal2 $p(gate) $left $right
foreach name $pmos {gate_vias $name t}

# TRUNKS

proc trunk {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    foreach y $ys {via2 $x $y h}
}

set x_vss -4.5
trunk $x_vss [list $res_vss_bottom $res_vss_top $c(vss)]
trunk -3.0 [list $res_degen $c(degen)]
trunk 3.0 [list $c(core) $c(gate) $p(core)]
trunk 4.5 [list $c(vbp) $p(vbp) $p(gate)]

# SMALL DEVICES

set strips {
    XMbn 0 vss XMbn 1 vbn XMcn 0 vss XMcn 1 vcn
    XMcp_sink 0 vss XMcp_sink 1 vcp XMst_sense 0 vss XMst_sense 1 kick
    XMst_inject 0 core XMst_inject 1 vbp
    XMcp 0 vdd XMcp 1 vcp XMst_load 0 vdd XMst_load 1 kick
}
set gates {
    XMbn b vbn XMcn b vcn XMcp_sink b core XMst_sense b core XMst_inject b kick
    XMcp t vcp XMst_load t vss
}
set tracks {vbn 78.3 vcn 79.0 vcp 79.7 kick 80.4 vbp 81.1 core 81.8}
set gate_tracks {b,vbn 67.7 b,vcn 67.0 b,core 66.3 b,kick 65.6 t,vcp 86.6 t,vss 87.3}

wire_strips $strips $tracks {vss vdd}
wire_gates $gates $gate_tracks

set ring_names {XMbn XMcn XMcp_sink XMst_sense XMst_inject XMcp XMst_load}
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
link -1.5 $small_n $c(vss)
via2 -1.5 $c(vss) h

foreach net {vbn vcn vcp kick vbp core} {track $net [dict get $tracks $net]}
foreach key {b,vbn b,vcn b,core b,kick t,vcp t,vss} {track $key [dict get $gate_tracks $key]}
hwire metal3 $small_n -16.2 [expr {[ringx XMst_inject r] + 0.3}] 0.4
hwire metal3 $small_p [expr {[ringx XMcp l] - 0.3}] [expr {[ringx XMst_load r] + 0.3}] 0.4

# PORTS

foreach net {vbn vcn vcp} {
    set y [dict get $tracks $net]
    set x [lindex [lsort -real $reach($net)] 0]
    pin $net metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
lassign [span XMbn_src_a XMcn_src] left right
pin vbp metal2 $left [expr {$p(gate) - 0.15}] [expr {$left + 0.6}] [expr {$p(gate) + 0.15}]
pin vdd metal2 $left [expr {$p(vdd_top) - 0.5}] [expr {$left + 1.0}] [expr {$p(vdd_top) + 0.5}]
pin vss metal3 [expr {$x_vss - 0.2}] [expr {$res_vss_bottom - 0.3}] [expr {$x_vss + 0.2}] [expr {$res_vss_bottom + 0.3}]

write_cell bias
quit -noprompt
