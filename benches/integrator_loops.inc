.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice

* LADDER CAPACITORS IN CU
* Plates from the ladder's formula, the values held to cells/ladder.spice by tests/test_stability_deck.py
.param cu=0.5e-12 cmim=2e-15 dw=0.15
.param ci1=6.0545 c12=1.7759 c14=1.1438 c1d=0.9995 c1in=1.0011
.param ci2=65.2551 c21=1.0000
.param ci3=56.4465 c34=1.0000
.param ci4=6.5916 c41=1.0000 c43=1.5446 c45=1.0110
.param ci5=6.0964 c54=1.1471 c56=1.0000 c5d=1.0037
.param ci6=36.5892 c65=1.0000
.func side(c) {sqrt(c*cu/cmim)-dw}

* SUPPLY AND MID-RAIL
* Each loop takes vcm through its own 100 ohm and has its own bias, so the twelve
* loops share only ideal sources and can be driven at once. mid also stands for
* vin and for the outputs of the other integrators.
vsup vdd 0 {vdd}
vmid mid 0 {vcm}

* PROBE PATH
* Both integrator types hold their loop probe at xi.xcore.
.subckt nagaraj86_probe y out vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss cint=1p chold=0.5p
xcore y out vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={cint} chold={chold}
.ends nagaraj86_probe

* INTEGRATORS
* Each carries the elements of cells/ladder.spice on its summing node y and its output,
* with p1 and p2 the clock phases and the delayed phases equal to them. A branch's far
* plate goes through its tgates to vcm or to a source. A branch that samples this
* output has its top plate on another summing node, which sits at vcm. Trim code
* 1000, reset off.
* The floating summing node and x get 1e12 ohm DC paths, whose poles lie far below 1 kHz.
* iloop injects the test current at x, and the cell's vloop the test voltage.

