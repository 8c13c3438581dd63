.subckt preamp inp inn outp outn en p1 p1b vrst vbn vdd vss

* TAIL
xtail tail vbn ten vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ one OTA tail unit, about 7 uA
xen ten en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ disable switch

* INPUT PAIR
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ near weak inversion for gm
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
xrp vdd dp vss sky130_fd_pr__res_high_po w=0.35 l=120            $ 110 kohm, gain near 10 after the coupling
xrn vdd dn vss sky130_fd_pr__res_high_po w=0.35 l=120

* OUTPUT OFFSET STORAGE
* The coupling capacitors hold the pair's output offset, taken with both
* inputs at the same level while p1 is high, so only the change reaches the latch.
xcp dn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1             $ 0.2 pF against 10 fF of latch gate
xcn dp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
xsnp outp p1 vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small to keep charge low
xspp outp p1b vrst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnn outn p1 vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspn outn p1b vrst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
