.subckt calibrator vcm vref p1 p1b p2 p2b p1d p1db p2d p2db en_raw d3 d2 d1 d0 t3 t2 t1 t0 high
+ vbn vbp vcn vcp vdd vss

* LOGIC BUFFERS
xben en_raw vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbt3 d3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 d2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 d1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 d0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2

* REPLICA
xrep vcm x rout en vbn vbp vcn vcp vdd vss ota
xload rout vcm t3 t2 t1 t0 vdd vss trim_load

* AUTOZERO SWITCH
* It opens on p1, ahead of the plate switches on p1d, so its charge lands
* on the whole 51 pF node.
xazn rout p1 x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazp rout p1b x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FREE PLATE, VREF THEN VCM
xfrn vref p1d fp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrp vref p1db fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfcn vcm p2d fp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfcp vcm p2db fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREAMP REFERENCE INPUT, VCM THEN VREF
xrcn vcm p1d rin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcp vcm p1db rin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrrn vref p2d rin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrrp vref p2db rin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DIVIDER
* One unit to the free plate against 100 units to vcm. The replica input,
* the autozero switch and wiring make up the last unit, so the step on x is
* 1/102 of the plate step.
xcs x fp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl1 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl2 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl3 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl4 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl5 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl6 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl7 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl8 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl9 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl10 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl11 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl12 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl13 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl14 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl15 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl16 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl17 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl18 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl19 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl20 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl21 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl22 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl23 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl24 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl25 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl26 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl27 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl28 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl29 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl30 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl31 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl32 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl33 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl34 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl35 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl36 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl37 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl38 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl39 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl40 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl41 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl42 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl43 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl44 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl45 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl46 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl47 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl48 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl49 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl50 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl51 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl52 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl53 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl54 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl55 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl56 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl57 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl58 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl59 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl60 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl61 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl62 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl63 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl64 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl65 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl66 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl67 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl68 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl69 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl70 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl71 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl72 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl73 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl74 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl75 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl76 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl77 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl78 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl79 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl80 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl81 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl82 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl83 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl84 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl85 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl86 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl87 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl88 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl89 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl90 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl91 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl92 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl93 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl94 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl95 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl96 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl97 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl98 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl99 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcl100 x vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1

* COMPARATOR
* The StrongARM evaluates only from the end of p2 to the end of p2d, while
* the preamp output still holds the comparison, and the SR latch keeps the
* decision from there. Its own kickback leaves the preamp output floating on
* the coupling capacitors, and within about 9 ns of the strobe the two sides
* recover unevenly and can cross, so a longer strobe invites a flip.
xpre rout rin cp cn en p1 p1b vref vbn vdd vss preamp
xclk p2b p2d en vss vss vdd vdd strobe sky130_fd_sc_hd__and3_1
xsa cp cn strobe high highb vdd vss strongarm

.ends
