EMPAL gain calibration with reset released at the end of a 10 us supply ramp

.include $ROOT/cells/calibrator.spice

* SCHEDULE
* The search ends on the 17th clock edge after release, and the filter OTA is
* measured over the two cycles after it. The control section repeats these times.
.param period = 10u
.param t_ramp = 10u
.param t_a = 172.5u
.param t_end = {t_a + 2*period + 50n}

* SUPPLY, REFERENCES, CLOCK AND RESET
* Everything the codec drives follows the supply, and rst_n is held low until
* the ramp ends.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vcms vcms 0 pwl(0 0 {t_ramp} {vcm})
rcm vcms vcm 100
rcmmeas vcms vcm_meas 100
vrefs vrefs 0 pwl(0 0 {t_ramp} {vref})
rref vrefs vref 100
vclkunit clk_unit 0 pulse(0 1 2.5u 5n 5n 4.995u {period})
bclk clks 0 v = v(vdd) * v(clk_unit)
rclk clks clk 50
vrsts rsts 0 pwl(0 0 {t_ramp} 0 {t_ramp+5n} {vdd})
rrst rsts rst_n 50

* SEARCH AND FILTER OTA
.include $ROOT/benches/cal_search.inc

* TIME STEP
* Breakpoints at every clock edge of the run.
.param bp_start=2.5u bp_cycles={ceil(t_end/period)}
.include $ROOT/benches/time_steps.inc

.options method=gear

.control
set xtrtol=7
let period = 10u
let t_a = 172.5u
let t_end = t_a + 2*period + 50n
save v(rst_n) v(cal_done) v(t3) v(t2) v(t1) v(t0) v(vcm_meas) v(inm) v(outm)
tran 20n $&t_end 0 1u uic

* SEARCH
let half = 0.9
let t_rel = vecmin(time + 1 * (v(rst_n) lt half))
let t_done = vecmin(time + 1 * (v(cal_done) lt half))
let ramp_cycles = ceil((t_done - t_rel) / period)
let valid = t_done lt t_a + 0.1u
let t_read = t_end - 20n
meas tran bit3 find v(t3) at=$&t_read
meas tran bit2 find v(t2) at=$&t_read
meas tran bit1 find v(t1) at=$&t_read
meas tran bit0 find v(t0) at=$&t_read
let ramp_code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "ramp_cycles = $&ramp_cycles"
echo "ramp_code = $&ramp_code"

* FILTER OTA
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
let ramp_ota_gain = valid * crossed * 0.02 / slope
echo "ramp_ota_gain = $&ramp_ota_gain"
.endc
.end
