EMPAL offset bench: residual switch charge into node 6 with every ladder input on vcm

* The runner adds nagaraj86, ki89, the ladder's capacitor values in units of cu
* (ci1 to ci6 and every branch by its name in cells/ladder.spice) and the trim
* code that the replica's search chose.
.param cu=0.5e-12 cmim=2e-15 dw=0.15
.param release=5u first_read=17.4u
.func side(c) {sqrt(c*cu/cmim)-dw}

* SUPPLY, VCM AND CLOCK
vsup vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 2.5u 5n 5n {5u-5n} 10u)
rclk clk_src clk 50

* RESET, RELEASED IN PHASE 1
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
vrstb rstb 0 pwl(0 0 {release} 0 {release+5n} {vdd})

* TRIM BITS AT THE CHOSEN CODE
vt3 t3 0 {vdd*floor(trim_code/8)}
vt2 t2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt1 t1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt0 t0 0 {vdd*(trim_code - 2*floor(trim_code/2))}

* SHARED BLOCKS
xbias vbn vbp vcn vcp vdd 0 bias
xphase clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 nonoverlap

* INTEGRATORS
* All six are here, as in cells/ladder.spice, because their switches share the phases,
* vcm and the bias with integrator 6. Integrator 6 alone left -0.087 fC a cycle at tt,
* and 0.013 fC among the others (doc/offset.md).
xi1 y1 o1 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 ki89 cint={ci1*cu}
xi2 y2 o2 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={ci2*cu} chold={cu}
xi3 y3 o3 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 ki89 cint={ci3*cu}
xi4 y4 o4 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={ci4*cu} chold={cu}
xi5 y5 o5 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 ki89 cint={ci5*cu}
xi6 y6 o6 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 vdd vbn vbp vcn vcp vdd 0 nagaraj86 cint={ci6*cu} chold={cu}

* WIRE LOAD ESTIMATES
cwy1 y1 0 5f
cwy2 y2 0 5f
cwy3 y3 0 5f
cwy4 y4 0 5f
cwy5 y5 0 5f
cwy6 y6 0 5f
cwo1 o1 0 30f
cwo2 o2 0 30f
cwo3 o3 0 30f
cwo4 o4 0 30f
cwo5 o5 0 30f
cwo6 o6 0 30f

* INPUT BRANCHES
* Every branch of the ladder with its switches, the source side on vcm, so no loop
* closes and any drift of o6 is charge left at node 6. c56 keeps o6 as its source,
* so integrator 6 drives its own load.
xc12 y1 l12 sky130_fd_pr__cap_mim_m3_1 w={side(c12)} l={side(c12)}
xs12 vcm l12 p2d p2db vdd 0 tgate
xr12 vcm l12 p1d p1db vdd 0 tgate
xc14 y1 l14 sky130_fd_pr__cap_mim_m3_1 w={side(c14)} l={side(c14)}
xs14 vcm l14 p2d p2db vdd 0 tgate
xr14 vcm l14 p1d p1db vdd 0 tgate
xc1d y1 l1d sky130_fd_pr__cap_mim_m3_1 w={side(c1d)} l={side(c1d)}
xs1d vcm l1d p2d p2db vdd 0 tgate
xr1d vcm l1d p1d p1db vdd 0 tgate
xc1in y1 l1in sky130_fd_pr__cap_mim_m3_1 w={side(c1in)} l={side(c1in)}
xs1in vcm l1in p1d p1db vdd 0 tgate
xr1in vcm l1in p2d p2db vdd 0 tgate

xc21 y2 l21 sky130_fd_pr__cap_mim_m3_1 w={side(c21)} l={side(c21)}
xs21 vcm l21 p2d p2db vdd 0 tgate
xr21 vcm l21 p1d p1db vdd 0 tgate

xc34 y3 l34 sky130_fd_pr__cap_mim_m3_1 w={side(c34)} l={side(c34)}
xs34 vcm l34 p1d p1db vdd 0 tgate
xr34 vcm l34 p2d p2db vdd 0 tgate

xc41 y4 l41 sky130_fd_pr__cap_mim_m3_1 w={side(c41)} l={side(c41)}
xs41 vcm l41 p2d p2db vdd 0 tgate
xr41 vcm l41 p1d p1db vdd 0 tgate
xc43 y4 l43 sky130_fd_pr__cap_mim_m3_1 w={side(c43)} l={side(c43)}
xs43 vcm l43 p1d p1db vdd 0 tgate
xr43 vcm l43 p2d p2db vdd 0 tgate
xc45 y4 l45 sky130_fd_pr__cap_mim_m3_1 w={side(c45)} l={side(c45)}
xs45 vcm l45 p1d p1db vdd 0 tgate
xr45 vcm l45 p2d p2db vdd 0 tgate

xc54 y5 l54 sky130_fd_pr__cap_mim_m3_1 w={side(c54)} l={side(c54)}
xs54 vcm l54 p1d p1db vdd 0 tgate
xr54 vcm l54 p2d p2db vdd 0 tgate
xc56 y5 l56 sky130_fd_pr__cap_mim_m3_1 w={side(c56)} l={side(c56)}
xs56 o6 l56 p2d p2db vdd 0 tgate
xr56 vcm l56 p1d p1db vdd 0 tgate
xc5d y5 l5d sky130_fd_pr__cap_mim_m3_1 w={side(c5d)} l={side(c5d)}
xs5d vcm l5d p2d p2db vdd 0 tgate
xr5d vcm l5d p1d p1db vdd 0 tgate

xc65 y6 l65 sky130_fd_pr__cap_mim_m3_1 w={side(c65)} l={side(c65)}
xs65 vcm l65 p2d p2db vdd 0 tgate
xr65 vcm l65 p1d p1db vdd 0 tgate

* A step of a few uV on o6, about 0.9 V, needs a tighter time step than reltol 1e-5
* gives with the default trtol of 7: the two cycles of 15 of 30 samples at tt then
* differed by 1 to 4.7 uV. With trtol=1 samples 2, 4 and 6 agree within 0.15 uV, and
* reltol 1e-6, which gives the same steps, lost the operating point of sample 4
* (doc/failures.md). At reltol 1e-4 one sample gained 0.9 fC in its only cycle.
.options reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 klu
.save v(o6) v(vcm)
.tran 5n {first_read+21u} 0 20n

* OTA 6 OFFSET
* In reset and phase 2 the reset switch and ci-to-x close OTA 6 on itself, so o6
* sits at vcm plus its offset times A/(1 + A).
.meas tran hold_o6 find v(o6) at={release-2.6u}
.meas tran hold_vcm find v(vcm) at={release-2.6u}
.meas tran hold_offset_mv param='1e3*(hold_o6 - hold_vcm)'

* OUTPUT STEP IN EACH OF TWO CYCLES
* Read at the end of phase 1, the transfer phase of integrator 6, from a whole cycle
* after the release. Read 2.4 us after it, the first step of two samples at tt was
* 1.7 uV off the next. The runner fails if the two steps differ. The differences are
* taken here, because a printed measure holds only seven digits.
.meas tran read0_o6 find v(o6) at={first_read}
.meas tran read1_o6 find v(o6) at={first_read+10u}
.meas tran read2_o6 find v(o6) at={first_read+20u}
.meas tran step_1_uv param='1e6*(read1_o6 - read0_o6)'
.meas tran step_2_uv param='1e6*(read2_o6 - read1_o6)'
.end
