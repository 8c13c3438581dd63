Ki-89 integrator on transistors, held output against the reference's equation (4)

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.param cu=0.5e-12
.param cint=10 cin=4 vstep=0.25 $ integrating capacitor and input branch in Cu, input above vcm
.func side(c) {sqrt(c/2e-15)-0.15}

* SUPPLY, VCM, INPUT AND CLOCK
vsup vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vins vins 0 {vcm+vstep}
rin vins vin 1k
vclks clks 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
rclk clks clk 50

* RESET, RELEASED IN PHASE 1 OF THE THIRD CYCLE
vrsts rsts 0 pwl(0 {vdd} 25u {vdd} 25.005u 0)
rrst rsts rst 50
vrstbs rstbs 0 pwl(0 0 25u 0 25.005u {vdd})
rrstb rstbs rstb 50

* TRIM CODE 1000 AND ENABLE
vones ones 0 {vdd}
rone ones one 50
vzeros zeros 0 0
rzero zeros zero 50

* BIAS AND PHASES
xbias vbn vbp vcn vcp vdd 0 bias
xphase clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 nonoverlap

* INTEGRATOR
* The p1 pin is the hold phase and p2 the transfer phase, as at the odd ladder positions.
xki y out vcm p1 p1b p2 p2b rst rstb one zero zero zero one vbn vbp vcn vcp vdd 0 ki89 cint={cint*cu}
cwy y 0 5f
cwo out 0 30f

* INPUT BRANCH
* Sampled from vin on the delayed hold phase, emptied into y on the delayed transfer
* phase, about 100 mV of output a cycle.
xsin vin left p1d p1db vdd 0 tgate
xrin vcm left p2d p2db vdd 0 tgate
xcin y left sky130_fd_pr__cap_mim_m3_1 w={side(cin*cu)} l={side(cin*cu)}

* A 0.1 % ratio is 0.1 mV of output, and the default charge tolerance alone is 2 mV on 5 pF.
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-18

.control
save v(out) v(vcm) v(xki.xcore.x)
tran 10n 48u 0 20n

* READINGS
* Transfer phases end at 32.5 us and 42.5 us, each followed by its hold phase,
* read 20 ns before the clock edge that ends the phase.
let held = v(out) - v(vcm)
let input = v(vcm) - v(xki.xcore.x)
meas tran out_t1 find held at=32.48u
meas tran out_h1 find held at=37.48u
meas tran out_t2 find held at=42.48u
meas tran out_h2 find held at=47.48u
meas tran in_t1 find input at=32.48u
meas tran in_t2 find input at=42.48u

* RATIO AND GAIN
* Differences between the two cycles remove the OTA offset and the switch charge,
* which add the same constant to every held output.
let ratio = (out_h2 - out_h1) / (out_t2 - out_t1)
let gain = (out_t2 - out_t1) / (in_t2 - in_t1)
let ratio_eq4 = (1 + 1/gain) / (1 + 2/gain)
let ratio_error_pct = 100 * (ratio / ratio_eq4 - 1)
let step_mv = 1000 * (out_t2 - out_t1)
echo "step_mv = $&step_mv"
echo "ratio = $&ratio"
echo "ratio_eq4 = $&ratio_eq4"
echo "gain = $&gain"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