.subckt integrator1 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p1 p1b p2 p2b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss ki89 cint={ci1*cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc12 y l12 sky130_fd_pr__cap_mim_m3_1 w={side(c12)} l={side(c12)}
xs12 mid l12 p2 p2b vdd vss tgate
xr12 vcm l12 p1 p1b vdd vss tgate
xc14 y l14 sky130_fd_pr__cap_mim_m3_1 w={side(c14)} l={side(c14)}
xs14 mid l14 p2 p2b vdd vss tgate
xr14 vcm l14 p1 p1b vdd vss tgate
xc1d y l1d sky130_fd_pr__cap_mim_m3_1 w={side(c1d)} l={side(c1d)}
xs1d out l1d p2 p2b vdd vss tgate
xr1d vcm l1d p1 p1b vdd vss tgate
xc1in y l1in sky130_fd_pr__cap_mim_m3_1 w={side(c1in)} l={side(c1in)}
xs1in mid l1in p1 p1b vdd vss tgate
xr1in vcm l1in p2 p2b vdd vss tgate
xc21 vcm l21 sky130_fd_pr__cap_mim_m3_1 w={side(c21)} l={side(c21)}
xs21 out l21 p2 p2b vdd vss tgate
xr21 vcm l21 p1 p1b vdd vss tgate
xc41 vcm l41 sky130_fd_pr__cap_mim_m3_1 w={side(c41)} l={side(c41)}
xs41 out l41 p2 p2b vdd vss tgate
xr41 vcm l41 p1 p1b vdd vss tgate
.ends integrator1

.subckt integrator2 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p2 p2b p1 p1b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss nagaraj86_probe cint={ci2*cu} chold={cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc21 y l21 sky130_fd_pr__cap_mim_m3_1 w={side(c21)} l={side(c21)}
xs21 mid l21 p2 p2b vdd vss tgate
xr21 vcm l21 p1 p1b vdd vss tgate
xc12 vcm l12 sky130_fd_pr__cap_mim_m3_1 w={side(c12)} l={side(c12)}
xs12 out l12 p2 p2b vdd vss tgate
xr12 vcm l12 p1 p1b vdd vss tgate
.ends integrator2

.subckt integrator3 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p1 p1b p2 p2b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss ki89 cint={ci3*cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc34 y l34 sky130_fd_pr__cap_mim_m3_1 w={side(c34)} l={side(c34)}
xs34 mid l34 p1 p1b vdd vss tgate
xr34 vcm l34 p2 p2b vdd vss tgate
xc43 vcm l43 sky130_fd_pr__cap_mim_m3_1 w={side(c43)} l={side(c43)}
xs43 out l43 p1 p1b vdd vss tgate
xr43 vcm l43 p2 p2b vdd vss tgate
.ends integrator3

.subckt integrator4 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p2 p2b p1 p1b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss nagaraj86_probe cint={ci4*cu} chold={cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc41 y l41 sky130_fd_pr__cap_mim_m3_1 w={side(c41)} l={side(c41)}
xs41 mid l41 p2 p2b vdd vss tgate
xr41 vcm l41 p1 p1b vdd vss tgate
xc43 y l43 sky130_fd_pr__cap_mim_m3_1 w={side(c43)} l={side(c43)}
xs43 mid l43 p1 p1b vdd vss tgate
xr43 vcm l43 p2 p2b vdd vss tgate
xc45 y l45 sky130_fd_pr__cap_mim_m3_1 w={side(c45)} l={side(c45)}
xs45 mid l45 p1 p1b vdd vss tgate
xr45 vcm l45 p2 p2b vdd vss tgate
xc14 vcm l14 sky130_fd_pr__cap_mim_m3_1 w={side(c14)} l={side(c14)}
xs14 out l14 p2 p2b vdd vss tgate
xr14 vcm l14 p1 p1b vdd vss tgate
xc34 vcm l34 sky130_fd_pr__cap_mim_m3_1 w={side(c34)} l={side(c34)}
xs34 out l34 p1 p1b vdd vss tgate
xr34 vcm l34 p2 p2b vdd vss tgate
xc54 vcm l54 sky130_fd_pr__cap_mim_m3_1 w={side(c54)} l={side(c54)}
xs54 out l54 p1 p1b vdd vss tgate
xr54 vcm l54 p2 p2b vdd vss tgate
.ends integrator4

* vout leaves out the 5 pF of the codec's next stage, its lightest case.
.subckt integrator5 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p1 p1b p2 p2b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss ki89 cint={ci5*cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc54 y l54 sky130_fd_pr__cap_mim_m3_1 w={side(c54)} l={side(c54)}
xs54 mid l54 p1 p1b vdd vss tgate
xr54 vcm l54 p2 p2b vdd vss tgate
xc56 y l56 sky130_fd_pr__cap_mim_m3_1 w={side(c56)} l={side(c56)}
xs56 mid l56 p2 p2b vdd vss tgate
xr56 vcm l56 p1 p1b vdd vss tgate
xc5d y l5d sky130_fd_pr__cap_mim_m3_1 w={side(c5d)} l={side(c5d)}
xs5d out l5d p2 p2b vdd vss tgate
xr5d vcm l5d p1 p1b vdd vss tgate
xc45 vcm l45 sky130_fd_pr__cap_mim_m3_1 w={side(c45)} l={side(c45)}
xs45 out l45 p1 p1b vdd vss tgate
xr45 vcm l45 p2 p2b vdd vss tgate
xc65 vcm l65 sky130_fd_pr__cap_mim_m3_1 w={side(c65)} l={side(c65)}
xs65 out l65 p2 p2b vdd vss tgate
xr65 vcm l65 p1 p1b vdd vss tgate
.ends integrator5

.subckt integrator6 mid p1 p1b p2 p2b vdd vss
rcm mid vcm 100
xbias vbn vbp vcn vcp vdd vss bias
xi y out vcm p2 p2b p1 p1b vss vdd vdd vss vss vss vdd vbn vbp vcn vcp vdd vss nagaraj86_probe cint={ci6*cu} chold={cu}
rdcx out xi.xcore.x 1e12
rdcy y vcm 1e12
iloop vss xi.xcore.x dc 0 ac 0
cwy y vss 5f
cwo out vss 30f
xc65 y l65 sky130_fd_pr__cap_mim_m3_1 w={side(c65)} l={side(c65)}
xs65 mid l65 p2 p2b vdd vss tgate
xr65 vcm l65 p1 p1b vdd vss tgate
xc56 vcm l56 sky130_fd_pr__cap_mim_m3_1 w={side(c56)} l={side(c56)}
xs56 out l56 p2 p2b vdd vss tgate
xr56 vcm l56 p1 p1b vdd vss tgate
.ends integrator6

* TWELVE LOOPS
* One clock phase is held asserted in each. Odd integrators hold in phase 1 and take
* charge in phase 2, even ones the reverse.
xi1_hold mid vdd 0 0 vdd vdd 0 integrator1
xi1_transfer mid 0 vdd vdd 0 vdd 0 integrator1
xi2_hold mid 0 vdd vdd 0 vdd 0 integrator2
xi2_transfer mid vdd 0 0 vdd vdd 0 integrator2
xi3_hold mid vdd 0 0 vdd vdd 0 integrator3
xi3_transfer mid 0 vdd vdd 0 vdd 0 integrator3
xi4_hold mid 0 vdd vdd 0 vdd 0 integrator4
xi4_transfer mid vdd 0 0 vdd vdd 0 integrator4
xi5_hold mid vdd 0 0 vdd vdd 0 integrator5
xi5_transfer mid 0 vdd vdd 0 vdd 0 integrator5
xi6_hold mid 0 vdd vdd 0 vdd 0 integrator6
xi6_transfer mid vdd 0 0 vdd vdd 0 integrator6

.control
* DOUBLE INJECTION
* Middlebrook's method at the cell's 0 V source: a test voltage in series, then a test
* current into x. Together they give the loop gain with the gate's own load on x.
set loops = ( i1_hold i1_transfer i2_hold i2_transfer i3_hold i3_transfer i4_hold i4_transfer i5_hold i5_transfer i6_hold i6_transfer )
foreach name $loops
  alter @v.x{$name}.xi.xcore.vloop[acmag] = 1
end
ac dec 50 1k 1G
set voltage_run = $curplot
foreach name $loops
  let tv_{$name} = -v(x{$name}.xi.xcore.x)/v(x{$name}.xi.xcore.gate)
end

foreach name $loops
  alter @v.x{$name}.xi.xcore.vloop[acmag] = 0
  alter @i.x{$name}.iloop[acmag] = 1
end
ac dec 50 1k 1G

* MARGIN OF EACH LOOP
* worst_loop is ten times the integrator plus 1 for the hold and 2 for the transfer loop.
compose codes values 11 12 21 22 31 32 41 42 51 52 61 62
let worst = 1000
let worst_loop = 0
let number = 0
foreach name $loops
  let number = number + 1
  let forward = -i(v.x{$name}.xi.xcore.vloop)
  let ti = (1 - forward)/forward
  let tv = {$voltage_run}.tv_{$name}
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity_hz
  meas ac low_db find loop_db at=1e3
  let margin = 180 + phase_unity
  let unity_mhz = unity_hz/1e6
  echo "pm_{$name}_deg = $&margin"
  echo "unity_{$name}_mhz = $&unity_mhz"
  echo "loop_gain_{$name}_db = $&low_db"
  if margin < worst
    let worst = margin
    let worst_loop = codes[number - 1]
  end
  * A measure that fails keeps its old value, so each is removed before the next loop.
  unlet unity_hz phase_unity low_db margin unity_mhz
end

let phase_margin_deg = worst
echo "phase_margin_deg = $&phase_margin_deg"
echo "worst_loop = $&worst_loop"
.endc
