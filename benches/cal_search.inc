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
alevels [q3 q2 q1 q0 q_en q_done q_run] [d3 d2 d1 d0 en_raw done_raw run_raw] tolevel
.model tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2n fall_delay=2n
.model tolevel dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=3n t_fall=3n
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"] delay=1n
xbdone done_raw 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbrun run_raw 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* FILTER OTA AT THE CHOSEN CODE
xmeas inm vcm_meas outm vdd vbn vbp vcn vcp vdd 0 ota
xmload outm vcm_meas t3 t2 t1 t0 vdd 0 trim_load
cmeas outm 0 0.5p
* t_a and t_end come from the including deck.
vdiff inm vcm_meas pwl(0 -15m {t_a+0.5u} -15m {t_end} 15m)

