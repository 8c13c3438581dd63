EMPAL whole filter: reset, calibration, then 2 ms of a 1 kHz tone

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/calibrator.spice
.include $ROOT/cells/empal.spice

* STIMULUS
* The tone starts on a clock edge after calibration; the post script reads these values.
.param fclk=100e3 tone_freq=1e3 tone_amp=0.1 tone_start=260e-6 reset_cycles=5
.param tstop={tone_start+2e-3}

* SUPPLY AND BENCH REFERENCES
vsup vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
vvref vref_src 0 {vref}
rvref vref_src vref 100

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {reset_cycles/fclk} 0 {reset_cycles/fclk+5n} {vdd})
rrst rst_src rst_n 50

* INPUT TONE THROUGH THE SOURCE RESISTANCE
vin_src vin_s 0 sin({vcm} {tone_amp} {tone_freq} {tone_start})
rin vin_s vin 1k

* DEVICE AND NEXT-STAGE LOAD
xdut vdd 0 vcm vref clk rst_n vin vout t3 t2 t1 t0 cal_done empal
cload vout 0 5p

* TIME STEP
* These sources only place breakpoints 8 ns apart through the 40 ns after every clock
* edge, and stop after 52 half periods, when calibration is over. With longer steps
* across the phase edges inside the top cell, rejected steps left the comparator's
* latches on the wrong side.
vstep1 step1 0 pulse(0 1m 0 2n 2n 2n {0.5/fclk} 52)
vstep2 step2 0 pulse(0 1m 8n 2n 2n 2n {0.5/fclk} 52)
vstep3 step3 0 pulse(0 1m 16n 2n 2n 2n {0.5/fclk} 52)
vstep4 step4 0 pulse(0 1m 24n 2n 2n 2n {0.5/fclk} 52)
vstep5 step5 0 pulse(0 1m 32n 2n 2n 2n {0.5/fclk} 52)
vstep6 step6 0 pulse(0 1m 40n 2n 2n 2n {0.5/fclk} 52)
* Breakpoints 0.1 ns apart from 2.6 to 6.8 ns after each rising clock edge of
* the calibration, across the comparator's strobe, where longer steps let the
* StrongARM jump to the wrong side while it regenerated.
vwindow1 window1 0 pulse(0 1m 2.6n 100p 100p 100p {1/fclk} 26)
vwindow2 window2 0 pulse(0 1m 2.9n 100p 100p 100p {1/fclk} 26)
vwindow3 window3 0 pulse(0 1m 3.2n 100p 100p 100p {1/fclk} 26)
vwindow4 window4 0 pulse(0 1m 3.5n 100p 100p 100p {1/fclk} 26)
vwindow5 window5 0 pulse(0 1m 3.8n 100p 100p 100p {1/fclk} 26)
vwindow6 window6 0 pulse(0 1m 4.1n 100p 100p 100p {1/fclk} 26)
vwindow7 window7 0 pulse(0 1m 4.4n 100p 100p 100p {1/fclk} 26)
vwindow8 window8 0 pulse(0 1m 4.7n 100p 100p 100p {1/fclk} 26)
vwindow9 window9 0 pulse(0 1m 5.0n 100p 100p 100p {1/fclk} 26)
vwindow10 window10 0 pulse(0 1m 5.3n 100p 100p 100p {1/fclk} 26)
vwindow11 window11 0 pulse(0 1m 5.6n 100p 100p 100p {1/fclk} 26)
vwindow12 window12 0 pulse(0 1m 5.9n 100p 100p 100p {1/fclk} 26)
vwindow13 window13 0 pulse(0 1m 6.2n 100p 100p 100p {1/fclk} 26)
vwindow14 window14 0 pulse(0 1m 6.5n 100p 100p 100p {1/fclk} 26)
* KLU solves this matrix in half the time of the default solver.
.options method=gear klu

.save v(xdut.p2) v(xdut.p1d) v(vout) v(vcm) v(vdd) i(vsup) v(cal_done) v(t3) v(t2) v(t1) v(t0)
* Steps up to 1 us through the quiet part of each phase.
.tran 200n {tstop} 0 1u

.control
* XSPICE sets the truncation tolerance to 1 on its own, which triples the run time.
set xtrtol=7
run
rusage all
let p2 = v(xdut.p2)
let p1d = v(xdut.p1d)
let vo = v(vout)
let vc = v(vcm)
let vd = v(vdd)
let isup = -i(vsup)
let done = v(cal_done)
let b3 = v(t3)
let b2 = v(t2)
let b1 = v(t1)
let b0 = v(t0)
set wr_singlescale
set wr_vecnames
wrdata filter.dat p2 p1d vo vc vd isup done b3 b2 b1 b0
.endc
.end
