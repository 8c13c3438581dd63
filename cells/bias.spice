.subckt bias vbn vbp vcn vcp vdd vss

* CORE
XMcore1 core core vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L of one input-pair unit at 16 times its area, for matching
XMcore2_1 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 5
XMcore2_2 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcore2_3 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcore2_4 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcore2_5 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMmir1_1a vbp vbp mir1_1a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ three strings of three 50/2 in series: W/L of one OTA source unit at nine times its area
XMmir1_1b mir1_1a vbp mir1_1b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_1c mir1_1b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_2a vbp vbp mir1_2a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_2b mir1_2a vbp mir1_2b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_2c mir1_2b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_3a vbp vbp mir1_3a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_3b mir1_3a vbp mir1_3b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir1_3c mir1_3b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_1a core vbp mir2_1a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_1b mir2_1a vbp mir2_1b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_1c mir2_1b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_2a core vbp mir2_2a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_2b mir2_2a vbp mir2_2b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_2c mir2_2b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_3a core vbp mir2_3a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_3b mir2_3a vbp mir2_3b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMmir2_3c mir2_3b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRb1_1 degen rb1_1 vss sky130_fd_pr__res_high_po W=0.35 L=22.24 $ R_B, 3 in series by 5 in parallel, tracks the load
XRb1_2 rb1_1 rb1_2 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb1_3 rb1_2 vss vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb2_1 degen rb2_1 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb2_2 rb2_1 rb2_2 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb2_3 rb2_2 vss vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb3_1 degen rb3_1 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb3_2 rb3_1 rb3_2 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb3_3 rb3_2 vss vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb4_1 degen rb4_1 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb4_2 rb4_1 rb4_2 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb4_3 rb4_2 vss vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb5_1 degen rb5_1 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb5_2 rb5_1 rb5_2 vss sky130_fd_pr__res_high_po W=0.35 L=22.24
XRb5_3 rb5_2 vss vss sky130_fd_pr__res_high_po W=0.35 L=22.24

* VBN
XMbn_src_1a vbn vbp bn_src_1a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_1b bn_src_1a vbp bn_src_1b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_1c bn_src_1b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_2a vbn vbp bn_src_2a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_2b bn_src_2a vbp bn_src_2b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_2c bn_src_2b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_3a vbn vbp bn_src_3a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_3b bn_src_3a vbp bn_src_3b vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn_src_3c bn_src_3b vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one OTA tail unit

* VCN
XMcn_src_a vcn vbp cn_src_a vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half current, two mirror units in series
XMcn_src_b cn_src_a vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, mirror VDS above Vdsat

* VCP
XMcp_sink vcp core vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half current, core length
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak diode, splits the headroom between source and cascode at 1.7 V

* START-UP
XMst_load kick vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMst_sense kick core vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases kick once the core conducts; at W=4 it switches with the core near 0.50 V at ss, -40 C, 0.1 V under its operating point (at W=1 it switched at the operating point)
XMst_inject vbp kick vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp to vss while kick is high, so the mirrors drive the core up; from vbp to the core it held the two at one voltage in a second state

.ends bias
