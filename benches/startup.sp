Bias start-up from a supply ramp with seven OTAs and the preamp tail as load

* SUPPLY RAMP
* The dc levels are those of the DC solution; the transient follows the ramps.
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vcm vcm_source 0 dc {vcm} pwl(0 0 10u {vcm})
Rcm vcm_source vcm 100
Vmeter vdd vdd_bias 0

* BIAS
Xbias vbn vbp vcn vcp vdd_bias 0 bias

* SEVEN OTAS IN UNITY FEEDBACK
Xota1 vcm out1 out1 vdd vbn vbp vcn vcp vdd 0 ota
Xota2 vcm out2 out2 vdd vbn vbp vcn vcp vdd 0 ota
Xota3 vcm out3 out3 vdd vbn vbp vcn vcp vdd 0 ota
Xota4 vcm out4 out4 vdd vbn vbp vcn vcp vdd 0 ota
Xota5 vcm out5 out5 vdd vbn vbp vcn vcp vdd 0 ota
Xota6 vcm out6 out6 vdd vbn vbp vcn vcp vdd 0 ota
Xota7 vcm out7 out7 vdd vbn vbp vcn vcp vdd 0 ota

* PREAMP TAIL
* One tail unit on vbn stands for the preamp load, and its drain current is the branch current of the bias.
Vbranch vcm tail 0
XMtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ preamp tail unit

* Gear integration, because the trapezoidal rule rings step by step on the bias supply current once the bias
* has settled (seen at ss_cold) and the ringing reads as a late 5 % crossing.
.options method=gear

.control
* The DC solution at the full supply first, for the state the bias should reach.
op
let op_branch_ua = i(vbranch)*1e6
set op_branch_ua = $&op_branch_ua
* Then from zero node voltages, as at power-up, so the transient solves no operating point.
tran 10n 80u uic

* SETTLING OF THE BIAS SUPPLY CURRENT
let bias_current = i(vmeter)
let final = bias_current[length(bias_current) - 1]
let deviation = abs(bias_current/final - 1)
meas tran settle when deviation=0.05 cross=last
meas tran current_late find i(vmeter) at=70u

* BRANCH, DRIFT AND OTA CURRENT
let branch = i(vbranch)
let branch_ua = branch[length(branch) - 1]*1e6
* The branch current after start-up against that of the DC solution: a start-up device
* that stays on holds the core in a second state at a lower current.
let state_ratio = branch_ua/$op_branch_ua
let drift_pct = 100*(final/current_late - 1)
let settle_us = settle*1e6
let bias_current_ua = final*1e6
let supply_current = -i(vsupply)
let ota_current_ua = (supply_current[length(supply_current) - 1] - final)/7*1e6

* A bias that never started settles at once to its zero current, so a branch under 1 uA is reported as no settling.
if branch_ua < 1
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
echo "branch_current_ua = $&branch_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "ota_current_ua = $&ota_current_ua"
echo "drift_pct = $&drift_pct"
echo "state_ratio = $&state_ratio"
.endc
.end
