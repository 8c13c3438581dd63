EMPAL offset bench: the replica's trim search, then six filter OTAs at the chosen code

* SUPPLY AND COMMON MODE
* The inputs share one quiet vcm. Each load returns through its own resistor, so
* the replica's load current in the chord and the loads' AC currents stay out of
* every other OTA's reference.
vdd vdd 0 {vdd}
vcms vcm_source 0 {vcm}
rcm_input vcm_source vcm_input 100

* TRIM BITS
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* AC DRIVE OF EVERY INVERTING INPUT
vdrive drive 0 dc 0 ac 1

* SHARED BIAS
xbias vbn vbp vcn vcp vdd 0 bias

* SEVEN OTAS, EACH WITH ITS OWN TRIM LOAD
* As in ota_codes: the inductor closes each loop at DC, so the output settles at
* vcm plus the shift source, and the capacitor drives the inverting input at AC.
xota_rep vcm_input inn_rep out_rep vdd vbn vbp vcn vcp vdd 0 ota
xload_rep out_rep vcm_rep t3 t2 t1 t0 vdd 0 trim_load
rcm_rep vcm_source vcm_rep 100
vshift_rep out_rep sense_rep 0
lbreak_rep sense_rep inn_rep 1T
cbreak_rep inn_rep drive 1T

xota1 vcm_input inn1 out1 vdd vbn vbp vcn vcp vdd 0 ota
xload1 out1 vcm1 t3 t2 t1 t0 vdd 0 trim_load
rcm1 vcm_source vcm1 100
vshift1 out1 sense1 0
lbreak1 sense1 inn1 1T
cbreak1 inn1 drive 1T

xota2 vcm_input inn2 out2 vdd vbn vbp vcn vcp vdd 0 ota
xload2 out2 vcm2 t3 t2 t1 t0 vdd 0 trim_load
rcm2 vcm_source vcm2 100
vshift2 out2 sense2 0
lbreak2 sense2 inn2 1T
cbreak2 inn2 drive 1T

xota3 vcm_input inn3 out3 vdd vbn vbp vcn vcp vdd 0 ota
xload3 out3 vcm3 t3 t2 t1 t0 vdd 0 trim_load
rcm3 vcm_source vcm3 100
vshift3 out3 sense3 0
lbreak3 sense3 inn3 1T
cbreak3 inn3 drive 1T

xota4 vcm_input inn4 out4 vdd vbn vbp vcn vcp vdd 0 ota
xload4 out4 vcm4 t3 t2 t1 t0 vdd 0 trim_load
rcm4 vcm_source vcm4 100
vshift4 out4 sense4 0
lbreak4 sense4 inn4 1T
cbreak4 inn4 drive 1T

xota5 vcm_input inn5 out5 vdd vbn vbp vcn vcp vdd 0 ota
xload5 out5 vcm5 t3 t2 t1 t0 vdd 0 trim_load
rcm5 vcm_source vcm5 100
vshift5 out5 sense5 0
lbreak5 sense5 inn5 1T
cbreak5 inn5 drive 1T

xota6 vcm_input inn6 out6 vdd vbn vbp vcn vcp vdd 0 ota
xload6 out6 vcm6 t3 t2 t1 t0 vdd 0 trim_load
rcm6 vcm_source vcm6 100
vshift6 out6 sense6 0
lbreak6 sense6 inn6 1T
cbreak6 inn6 drive 1T

* The chord's input step is about 2.5 mV, read from operating points.
.options reltol=1e-6 vntol=1e-10

.control
set numdgt=10

* Vectors made after an analysis belong to its plot and vanish with the next,
* so every result starts here.
let threshold = 102
let code = 0
let trial = 8
let step = 1
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let level = 0
let input_start = 0
let output_start = 0
let chord = 0
let trial_code_1 = 0
let trial_code_2 = 0
let trial_code_3 = 0
let trial_code_4 = 0
let trial_chord_1 = 0
let trial_chord_2 = 0
let trial_chord_3 = 0
let trial_chord_4 = 0
let replica_chord = 0
let replica_gain = 0
let output_vcm = 0
let input_offset = 0
let gain = 0
let gain_1 = 0
let gain_2 = 0
let gain_3 = 0
let gain_4 = 0
let gain_5 = 0
let gain_6 = 0
let offset_1_mv = 0
let offset_2_mv = 0
let offset_3_mv = 0
let offset_4_mv = 0
let offset_5_mv = 0
let offset_6_mv = 0
let supply_v = 0
op
let supply_v = v(vdd)

