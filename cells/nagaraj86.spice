.subckt nagaraj86 y out vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss cint=1p chold=0.5p

* AMPLIFIER AND TRIMMED LOAD
xamp vcm gate out en vbn vbp vcn vcp vdd vss ota
xload out vcm t3 t2 t1 t0 vdd vss trim_load

* LOOP PROBE
* A 0 V source between x and the OTA's gate, where the stability bench injects its test
* voltage and current to open the integrator's own loops.
vloop gate x 0

* SWITCHES
xsw x y ci out vcm p1 p1b p2 p2b rst rstb vdd vss ng_switches

* CAPACITORS
* Square plates from the kit's ca (w + dw)(l + dw) at tt, which has no perimeter term, so
* ratios are exact at tt. Top plates face ci and x.
.param cmim=2e-15 dw=0.15
xcint ci out sky130_fd_pr__cap_mim_m3_1 w={sqrt(cint/cmim)-dw} l={sqrt(cint/cmim)-dw}
xchold x y sky130_fd_pr__cap_mim_m3_1 w={sqrt(chold/cmim)-dw} l={sqrt(chold/cmim)-dw}

* COMPENSATION
* The output's lightest load is in the hold phase, with C_int in series with C_h. There
* the unity-gain frequency must stay well below the OTA's mirror pole (about 55 MHz),
* also at -40 C with fast transistors and low passives, where gm is highest.
xccomp out vss sky130_fd_pr__cap_mim_m3_1 w=25.345 l=25.345 $ 1.3 pF at tt

* WIRE LOAD ESTIMATES
cwx x vss 3f
cwci ci vss 5f

.ends nagaraj86
