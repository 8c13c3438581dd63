EMPAL gain calibration with rst_n pulsed low during the second comparison

.include $ROOT/cells/calibrator.spice

* SCHEDULE
* rst_n drops in the autozero phase of the second comparison and rises in its
* step phase, so the search restarts from its last release at t_restart and ends
* on the 17th clock edge after it. After the filter OTA is read, a reset between
* t_end and t_second starts a search without a pulse, which ends at t_b. The
* control section repeats these times.
.param period = 10u
.param t_release = 10u
.param t_drop = 125u
.param t_restart = 130u
.param t_a = 292.5u
.param t_end = {t_a + 2*period + 50n}
.param t_second = 320u
.param t_b = 482.5u

* SUPPLY, REFERENCES, CLOCK AND RESET
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
rcmmeas vcms vcm_meas 100
vrefs vrefs 0 {vref}
rref vrefs vref 100
vclks clks 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u {period})
rclk clks clk 50
vrsts rsts 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd} {t_drop} {vdd} {t_drop+5n} 0
+ {t_restart} 0 {t_restart+5n} {vdd} {t_end+2u} {vdd} {t_end+2u+5n} 0 {t_second} 0 {t_second+5n} {vdd})
rrst rsts rst_n 50

* SEARCH AND FILTER OTA
.include $ROOT/benches/cal_search.inc

* TIME STEP
* Breakpoints at every clock edge of the run, which stops 2.5 us after t_b.
.param bp_start=2.5u bp_cycles={ceil((t_b+2.5u)/period)}
.include $ROOT/benches/time_steps.inc

.options method=gear

.control
set xtrtol=7
let period = 10u
let t_drop = 125u
let t_a = 292.5u
let t_end = t_a + 2*period + 50n
let t_second = 320u
let t_b = 482.5u
let t_stop = t_b + 2.5u
save v(rst_n) v(cal_done) v(t3) v(t2) v(t1) v(t0) v(vcm_meas) v(inm) v(outm)
tran 20n $&t_stop 0 1u uic

* SEARCH AFTER THE RESTART
* Times come from the vectors, so a search that never ends gives a huge cycle
* count rather than a stale measure.
let half = 0.9
let t_rel = vecmin(time + 1 * ((v(rst_n) lt half) + (time lt t_drop)))
let t_done = vecmin(time + 1 * ((v(cal_done) lt half) + (time lt t_rel)))
let restart_cycles = ceil((t_done - t_rel) / period)
let valid = t_done lt t_a + 0.1u
let t_read = t_end - 20n
meas tran bit3 find v(t3) at=$&t_read
meas tran bit2 find v(t2) at=$&t_read
meas tran bit1 find v(t1) at=$&t_read
meas tran bit0 find v(t0) at=$&t_read
let restart_code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "restart_cycles = $&restart_cycles"
echo "restart_code = $&restart_code"

* FILTER OTA
* The slope is taken over vcm +- 10 mV. The inputs are read at the crossings
* themselves, because a crossing time passed on as $& keeps six digits, about
* 1 ns here against the 0.13 us between the two crossings. Crossing times and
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
let restart_ota_gain = valid * crossed * 0.02 / slope
echo "restart_ota_gain = $&restart_ota_gain"

* SEARCH WITHOUT A PULSE
* A failed search on either side reads as a shift of 99 codes.
let t_done_plain = vecmin(time + 1 * ((v(cal_done) lt half) + (time lt t_second)))
let valid_plain = t_done_plain lt t_b + 0.1u
let t_read_plain = t_stop - 20n
meas tran plain3 find v(t3) at=$&t_read_plain
meas tran plain2 find v(t2) at=$&t_read_plain
meas tran plain1 find v(t1) at=$&t_read_plain
meas tran plain0 find v(t0) at=$&t_read_plain
let plain_code = 8 * (plain3 gt half) + 4 * (plain2 gt half) + 2 * (plain1 gt half) + (plain0 gt half)
let both = valid * valid_plain
let code_shift = both * (restart_code - plain_code) + (1 - both) * 99
echo "plain_code = $&plain_code"
echo "code_shift = $&code_shift"
.endc
.end