* SEARCH
* MSB first from 1000, as trim_search does: a trial bit stays set while the
* replica's chord over the 0.25 V calibration step is below the threshold of
* the 1 Cu : 101 Cu divider. The preamp and the comparator are not simulated.
while trial > 0.5
  let code = code + trial
  let trial_code_$&step = code
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 4*bit3 - 2*bit2
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit3*supply_v
  alter vt3 dc = $&level
  let level = bit2*supply_v
  alter vt2 dc = $&level
  let level = bit1*supply_v
  alter vt1 dc = $&level
  let level = bit0*supply_v
  alter vt0 dc = $&level

  alter vshift_rep dc = 0
  op
  let input_start = v(vcm_input) - v(inn_rep)
  let output_start = v(out_rep)
  alter vshift_rep dc = 0.25
  op
  let chord = (v(out_rep) - output_start)/(v(vcm_input) - v(inn_rep) - input_start)
  let trial_chord_$&step = chord
  if chord >= threshold
    let code = code - trial
  end

  let trial = trial/2
  let step = step + 1
end

* OTAS AT THE CHOSEN CODE
let bit3 = floor(code/8)
let bit2 = floor(code/4) - 2*bit3
let bit1 = floor(code/2) - 4*bit3 - 2*bit2
let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
let level = bit3*supply_v
alter vt3 dc = $&level
let level = bit2*supply_v
alter vt2 dc = $&level
let level = bit1*supply_v
alter vt1 dc = $&level
let level = bit0*supply_v
alter vt0 dc = $&level
alter vshift_rep dc = 0
op
let input_start = v(vcm_input) - v(inn_rep)
let output_start = v(out_rep)

* Each OTA sits in unity feedback, so the input offset is the output's distance
* from vcm times (1 + 1/A), with A from the AC run below.
let offset_1_mv = 1e3*(v(out1) - v(vcm_input))
let offset_2_mv = 1e3*(v(out2) - v(vcm_input))
let offset_3_mv = 1e3*(v(out3) - v(vcm_input))
let offset_4_mv = 1e3*(v(out4) - v(vcm_input))
let offset_5_mv = 1e3*(v(out5) - v(vcm_input))
let offset_6_mv = 1e3*(v(out6) - v(vcm_input))

ac lin 1 10 10
let gain = real(-v(out1)/v(inn1))
let gain_1 = gain
let gain = real(-v(out2)/v(inn2))
let gain_2 = gain
let gain = real(-v(out3)/v(inn3))
let gain_3 = gain
let gain = real(-v(out4)/v(inn4))
let gain_4 = gain
let gain = real(-v(out5)/v(inn5))
let gain_5 = gain
let gain = real(-v(out6)/v(inn6))
let gain_6 = gain
let gain = real(-v(out_rep)/v(inn_rep))
let replica_gain = gain
let offset_1_mv = offset_1_mv*(1 + 1/gain_1)
let offset_2_mv = offset_2_mv*(1 + 1/gain_2)
let offset_3_mv = offset_3_mv*(1 + 1/gain_3)
let offset_4_mv = offset_4_mv*(1 + 1/gain_4)
let offset_5_mv = offset_5_mv*(1 + 1/gain_5)
let offset_6_mv = offset_6_mv*(1 + 1/gain_6)

alter vshift_rep dc = 0.25
op
let replica_chord = (v(out_rep) - output_start)/(v(vcm_input) - v(inn_rep) - input_start)

* REPORT
print trial_code_1 trial_chord_1 trial_code_2 trial_chord_2
print trial_code_3 trial_chord_3 trial_code_4 trial_chord_4
print code replica_chord replica_gain
print offset_1_mv offset_2_mv offset_3_mv offset_4_mv offset_5_mv offset_6_mv
print gain_1 gain_2 gain_3 gain_4 gain_5 gain_6
.endc
.end
