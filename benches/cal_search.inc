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

* TIME STEP
* These sources only place breakpoints 2 ns apart through the 46 ns after
* every clock edge. With longer steps across the phase edges, ngspice left the
* comparator's latches on the wrong side after rejected steps.
vstep1 step1 0 pulse(0 1m 2.5u 2n 2n 2n 5u)
vstep2 step2 0 pulse(0 1m 2.508u 2n 2n 2n 5u)
vstep3 step3 0 pulse(0 1m 2.516u 2n 2n 2n 5u)
vstep4 step4 0 pulse(0 1m 2.524u 2n 2n 2n 5u)
vstep5 step5 0 pulse(0 1m 2.532u 2n 2n 2n 5u)
vstep6 step6 0 pulse(0 1m 2.540u 2n 2n 2n 5u)

* DECISION WINDOW
* Breakpoints 0.1 ns apart from 2.6 to 6.6 ns after each rising clock edge,
* across the strobe. With the longer steps that the 2 ns breakpoints allow,
* the StrongARM jumped to the wrong side while it regenerated, and the search
* took wrong bits (code 10 for 7 at tt).
vwindow window 0 pwl(0 0 2502.6n 0 2502.7n 1m 2502.8n 0 2502.9n 1m 2503.0n 0 2503.1n 1m 2503.2n 0
+ 2503.3n 1m 2503.4n 0 2503.5n 1m 2503.6n 0 2503.7n 1m 2503.8n 0 2503.9n 1m 2504.0n 0
+ 2504.1n 1m 2504.2n 0 2504.3n 1m 2504.4n 0 2504.5n 1m 2504.6n 0 2504.7n 1m 2504.8n 0
+ 2504.9n 1m 2505.0n 0 2505.1n 1m 2505.2n 0 2505.3n 1m 2505.4n 0 2505.5n 1m 2505.6n 0
+ 2505.7n 1m 2505.8n 0 2505.9n 1m 2506.0n 0 2506.1n 1m 2506.2n 0 2506.3n 1m 2506.4n 0
+ 2506.5n 1m 2506.6n 0 10u 0) r=0
