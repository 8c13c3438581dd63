Model blocks: trim code by the search's rule, and the OTA's gain, transfer curve, A(f), output impedance and input noise at that code and its neighbours

* SUPPLY AND COMMON MODE
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Rcm_input vcm_source vcm_input 100

* TRIM BITS
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* BIAS, OTA, LOAD
* The output carries the integrator's 1.3 pF compensation capacitor and the output wire
* estimate. The model adds the rest of each phase's load to the impedance measured here.
Xbias vbn vbp vcn vcp vdd 0 bias
Xota vcm_input inn out vdd vbn vbp vcn vcp vdd 0 ota
Xload out vcm t3 t2 t1 t0 vdd 0 trim_load
XCcomp out 0 sky130_fd_pr__cap_mim_m3_1 w=25.345 l=25.345
Cwire out 0 30f

* DC FEEDBACK, AC INJECTION
* The inductor closes the loop at DC, so the output sits at vcm plus the shift
* source, and the capacitor opens it for AC and noise. The current source injects
* into the output for its impedance, and the clamp capacitor, 1 aF until the end,
* holds the output at AC ground for the input capacitance.
Vshift out sense 0
Lbreak sense inn 1T
Cbreak inn drive 1T
Vdrive drive 0 dc 0 ac 1
Iprobe 0 out dc 0 ac 0
Cclamp out 0 1e-18

.options reltol=1e-6 vntol=1e-10

.control
let threshold = 102
let calibration_step = 0.25
let supply = 0
let code = 8
let trial = 8
let bits = 0
let level = 0
let input_vcm = 0
let input_step = 0
let output_vcm = 0
let chord = 0
let replica_chords = vector(4)*0
let offset_mv = 0
let gain = 0
let index = 0
op
let supply = v(vdd)

* SEARCH
* The search's own rule on this OTA as the replica: MSB first, a bit is kept
* while the gain over the calibration step is below the divider's 102. The
* preamp and StrongARM residuals are not part of this emulation.
while trial >= 1
  let bits = code
  let level = floor(bits/8)*supply
  alter vt3 dc = $&level
  let bits = bits - 8*floor(bits/8)
  let level = floor(bits/4)*supply
  alter vt2 dc = $&level
  let bits = bits - 4*floor(bits/4)
  let level = floor(bits/2)*supply
  alter vt1 dc = $&level
  let bits = bits - 2*floor(bits/2)
  let level = bits*supply
  alter vt0 dc = $&level
  alter vshift dc = 0
  op
  let input_vcm = v(vcm_input) - v(inn)
  let output_vcm = v(out)
  alter vshift dc = $&calibration_step
  op
  let input_step = v(vcm_input) - v(inn)
  let chord = (v(out) - output_vcm)/(input_step - input_vcm)
  let replica_chords[index] = chord
  if chord >= threshold
    let code = code - trial
  end
  let trial = floor(trial/2)
  let code = code + trial
  let index = index + 1
end
print replica_chords

* GAIN AT THE CHOSEN CODE
let bits = code
let level = floor(bits/8)*supply
alter vt3 dc = $&level
let bits = bits - 8*floor(bits/8)
let level = floor(bits/4)*supply
alter vt2 dc = $&level
let bits = bits - 4*floor(bits/4)
let level = floor(bits/2)*supply
alter vt1 dc = $&level
let bits = bits - 2*floor(bits/2)
let level = bits*supply
alter vt0 dc = $&level
alter vshift dc = 0
op
let offset_mv = 1e3*(v(inn) - v(vcm_input))
ac lin 1 10 10
let gain = real(-v(out)/v(inn))
echo "code = $&code"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"

* UNITY-GAIN FREQUENCY
ac dec 50 1k 1G
let loop = -v(out)/v(inn)
let loop_db = db(loop)
meas ac unity_hz when loop_db=0 fall=1

* CODE AND ITS NEIGHBOURS
* Files and figures carry the position k: 0 for code - 1, 1 for the code, 2 for
* code + 1. A neighbour outside 0 to 15 is skipped.
set wr_singlescale
set wr_vecnames
foreach k 0 1 2
  let trial = code + $k - 1
  if trial >= 0 & trial <= 15
    let bits = trial
    let level = floor(bits/8)*supply
    alter vt3 dc = $&level
    let bits = bits - 8*floor(bits/8)
    let level = floor(bits/4)*supply
    alter vt2 dc = $&level
    let bits = bits - 4*floor(bits/4)
    let level = floor(bits/2)*supply
    alter vt1 dc = $&level
    let bits = bits - 2*floor(bits/2)
    let level = bits*supply
    alter vt0 dc = $&level
    alter vshift dc = 0
    echo "code_$k = $&trial"

    * transfer curve
    dc vshift -0.5 0.5 0.01
    let output = v(out) - v(vcm)
    let error = v(vcm_input) - v(inn)
    wrdata transfer_{$k}.dat output error

    * A(f) with this deck's load, then the output impedance with the input at AC ground
    ac dec 20 1 1G
    let gain_re = real(-v(out)/v(inn))
    let gain_im = imag(-v(out)/v(inn))
    wrdata gain_{$k}.dat gain_re gain_im
    alter @vdrive[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1 1G
    let impedance_re = real(v(out))
    let impedance_im = imag(v(out))
    wrdata impedance_{$k}.dat impedance_re impedance_im
    alter @vdrive[acmag] = 1
    alter @iprobe[acmag] = 0

    * input noise
    * The analysis leaves the integrated noise as the current plot and the spectra
    * in the plot before it.
    noise v(out) vdrive dec 20 1 1G
    setplot previous
    wrdata noise_{$k}.dat inoise_spectrum
  end
end

* INPUT CAPACITANCE AND DECK LOAD
* The gate load of the inverting input, with the output held at AC ground by a 1 F
* capacitor, so the trim code does not matter. The break capacitor drops to 1 nF,
* because the drive current through the 1T one is lost in the solution. The kit's
* plate holds its capacitance in the inner element c1.
alter cbreak = 1e-9
alter cclamp = 1
ac lin 1 1meg 1meg
let input_f = imag(-i(vdrive)/v(inn))/(2*pi*1e6)
let deck_load_f = @c.xccomp.c1[capacitance] + @cwire[capacitance]
set numdgt = 10
print input_f
print deck_load_f
.endc
.end
