EMPAL gain calibration with reset released at the end of a 1 ms supply ramp

.include $ROOT/cells/calibrator.spice

* SCHEDULE
* The search ends on the 17th clock edge after the release (t_a), and the filter
* OTA is measured over the two cycles after it. The control section takes these
* times from .csparam, so t_ramp and t_release can be moved with --at. A release
* before the end of the ramp runs the search on a supply that is not yet valid.
.param period = 10u
.param t_ramp = 1m
.param t_release = {t_ramp}
.param t_first = {2.5u + period * ceil((t_release - 2.5u) / period)}
.param t_a = {t_first + 16*period}
.param t_end = {t_a + 2*period + 50n}
.csparam period = {period}
.csparam supply_final = {vdd}
.csparam t_first = {t_first}
.csparam t_a = {t_a}
.csparam t_end = {t_end}

* SUPPLY, REFERENCES, CLOCK AND RESET
* Everything the codec drives follows the supply, and the clock runs through the
* ramp. rst_n only feeds the logic's input bridge, whose threshold is half the
* final supply, so its level after the release does not matter.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vcms vcms 0 pwl(0 0 {t_ramp} {vcm})
rcm vcms vcm 100
rcmmeas vcms vcm_meas 100
vrefs vrefs 0 pwl(0 0 {t_ramp} {vref})
rref vrefs vref 100
vclkunit clk_unit 0 pulse(0 1 2.5u 5n 5n 4.995u {period})
bclk clks 0 v = v(vdd) * v(clk_unit)
rclk clks clk 50
vrsts rsts 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
rrst rsts rst_n 50

* SEARCH AND FILTER OTA
.include $ROOT/benches/cal_search.inc

* TIME STEP
* Breakpoints from one cycle before the release to the end. The comparator is
* disabled while rst_n is low, so the ramp runs on the clock's own breakpoints.
.param bp_start = {t_first - period}
.param bp_cycles = {ceil((t_end - bp_start) / period)}
.include $ROOT/benches/time_steps.inc

.options method=gear

.control
set xtrtol=7
save v(rst_n) v(cal_done) v(t3) v(t2) v(t1) v(t0) v(vcm_meas) v(inm) v(outm) v(vdd)
tran 20n $&t_end 0 1u uic

* SEARCH
let half = 0.5 * supply_final
let t_rel = vecmin(time + 1 * (v(rst_n) lt half))
let t_done = vecmin(time + 1 * (v(cal_done) lt half))
let slow_ramp_cycles = ceil((t_done - t_rel) / period)
let valid = t_done lt t_a + 0.1u
let t_read = t_end - 20n
meas tran bit3 find v(t3) at=$&t_read
meas tran bit2 find v(t2) at=$&t_read
meas tran bit1 find v(t1) at=$&t_read
meas tran bit0 find v(t0) at=$&t_read
let slow_ramp_code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "slow_ramp_cycles = $&slow_ramp_cycles"
echo "slow_ramp_code = $&slow_ramp_code"

* SUPPLY IN THE STEP PHASES
* The step phase that tests bit k starts 8.5 + 2 (3 - k) periods after the first
* clock edge that follows the release, and the comparator decides at its end.
let t_step = t_first + 8.5 * period
meas tran slow_ramp_vdd_bit3 find v(vdd) at=$&t_step
let t_step = t_step + 2 * period
meas tran slow_ramp_vdd_bit2 find v(vdd) at=$&t_step
let t_step = t_step + 2 * period
meas tran slow_ramp_vdd_bit1 find v(vdd) at=$&t_step
let t_step = t_step + 2 * period
meas tran slow_ramp_vdd_bit0 find v(vdd) at=$&t_step

* FILTER OTA
* The slope is taken over vcm +- 10 mV. The inputs are read with FIND ... WHEN,
* because a crossing time passed on as $& keeps six digits, which is 10 ns at
* 1.17 ms against the 0.13 us between the two crossings. Crossing times and
* inputs start invalid, because a failed measure keeps what was there.
meas tran vcm_level find v(vcm_meas) at=$&t_read
let input_diff = v(inm) - v(vcm_meas)
let level_low = vcm_level - 0.01
let level_high = vcm_level + 0.01
let t_low = 0
let t_high = 0
let vin_low = 0
let vin_high = 1
meas tran t_low when v(outm)=$&level_low rise=1 from=$&t_a
meas tran t_high when v(outm)=$&level_high rise=1 from=$&t_a
meas tran vin_low find input_diff when v(outm)=$&level_low rise=1 from=$&t_a
meas tran vin_high find input_diff when v(outm)=$&level_high rise=1 from=$&t_a
let crossed = (t_low gt t_a) and (t_high gt t_low) and (vin_high gt vin_low)
let slope = crossed * (vin_high - vin_low) + (1 - crossed)
let slow_ramp_ota_gain = valid * crossed * 0.02 / slope
echo "slow_ramp_ota_gain = $&slow_ramp_ota_gain"
.endc
.end
