EMPAL comparator decision with the trim code forced to 0000 and to 1111

.include $ROOT/cells/calibrator.spice

* SUPPLY, REFERENCES AND CLOCK
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrefs vrefs 0 {vref}
rref vrefs vref 100
vclks clks 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
rclk clks clk 50

* ENABLE AND FORCED CODES
venables enables 0 pwl(0 0 10u 0 10.005u {vdd})
renable enables enable 50
vones ones 0 {vdd}
rone ones one 50
vzeros zeros 0 0
rzero zeros zero 50

* BIAS AND PHASES
xbias vbn vbp vcn vcp vdd 0 bias
xphase clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 nonoverlap

* CALIBRATORS
* Both share the bias and the phases, as the replica does with the filter.
xlow vcm vref p1 p1b p2 p2b p1d p1db p2d p2db enable zero zero zero zero
+ lt3 lt2 lt1 lt0 high_low vbn vbp vcn vcp vdd 0 calibrator
xhigh vcm vref p1 p1b p2 p2b p1d p1db p2d p2db enable one one one one
+ ht3 ht2 ht1 ht0 high_high vbn vbp vcn vcp vdd 0 calibrator

* TIME STEP
* Breakpoints at every clock edge of the 62.6 us run.
.param bp_start=2.5u bp_cycles=7
.include $ROOT/benches/time_steps.inc

.options method=gear

.control
save v(high_low) v(high_high) v(xlow.cp) v(xlow.cn) v(xhigh.cp) v(xhigh.cn) v(vcm) v(xlow.rout) v(xhigh.rout) v(xlow.x) v(xhigh.x)
tran 20n 62.6u 0 1u uic

* DECISIONS
* Each comparison is read 1 us after the edge that strobes it, and the
* preamp output 10 ns before that edge.
let half = 0.9
let cycle = 0
let low_ones = 0
let high_ones = 0
while cycle lt 3
  let t_strobe = 32.5u + cycle * 10u
  let t_read = t_strobe + 1u
  let t_pre = t_strobe - 10n
  meas tran low_level find v(high_low) at=$&t_read
  meas tran high_level find v(high_high) at=$&t_read
  let low_ones = low_ones + (low_level gt half)
  let high_ones = high_ones + (high_level gt half)
  let cycle = cycle + 1
end
let low_diff = v(xlow.cp) - v(xlow.cn)
let high_diff = v(xhigh.cp) - v(xhigh.cn)
let low_out = v(xlow.rout) - v(vcm)
let high_out = v(xhigh.rout) - v(vcm)
meas tran low_pre find low_diff at=52.49u
meas tran high_pre find high_diff at=52.49u
meas tran low_step find low_out at=52.49u
meas tran high_step find high_out at=52.49u
let low_pre_mv = 1e3 * low_pre
let high_pre_mv = 1e3 * high_pre
let low_step_mv = 1e3 * low_step
let high_step_mv = 1e3 * high_step
echo "decision_0000 = $&low_ones"
echo "decision_1111 = $&high_ones"
echo "preamp_out_0000_mv = $&low_pre_mv"
echo "preamp_out_1111_mv = $&high_pre_mv"
echo "replica_step_0000_mv = $&low_step_mv"
echo "replica_step_1111_mv = $&high_step_mv"
.endc
.end
