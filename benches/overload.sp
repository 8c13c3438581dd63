EMPAL whole filter: reset, calibration, a 1 Vpp burst of 0.5 ms, then 2 ms of a 1 kHz tone

.include $ROOT/cells/nagaraj86.spice
.include $ROOT/cells/ki89.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/calibrator.spice
.include $ROOT/cells/empal.spice

* STIMULUS
* The burst and the tone are one 1 kHz sine whose amplitude drops from overload_amp
* to tone_amp at tone_start+overload_time; the post script reads these values.
.param fclk=100e3 tone_freq=1e3 tone_amp=0.1 overload_amp=0.5 overload_time=0.5e-3
.param tone_start=260e-6 reset_cycles=5
.param tstop={tone_start+overload_time+2e-3}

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

* INPUT THROUGH THE SOURCE RESISTANCE
* At 0.5 ms the amplitude steps at a zero crossing of the sine, so the source
* stays continuous.
bin_src vin_s 0 v = {vcm} + (time >= {tone_start}) * (time < {tone_start+overload_time} ? {overload_amp} : {tone_amp}) * sin({2*pi*tone_freq} * (time - {tone_start}))
rin vin_s vin 1k

* DEVICE AND NEXT-STAGE LOAD
xdut vdd 0 vcm vref clk rst_n vin vout t3 t2 t1 t0 cal_done empal
cload vout 0 5p

* TIME STEP
.param bp_start={(reset_cycles-1)/fclk} bp_cycles=18
.include $ROOT/benches/time_steps.inc

.options method=trap klu

.save v(xdut.p2) v(xdut.p1d) v(vout) v(vcm) v(vdd) i(vsup) v(cal_done) v(t3) v(t2) v(t1) v(t0)
.save v(xdut.xladder.o1) v(xdut.xladder.o2) v(xdut.xladder.o3) v(xdut.xladder.o4) v(xdut.xladder.o6)
.tran 200n {tstop} 0 1u

.control
* XSPICE sets the truncation tolerance to 1 on its own; filter.sp explains the 25.
set xtrtol=25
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
let o1 = v(xdut.xladder.o1)
let o2 = v(xdut.xladder.o2)
let o3 = v(xdut.xladder.o3)
let o4 = v(xdut.xladder.o4)
let o6 = v(xdut.xladder.o6)
set wr_singlescale
set wr_vecnames
wrdata overload.dat p2 p1d vo vc vd isup done b3 b2 b1 b0 o1 o2 o3 o4 o6
.endc
.end
