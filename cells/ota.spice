.subckt ota inp inn out en vbn vbp vcn vcp vdd vss

* ENABLE
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpgn pgate en vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias pass gates, no DC current
XMpgp pgate enb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMngn ngate en vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMngp ngate enb vbn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: sources, tail and mirror gates to the rails
XMnoff ngate enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmoff mirror enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL
XMtail1 tail ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units of the bias vbn diode, long and at W/L 4 for current matching
XMtail2 tail ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtail3 tail ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtail4 tail ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
XMinp1 folda inp tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ units of the bias core device, area for offset
XMinp2 folda inp tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn1 foldb inn tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn2 foldb inn tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS SOURCES
XMpa1 folda pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ units of the bias mirror, low Vdsat, long for offset
XMpa2 folda pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpa3 folda pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpa4 folda pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpb1 foldb pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpb2 foldb pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpb3 foldb pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMpb4 foldb pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* PMOS CASCODES
XMcpa mirror vcp folda vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low Vdsat, long for output resistance
XMcpb out vcp foldb vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* NMOS CASCODE MIRROR
XMcna mirror vcn mida vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ low Vdsat
XMcnb out vcn midb vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMna1 mida mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ wide-swing mirror, area for offset
XMna2 mida mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMnb1 midb mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMnb2 midb mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends ota
