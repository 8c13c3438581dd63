.subckt ki89 y out vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss cint=1p

* NAGARAJ-86 CORE WITH C_H = C_INT
* In the hold phase C_int sits in series with the equal C_h from x to the reset summing
* node, so the held output is (1 + 1/A)/(1 + 2/A) of the transfer-phase output.
xcore y out vcm p1 p1b p2 p2b rst rstb t3 t2 t1 t0 en vbn vbp vcn vcp vdd vss nagaraj86 cint={cint} chold={cint}

* SUMMING NODE RESET
* C_h here is as large as C_int (28 pF on integrator 3), and the core's minimum y-to-vcm
* switch alone left a 1.6 us hold-phase time constant at ss_cold. This gate resets y
* beside it. Charge at an odd summing node does not reach vout at DC in this ladder.
xreset vcm y p1 p1b vdd vss tgate

.ends ki89
