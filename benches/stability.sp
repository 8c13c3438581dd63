OTA phase margin in unity feedback at the lightest load

* SUPPLY AND COMMON MODE
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS, OTA AND LOAD
Xbias vbn vbp vcn vcp vdd 0 bias
Xota vcm inn out vdd vbn vbp vcn vcp vdd 0 ota
Xload out vcm vdd 0 0 0 vdd 0 trim_load

* LIGHTEST LOAD
* An integrator output carries its 1.3 pF compensation capacitor and the wire estimate.
* The capacitors on its feedback side add load in every phase, so this is the floor.
XCcomp out 0 sky130_fd_pr__cap_mim_m3_1 w=25.345 l=25.345
Cwire out 0 30f

* LOOP BREAK
* The inductor closes the loop at DC and opens it for AC, the capacitor injects the test signal at inn.
Lbreak out inn 1T
Cbreak inn drive 1T
Vdrive drive 0 dc 0 ac 1

.control
ac dec 50 1k 1G

let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity_hz
meas ac dc_loop_db find loop_db at=1e3

let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_mhz"
.endc
.end
