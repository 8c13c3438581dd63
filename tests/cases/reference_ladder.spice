.subckt ladder vin vout vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss
.param cu=0.5e-12 cmim=2e-15 dw=0.15
.param c2=9.166 c4=9.691 c10=22.109 c12=25.126 c18=6.944 c20=10.545
.param c1=3.147 c21=1.251 c23=1.0 c8=4.044 c8b=4.084
.param c3=1.0 c6=1.266
.param c9=5.433 c7=3.435 c7b=3.469 c16=1.0 c16b=1.01
.param c5=1.615 c11=3.736 c13=1.0
.param c17=2.138 c22=1.0 c15=1.474 c15b=1.489
.param c14=1.573 c19=1.0

* INTEGRATORS
* Odd integrators take charge in phase 2, even ones in phase 1 (their phase pins are swapped).
xi1 y1 o1 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c2*cu} chold={c2*cu}
xi2 y2 o2 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c4*cu} chold={cu}
xi3 y3 o3 vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c10*cu} chold={c10*cu}
xi4 y4 o4 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c12*cu} chold={cu}
xi5 y5 vout vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c18*cu} chold={c18*cu}
xi6 y6 o6 vcm p2 p2b p1 p1b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={c20*cu} chold={cu}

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
xc1 y1 l1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1*cu/cmim)-dw} l={sqrt(c1*cu/cmim)-dw}
xs1 o2 l1 p2d p2db vdd vss tgate
xr1 vcm l1 p1d p1db vdd vss tgate
xc21 y1 l21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c21*cu/cmim)-dw} l={sqrt(c21*cu/cmim)-dw}
xs21 o1 l21 p2d p2db vdd vss tgate
xr21 vcm l21 p1d p1db vdd vss tgate
xc23 y1 l23 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c23*cu/cmim)-dw} l={sqrt(c23*cu/cmim)-dw}
xs23 vin l23 p1d p1db vdd vss tgate
xr23 vcm l23 p2d p2db vdd vss tgate
xc8 y1 l8 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c8*cu/cmim)-dw} l={sqrt(c8*cu/cmim)-dw}
xs8 o3 l8 p2d p2db vdd vss tgate
xr8 vcm l8 p1d p1db vdd vss tgate
xc8b y1 l8b sky130_fd_pr__cap_mim_m3_1 w={sqrt(c8b*cu/cmim)-dw} l={sqrt(c8b*cu/cmim)-dw}
xs8b o3 l8b p1d p1db vdd vss tgate
xr8b vcm l8b p2d p2db vdd vss tgate

* INTEGRATOR 2 INPUTS
xc3 y2 l3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c3*cu/cmim)-dw} l={sqrt(c3*cu/cmim)-dw}
xs3 o1 l3 p2d p2db vdd vss tgate
xr3 vcm l3 p1d p1db vdd vss tgate
xc6 y2 l6 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c6*cu/cmim)-dw} l={sqrt(c6*cu/cmim)-dw}
xs6 o3 l6 p2d p2db vdd vss tgate
xr6 vcm l6 p1d p1db vdd vss tgate

* INTEGRATOR 3 INPUTS
xc9 y3 l9 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c9*cu/cmim)-dw} l={sqrt(c9*cu/cmim)-dw}
xs9 o4 l9 p2d p2db vdd vss tgate
xr9 vcm l9 p1d p1db vdd vss tgate
xc7 y3 l7 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c7*cu/cmim)-dw} l={sqrt(c7*cu/cmim)-dw}
xs7 o1 l7 p2d p2db vdd vss tgate
xr7 vcm l7 p1d p1db vdd vss tgate
xc7b y3 l7b sky130_fd_pr__cap_mim_m3_1 w={sqrt(c7b*cu/cmim)-dw} l={sqrt(c7b*cu/cmim)-dw}
xs7b o1 l7b p1d p1db vdd vss tgate
xr7b vcm l7b p2d p2db vdd vss tgate
xc16 y3 l16 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c16*cu/cmim)-dw} l={sqrt(c16*cu/cmim)-dw}
xs16 vout l16 p2d p2db vdd vss tgate
xr16 vcm l16 p1d p1db vdd vss tgate
xc16b y3 l16b sky130_fd_pr__cap_mim_m3_1 w={sqrt(c16b*cu/cmim)-dw} l={sqrt(c16b*cu/cmim)-dw}
xs16b vout l16b p1d p1db vdd vss tgate
xr16b vcm l16b p2d p2db vdd vss tgate

* INTEGRATOR 4 INPUTS
xc5 y4 l5 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c5*cu/cmim)-dw} l={sqrt(c5*cu/cmim)-dw}
xs5 o1 l5 p2d p2db vdd vss tgate
xr5 vcm l5 p1d p1db vdd vss tgate
xc11 y4 l11 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c11*cu/cmim)-dw} l={sqrt(c11*cu/cmim)-dw}
xs11 o3 l11 p2d p2db vdd vss tgate
xr11 vcm l11 p1d p1db vdd vss tgate
xc13 y4 l13 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c13*cu/cmim)-dw} l={sqrt(c13*cu/cmim)-dw}
xs13 vout l13 p2d p2db vdd vss tgate
xr13 vcm l13 p1d p1db vdd vss tgate

* INTEGRATOR 5 INPUTS (load termination)
xc17 y5 l17 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c17*cu/cmim)-dw} l={sqrt(c17*cu/cmim)-dw}
xs17 o6 l17 p2d p2db vdd vss tgate
xr17 vcm l17 p1d p1db vdd vss tgate
xc22 y5 l22 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c22*cu/cmim)-dw} l={sqrt(c22*cu/cmim)-dw}
xs22 vout l22 p2d p2db vdd vss tgate
xr22 vcm l22 p1d p1db vdd vss tgate
xc15 y5 l15 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c15*cu/cmim)-dw} l={sqrt(c15*cu/cmim)-dw}
xs15 o3 l15 p2d p2db vdd vss tgate
xr15 vcm l15 p1d p1db vdd vss tgate
xc15b y5 l15b sky130_fd_pr__cap_mim_m3_1 w={sqrt(c15b*cu/cmim)-dw} l={sqrt(c15b*cu/cmim)-dw}
xs15b o3 l15b p1d p1db vdd vss tgate
xr15b vcm l15b p2d p2db vdd vss tgate

* INTEGRATOR 6 INPUTS
xc14 y6 l14 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c14*cu/cmim)-dw} l={sqrt(c14*cu/cmim)-dw}
xs14 o3 l14 p2d p2db vdd vss tgate
xr14 vcm l14 p1d p1db vdd vss tgate
xc19 y6 l19 sky130_fd_pr__cap_mim_m3_1 w={sqrt(c19*cu/cmim)-dw} l={sqrt(c19*cu/cmim)-dw}
xs19 vout l19 p2d p2db vdd vss tgate
xr19 vcm l19 p1d p1db vdd vss tgate
.ends ladder
