Integrator 5 driving vout in its transfer-phase and hold-phase connections, with the vout load as a parameter

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.param cu=0.5e-12
.func side(c) {sqrt(c/2e-15)-0.15}

* INTEGRATOR 5 IN CU, AS IN cells/ladder.spice
* Its inputs c54 and c56, the damping branch c5d, and the branches that sample vout
* in the transfer phase (c65) and in the hold phase (c45).
.param ci5=6.0964 c54=1.1471 c56=1.0000 c5d=1.0037 c45=1.0110 c65=1.0000

* VOUT LOAD
* The next stage, 5 pF in every whole-filter run. make output_load steps it.
.param cload=5p

* SUPPLY AND VCM
vsup vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100

* PHASES HELD AT THE RAILS
* Transfer phase (phase 2) here; the control section swaps the levels for the hold phase.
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
xi5 y out vcmi p1 p1b p2 p2b rst rstb one zero zero zero one vbn vbp vcn vcp vdd 0 ki89 cint={ci5*cu}
cwy y 0 5f
cwo out 0 30f
cext out 0 {cload}

* DC LEVELS OF THE FLOATING NODES
rdcx out xi5.xcore.x 1e12
rdcy y vcm 1e12

* INPUT BRANCHES
* c54 samples integrator 4 in the hold phase and meets y from vcm in the transfer
* phase; c56 carries integrator 6 to y in the transfer phase. Both sources are held
* at vcm.
xs54 vcm l54 p1 p1b vdd 0 tgate
xr54 vcm l54 p2 p2b vdd 0 tgate
xc54 y l54 sky130_fd_pr__cap_mim_m3_1 w={side(c54*cu)} l={side(c54*cu)}
xs56 vcm l56 p2 p2b vdd 0 tgate
xr56 vcm l56 p1 p1b vdd 0 tgate
xc56 y l56 sky130_fd_pr__cap_mim_m3_1 w={side(c56*cu)} l={side(c56*cu)}

* DAMPING BRANCH
* vout reaches y through c5d in the transfer phase.
xs5d out l5d p2 p2b vdd 0 tgate
xr5d vcm l5d p1 p1b vdd 0 tgate
xc5d y l5d sky130_fd_pr__cap_mim_m3_1 w={side(c5d*cu)} l={side(c5d*cu)}

* BRANCHES THAT SAMPLE VOUT
* Their far plates sit on summing nodes held near vcm.
xs65 out l65 p2 p2b vdd 0 tgate
xr65 vcm l65 p1 p1b vdd 0 tgate
xc65 vcm l65 sky130_fd_pr__cap_mim_m3_1 w={side(c65*cu)} l={side(c65*cu)}
xs45 out l45 p1 p1b vdd 0 tgate
xr45 vcm l45 p2 p2b vdd 0 tgate
xc45 vcm l45 sky130_fd_pr__cap_mim_m3_1 w={side(c45*cu)} l={side(c45*cu)}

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
