EMPAL whole filter: reset, calibration, then 2 ms of a 1 kHz tone

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/calibrator.spice
.include $ROOT/cells/empal.spice

* STIMULUS
* The tone starts on a clock edge after calibration; the post script reads these values.
.param fclk=100e3 tone_freq=1e3 tone_amp=0.1 tone_start=260e-6 reset_cycles=5
* A tone on the supply, from the tone's start, for the supply rejection run (make psrr)
.param supply_tone=0
.param tstop={tone_start+2e-3}

* SUPPLY AND BENCH REFERENCES
vsup vdd 0 sin({vdd} {supply_tone} {tone_freq} {tone_start})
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
* Breakpoints from one cycle before reset is released to 18 cycles later,
* past cal_done at 210 us: the search takes the same count of cycles at every
* corner, and the tone runs without them.
.param bp_start={(reset_cycles-1)/fclk} bp_cycles=18
.include $ROOT/benches/time_steps.inc

* KLU solves this matrix in half the time of the default solver. Trapezoidal
* integration takes 55 % fewer accepted time points than Gear here, and with
* xtrtol below it moved tone_error at tt by 0.011 dB (doc/failures.md,
* "Whole-filter run time").
.options method=trap klu

.save v(clk) v(xdut.p2) v(xdut.p1d) v(vout) v(vcm) v(vdd) i(vsup) i(vvcm) i(vvref) v(cal_done) v(t3) v(t2) v(t1) v(t0)
* Steps up to 1 us through the quiet part of each phase.
.tran 200n {tstop} 0 1u

.control
* XSPICE sets the truncation tolerance to 1 on its own, which triples the run time.
* At 25 rather than the usual 7, the trapezoidal run takes 26 % fewer accepted
* and 92 % fewer rejected time points, and tone_error at tt moves by 0.004 dB.
set xtrtol=25
run
rusage all
let ck = v(clk)
let p2 = v(xdut.p2)
let p1d = v(xdut.p1d)
let vo = v(vout)
let vc = v(vcm)
let vd = v(vdd)
let isup = -i(vsup)
let icm = -i(vvcm)
let iref = -i(vvref)
let done = v(cal_done)
let b3 = v(t3)
let b2 = v(t2)
let b1 = v(t1)
let b0 = v(t0)
set wr_singlescale
set wr_vecnames
wrdata filter.dat ck p2 p1d vo vc vd isup icm iref done b3 b2 b1 b0
.endc
.end
