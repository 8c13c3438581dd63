.subckt ng_switches x y ci out vcm p1 p1b p2 p2b rst rstb vdd vss

* CI TO X, PHASE 1
* It closes the hold-phase loop from C_int to the OTA's gate, where its resistance and
* the capacitance on x put a pole beside the unity-gain frequency.
xmn1 ci p1 x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.1 kohm at vcm, ss_cold
xmp1 ci p1b x vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.3 kohm alone at vcm + 0.35 V, ss_cold

* CI TO Y, PHASE 2
* It sits in the transfer-phase loop, and its charge on C_int cancels that of the ci-to-x
* gate. Standard-threshold devices, because the leakage of LVT gates this wide, off in the
* hold phase, left a 440 ns doublet in integrator 3's hold settling at ff_hot.
xmn2 ci p2 y vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ charge balance
xmp2 ci p2b y vdd sky130_fd_pr__pfet_01v8 l=0.35 w=6.1 ad=1.769 as=1.769 pd=12.78 ps=12.78 $ charge balance

* Y TO VCM, PHASE 1
xmn3 y p1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charge
xmp3 y p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET OF C_INT
xmn4 ci rst out vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static in the run
xmp4 ci rstb out vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ng_switches
