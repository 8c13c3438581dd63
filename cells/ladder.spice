.subckt ladder vin vout vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss
.param cu=0.5e-12
* Square MIM plates from the kit's ca (w + dw)(l + dw) at tt, which has no perimeter term
.param cmim=2e-15 dw=0.15
.param ci1=6.0545 c12=1.7759 c14=1.1438 c1d=0.9995 c1in=1.0011
.param ci2=65.2551 c21=1.0000
.param ci3=56.4465 c34=1.0000
.param ci4=6.5916 c41=1.0000 c43=1.5446 c45=1.0110
.param ci5=6.0964 c54=1.1471 c56=1.0000 c5d=1.0037
.param ci6=36.5892 c65=1.0000

* INTEGRATORS
* Odd integrators are Ki-89 and take charge in phase 2. Even ones are Nagaraj-86 with
* their phase pins swapped, so they take charge in phase 1.
xi1 y1 o1 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss ki89 cint={ci1*cu}
xi2 y2 o2 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={ci2*cu} chold={cu}
xi3 y3 o3 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss ki89 cint={ci3*cu}
xi4 y4 o4 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={ci4*cu} chold={cu}
xi5 y5 vout vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss ki89 cint={ci5*cu}
xi6 y6 o6 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={ci6*cu} chold={cu}

* WIRE LOAD ESTIMATES
* Summing nodes are short runs beside their OTA; outputs cross the capacitor array.
cwy1 y1 vss 5f
cwy2 y2 vss 5f
cwy3 y3 vss 5f
cwy4 y4 vss 5f
cwy5 y5 vss 5f
cwy6 y6 vss 5f
cwo1 o1 vss 30f
cwo2 o2 vss 30f
cwo3 o3 vss 30f
cwo4 o4 vss 30f
cwo5 vout vss 30f
cwo6 o6 vss 30f

* INTEGRATOR 1 INPUTS (source termination)
xc12 y1 l12 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c12*cu/cmim)-dw} l={sqrt(c12*cu/cmim)-dw}
xs12 o2 l12 p2d p2db vdd vss tgate
xr12 vcm l12 p1d p1db vdd vss tgate
xc14 y1 l14 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c14*cu/cmim)-dw} l={sqrt(c14*cu/cmim)-dw}
xs14 o4 l14 p2d p2db vdd vss tgate
xr14 vcm l14 p1d p1db vdd vss tgate
xc1d y1 l1d sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1d*cu/cmim)-dw} l={sqrt(c1d*cu/cmim)-dw}
xs1d o1 l1d p2d p2db vdd vss tgate
xr1d vcm l1d p1d p1db vdd vss tgate
xc1in y1 l1in sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1in*cu/cmim)-dw} l={sqrt(c1in*cu/cmim)-dw}
xs1in vin l1in p1d p1db vdd vss tgate
xr1in vcm l1in p2d p2db vdd vss tgate

* INTEGRATOR 2 INPUTS
xc21 y2 l21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c21*cu/cmim)-dw} l={sqrt(c21*cu/cmim)-dw}
xs21 o1 l21 p2d p2db vdd vss tgate
xr21 vcm l21 p1d p1db vdd vss tgate

* INTEGRATOR 3 INPUTS
xc34 y3 l34 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c34*cu/cmim)-dw} l={sqrt(c34*cu/cmim)-dw}
xs34 o4 l34 p1d p1db vdd vss tgate
xr34 vcm l34 p2d p2db vdd vss tgate

* INTEGRATOR 4 INPUTS
* c43 and c45 sample Ki-89 outputs in their hold phase, so equation (5) sizes them.
xc41 y4 l41 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c41*cu/cmim)-dw} l={sqrt(c41*cu/cmim)-dw}
xs41 o1 l41 p2d p2db vdd vss tgate
xr41 vcm l41 p1d p1db vdd vss tgate
xc43 y4 l43 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c43*cu/cmim)-dw} l={sqrt(c43*cu/cmim)-dw}
xs43 o3 l43 p1d p1db vdd vss tgate
xr43 vcm l43 p2d p2db vdd vss tgate
xc45 y4 l45 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c45*cu/cmim)-dw} l={sqrt(c45*cu/cmim)-dw}
xs45 vout l45 p1d p1db vdd vss tgate
xr45 vcm l45 p2d p2db vdd vss tgate

* INTEGRATOR 5 INPUTS (load termination)
xc54 y5 l54 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c54*cu/cmim)-dw} l={sqrt(c54*cu/cmim)-dw}
xs54 o4 l54 p1d p1db vdd vss tgate
xr54 vcm l54 p2d p2db vdd vss tgate
xc56 y5 l56 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c56*cu/cmim)-dw} l={sqrt(c56*cu/cmim)-dw}
xs56 o6 l56 p2d p2db vdd vss tgate
xr56 vcm l56 p1d p1db vdd vss tgate
xc5d y5 l5d sky130_fd_pr__cap_mim_m3_1 w={sqrt(c5d*cu/cmim)-dw} l={sqrt(c5d*cu/cmim)-dw}
xs5d vout l5d p2d p2db vdd vss tgate
xr5d vcm l5d p1d p1db vdd vss tgate

* INTEGRATOR 6 INPUTS
xc65 y6 l65 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c65*cu/cmim)-dw} l={sqrt(c65*cu/cmim)-dw}
xs65 vout l65 p2d p2db vdd vss tgate
xr65 vcm l65 p1d p1db vdd vss tgate
.ends ladder
