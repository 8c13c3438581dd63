EMPAL gain calibration from reset, then the replica and a filter OTA at the chosen code

.include $ROOT/cells/calibrator.spice

* SCHEDULE
* With WAIT_CYCLES = 9 the search ends on the 17th clock edge after release,
* so cycle a (first after cal_done) repeats the calibration step at the chosen
* code, and cycles b and c step the reference by +-12.5 mV for the gain at vcm.
* The control section repeats these times.
.param period = 10u
.param t_release = 10u
.param t_a = 172.5u
.param t_b = {t_a + period}
.param t_c = {t_a + 2*period}
.param t_end = {t_a + 3*period + 50n}
.param small_step = 12.5m

* SUPPLY, REFERENCES, CLOCK AND RESET
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
rcmmeas vcms vcm_meas 100
vrefs vrefs 0 pwl(0 {vref} {t_b+0.1u} {vref} {t_b+0.105u} {vcm+small_step}
+ {t_c+0.1u} {vcm+small_step} {t_c+0.105u} {vcm-small_step})
rref vrefs vref 100
vclks clks 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u {period})
rclk clks clk 50
vrsts rsts 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
rrst rsts rst_n 50

* BIAS AND PHASES
xbias vbn vbp vcn vcp vdd 0 bias
xphase clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 nonoverlap

* CALIBRATOR
xcal vcm vref p1 p1b p2 p2b p1d p1db p2d p2db en_raw d3 d2 d1 d0 t3 t2 t1 t0 high
+ vbn vbp vcn vcp vdd 0 calibrator

* SEARCH LOGIC
* The input bridge has one threshold and no unknown band, because Icarus
* counts 0 to x and x to 1 as two rising clock edges.
abits [clk rst_n high] [clk_d rst_d high_d] tobit
asearch [clk_d rst_d high_d] [q3 q2 q1 q0 q_en q_done q_run] search
alevels [q3 q2 q1 q0 q_en q_done q_run] [d3 d2 d1 d0 en_search done_raw run_raw] tolevel
.model tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2n fall_delay=2n
.model tolevel dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=3n t_fall=3n
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"] delay=1n
xbdone done_raw 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbrun run_raw 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* REPLICA HELD ON AFTER CAL_DONE
* The bench keeps the replica, preamp and comparator enabled for three more
* cycles, so the replica is measured in its own connection at the chosen code.
vholds holds 0 pwl(0 0 {t_a-20u} 0 {t_a-20u+5n} {vdd})
rhold holds hold 50
xenor en_search hold 0 0 vdd vdd en_raw_b sky130_fd_sc_hd__nor2_1
xeninv en_raw_b 0 0 vdd vdd en_raw sky130_fd_sc_hd__inv_1

* FILTER OTA AT THE CHOSEN CODE
* Its input ramps slowly after the search, so the output passes vcm. It has
* its own vcm resistor, because its load current would otherwise move the
* replica's vcm by a share of the 0.12 mV input step.
xmeas inm vcm_meas outm vdd vbn vbp vcn vcp vdd 0 ota
xmload outm vcm_meas t3 t2 t1 t0 vdd 0 trim_load
cmeas outm 0 0.5p
vdiff inm vcm_meas pwl(0 -15m {t_a+0.5u} -15m {t_end} 15m)

* TIME STEP
* Breakpoints at every clock edge of the run.
.param bp_start=2.5u bp_cycles={ceil(t_end/period)}
.include $ROOT/benches/time_steps.inc

.options method=gear

.control
set xtrtol=7
let period = 10u
let t_a = 172.5u
let t_b = t_a + period
let t_c = t_a + 2*period
let t_end = t_a + 3*period + 50n
save v(rst_n) v(cal_done) v(t3) v(t2) v(t1) v(t0) v(xcal.x) v(xcal.rout) v(vcm) v(vcm_meas) v(inm) v(outm)
tran 20n $&t_end 0 1u uic

* SEARCH
* Times come from the vectors, so a search that never ends gives a huge
* cycle count rather than a stale measure.
let half = 0.9
let t_rel = vecmin(time + 1 * (v(rst_n) lt half))
let t_done = vecmin(time + 1 * (v(cal_done) lt half))
let cycles = ceil((t_done - t_rel) / period)
let valid = t_done lt t_a + 0.1u
let t_read = t_end - 20n
meas tran bit3 find v(t3) at=$&t_read
meas tran bit2 find v(t2) at=$&t_read
meas tran bit1 find v(t1) at=$&t_read
meas tran bit0 find v(t0) at=$&t_read
let code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "cycles = $&cycles"
echo "code = $&code"

* REPLICA
* Each gain is the step of rout - vcm over that of vcm - x, sampled 10 ns
* before the end of phase 1 and of phase 2.
let replica_in = v(vcm) - v(xcal.x)
let replica_out = v(xcal.rout) - v(vcm)
let settle = 10n
let ta1 = t_a + 0.5*period - settle
let ta2 = t_a + period - settle
let tb1 = t_b + 0.5*period - settle
let tb2 = t_b + period - settle
let tc1 = t_c + 0.5*period - settle
let tc2 = t_c + period - settle
meas tran xa1 find replica_in at=$&ta1
meas tran xa2 find replica_in at=$&ta2
meas tran ra1 find replica_out at=$&ta1
meas tran ra2 find replica_out at=$&ta2
meas tran xb1 find replica_in at=$&tb1
meas tran xb2 find replica_in at=$&tb2
meas tran rb1 find replica_out at=$&tb1
meas tran rb2 find replica_out at=$&tb2
meas tran xc1 find replica_in at=$&tc1
meas tran xc2 find replica_in at=$&tc2
meas tran rc1 find replica_out at=$&tc1
meas tran rc2 find replica_out at=$&tc2
let chord_gain = valid * (ra2 - ra1) / (xa2 - xa1)
let gain_up = (rb2 - rb1) / (xb2 - xb1)
let gain_down = (rc2 - rc1) / (xc2 - xc1)
let replica_gain = valid * 0.5 * (gain_up + gain_down)
echo "chord_gain = $&chord_gain"
echo "replica_gain = $&replica_gain"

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
let ota_gain = valid * crossed * 0.02 / slope
echo "ota_gain = $&ota_gain"
.endc
.end
