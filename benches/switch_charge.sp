Residual switch charge of the six ladder integrators with zero input

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.param cu=0.5e-12
.func side(c) {sqrt(c/2e-15)-0.15}

* SUPPLY, VCM AND CLOCK
vsup vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 2.5u 5n 5n {5u-5n} 10u)
rclk clk_src clk 50

* RESET, RELEASED IN PHASE 1 OF THE THIRD CYCLE
vrst rst 0 pwl(0 {vdd} 25u {vdd} 25.005u 0)
vrstb rstb 0 pwl(0 0 25u 0 25.005u {vdd})

* SHARED BLOCKS
xbias vbn vbp vcn vcp vdd 0 bias
xphase clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 nonoverlap

* INTEGRATORS
* Each has its own C_int and C_h. Its input branches are lumped into one capacitor
* that samples vcm in both phases, so any drift is charge left by the switches.

* INTEGRATOR 1
x1 y1 o1 vcm p1 p1b p2 p2b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 ki89 cint={6.0545*cu}
xs1 vcm l1 p2d p2db vdd 0 tgate
xr1 l1 vcm p1d p1db vdd 0 tgate
xc1 l1 y1 sky130_fd_pr__cap_mim_m3_1 w={side(4.92*cu)} l={side(4.92*cu)}
cwy1 y1 0 5f
cwo1 o1 0 30f

* INTEGRATOR 2
x2 y2 o2 vcm p2 p2b p1 p1b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={65.2551*cu} chold={cu}
xs2 vcm l2 p1d p1db vdd 0 tgate
xr2 l2 vcm p2d p2db vdd 0 tgate
xc2 l2 y2 sky130_fd_pr__cap_mim_m3_1 w={side(1.0*cu)} l={side(1.0*cu)}
cwy2 y2 0 5f
cwo2 o2 0 30f

* INTEGRATOR 3
x3 y3 o3 vcm p1 p1b p2 p2b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 ki89 cint={56.4465*cu}
xs3 vcm l3 p2d p2db vdd 0 tgate
xr3 l3 vcm p1d p1db vdd 0 tgate
xc3 l3 y3 sky130_fd_pr__cap_mim_m3_1 w={side(1.0*cu)} l={side(1.0*cu)}
cwy3 y3 0 5f
cwo3 o3 0 30f

* INTEGRATOR 4
x4 y4 o4 vcm p2 p2b p1 p1b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={6.5916*cu} chold={cu}
xs4 vcm l4 p1d p1db vdd 0 tgate
xr4 l4 vcm p2d p2db vdd 0 tgate
xc4 l4 y4 sky130_fd_pr__cap_mim_m3_1 w={side(3.556*cu)} l={side(3.556*cu)}
cwy4 y4 0 5f
cwo4 o4 0 30f

* INTEGRATOR 5
x5 y5 o5 vcm p1 p1b p2 p2b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 ki89 cint={6.0964*cu}
xs5 vcm l5 p2d p2db vdd 0 tgate
xr5 l5 vcm p1d p1db vdd 0 tgate
xc5 l5 y5 sky130_fd_pr__cap_mim_m3_1 w={side(3.151*cu)} l={side(3.151*cu)}
cwy5 y5 0 5f
cwo5 o5 0 30f

* INTEGRATOR 6
x6 y6 o6 vcm p2 p2b p1 p1b rst rstb 0 vdd vdd vdd vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={36.5892*cu} chold={cu}
xs6 vcm l6 p1d p1db vdd 0 tgate
xr6 l6 vcm p2d p2db vdd 0 tgate
xc6 l6 y6 sky130_fd_pr__cap_mim_m3_1 w={side(1.0*cu)} l={side(1.0*cu)}
cwy6 y6 0 5f
cwo6 o6 0 30f

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6)
.tran 5n 80u

.control
run

* CHARGE INTO EACH SUMMING NODE A CYCLE
* Taken from the output step it causes over cycles 3 to 7 after release, at the
* end of phase 2.
meas tran a1 find v(o1) at=37.4u
meas tran b1 find v(o1) at=77.4u
let q1_fc = -(b1 - a1)/4*6.0545*0.5e-12*1e15
echo "q1_fc = $&q1_fc"
meas tran a2 find v(o2) at=37.4u
meas tran b2 find v(o2) at=77.4u
let q2_fc = -(b2 - a2)/4*65.2551*0.5e-12*1e15
echo "q2_fc = $&q2_fc"
meas tran a3 find v(o3) at=37.4u
meas tran b3 find v(o3) at=77.4u
let q3_fc = -(b3 - a3)/4*56.4465*0.5e-12*1e15
echo "q3_fc = $&q3_fc"
meas tran a4 find v(o4) at=37.4u
meas tran b4 find v(o4) at=77.4u
let q4_fc = -(b4 - a4)/4*6.5916*0.5e-12*1e15
echo "q4_fc = $&q4_fc"
meas tran a5 find v(o5) at=37.4u
meas tran b5 find v(o5) at=77.4u
let q5_fc = -(b5 - a5)/4*6.0964*0.5e-12*1e15
echo "q5_fc = $&q5_fc"
meas tran a6 find v(o6) at=37.4u
meas tran b6 find v(o6) at=77.4u
let q6_fc = -(b6 - a6)/4*36.5892*0.5e-12*1e15
echo "q6_fc = $&q6_fc"
echo "q1_fc = $&q1_fc" > charge.txt
echo "q2_fc = $&q2_fc" >> charge.txt
echo "q3_fc = $&q3_fc" >> charge.txt
echo "q4_fc = $&q4_fc" >> charge.txt
echo "q5_fc = $&q5_fc" >> charge.txt
echo "q6_fc = $&q6_fc" >> charge.txt
.endc
.end
