Integrator 3 in its transfer-phase and hold-phase connections, settling from the closed-loop poles

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.param cu=0.5e-12
.func side(c) {sqrt(c/2e-15)-0.15}

* INTEGRATOR 3 IN CU
* C_int (= C_h) ci3, its input branch c34, and the branches that sample its output in
* the transfer phase (none) and in the hold phase (c43), as in cells/ladder.spice.
.param cint3=56.4465 cin_a=1.0 cload_transfer=0 cload_hold=1.5446

* SUPPLY AND VCM
vsup vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100

* PHASES HELD AT THE RAILS
* Transfer phase here; the control section swaps the levels for the hold phase.
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* TRIM CODE 1000 AND ENABLE
vone one 0 {vdd}
vzero zero 0 0

* BIAS AND INTEGRATOR
* The small input is a step of the integrator's own vcm pin, which reaches the
* output in both phases.
xbias vbn vbp vcn vcp vdd 0 bias
vtest vcmi vcm dc 0 ac 1
xi3 y out vcmi p1 p1b p2 p2b rst rstb one zero zero zero one vbn vbp vcn vcp vdd 0 ki89 cint={cint3*cu}
cwy y 0 5f
cwo out 0 30f

* DC LEVELS OF THE FLOATING NODES
* The summing node and the OTA input hold charge in the circuit, so they get a DC path
* here. Their poles lie near 0.1 rad/s, far below the 10 kHz start of the fit.
rdcx out xi3.xcore.x 1e12
rdcy y vcm 1e12

* INPUT BRANCHES
* The left plate goes to a source in the transfer phase and to vcm in the hold phase.
vdrive drive 0 {vcm}
xsa drive la p2 p2b vdd 0 tgate
xra vcm la p1 p1b vdd 0 tgate
xca y la sky130_fd_pr__cap_mim_m3_1 w={side(cin_a*cu)} l={side(cin_a*cu)}

* OUTPUT LOADS
* Branches of other integrators that sample this output, their far plates on a summing
* node held near vcm.
xsh out lh p1 p1b vdd 0 tgate
xrh vcm lh p2 p2b vdd 0 tgate
xch vcm lh sky130_fd_pr__cap_mim_m3_1 w={side(cload_hold*cu)} l={side(cload_hold*cu)}

.control
* Made before the first analysis, so that it outlives each analysis's own vectors.
let supply = 0
op
let supply = v(vdd)

* TRANSFER PHASE
ac dec 20 10k 3g
let hre = real(v(out))
let him = imag(v(out))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata transfer.txt hre him

* HOLD PHASE
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
ac dec 20 10k 3g
let hre = real(v(out))
let him = imag(v(out))
wrdata hold.txt hre him
.endc
.end
