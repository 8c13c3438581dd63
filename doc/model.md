# Error-and-noise model

The model bench (`python3 -m empal.model`, run by `make model` or by `signoff run` at each corner) predicts the filter's response, distortion and noise from the product ladder's charge equations, with the OTA and the MIM plates taken from simulations at the same corner. It reads the capacitors, plate sizes, wire estimates and switch phases from `cells/ladder.spice` and `cells/nagaraj86.spice`, so a change in either netlist moves the model's figures.

## Block runs

One ngspice deck (`benches/model_ota.sp`, with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`) holds the bias, one OTA with its trim_load, and the integrator's 1.3 pF compensation capacitor with the 30 fF output wire estimate. The drawn OTA, bias and trim_load are simulated from their extracted layouts. The deck:

- takes the trim code by the search's own rule, with this OTA as the replica. The bits are tried MSB first, and a bit is kept while the gain over the 0.25 V calibration step is below the divider's 102. The preamp and StrongARM are not simulated here;
- measures the DC gain at that code (AC at 10 Hz, output at vcm), the systematic input offset and the unity-gain frequency with the deck's load;
- at the code and at each neighbour inside 0 to 15, sweeps the output over vcm +- 0.5 V in 10 mV steps for the transfer curve, writes the complex A(f) and the output impedance Z(f) (current injected at the output, input at AC ground) from 1 Hz to 1 GHz, and runs `.noise` over the same grid for the input-referred spectrum. KLU is not used;
- measures the OTA's input capacitance at 1 MHz with the output held at AC ground, and prints the deck's own output load as the kit evaluates it.

A second deck (`plates.sp`, written by the model into the run folder) holds one square plate of every side that the ladder and the integrator cell draw, and reads each capacitance by AC. The block deck takes about 3 s, and the whole bench took 24 to 40 s in the eight runs below (`signoff sim` under `/usr/bin/time`, with other jobs on the machine).

## Capacitors at the corner

The kit's sky130_fd_pr__cap_mim_m3_1 is ca (w + dw)(l + dw) with no perimeter term, and ca and dw move with the capacitor corner. The netlists size every square plate at tt, with their own `cmim` and `dw` parameters, to side = sqrt(C / cmim) - dw. The model fits sqrt(C) of the simulated plates as a straight line in the side, which gives the corner's ca and dw, and fails if any plate misses the formula by more than 1e-6. Every integrating, hold and branch capacitor and the compensation plate are then ca (side + dw)^2 at the corner. At tt this returns the netlist's values. With high capacitors a unit branch grows 1.0 % more than the 28 pF C_int of integrator 3, and with low capacitors 1.0 % less.

| Capacitors | ca (fF/um2) | dw (um) | Corners |
|---|---|---|---|
| nominal | 2.00 | 0.150 | tt |
| high | 2.23 | 0.245 | ss_cold, slow hot, ff with high passives |
| low | 1.78 | 0.055 | ff_hot, fast cold, fast hot at 1.7 V, ss with low passives |

## Charge equations

`empal/ladder.py` writes the ladder as a two-phase network (`empal/scnet.py`). Each phase's connected nodes form a group, and charge is conserved on every group that no source or OTA drives, which gives E w(n) = F w(n-1) + g vin(n) for the group voltages w of both phases of period n. Each OTA adds the row e(V) = v+ - v-, where e is its input error at output V. With a linear OTA e(V) = V/A.

The model takes e(V) from the transfer curve. A seventh-order polynomial is fitted to the sweep, its slope at vcm sets A, and the rest (curvature and systematic offset) is the remainder r(V). Beyond the swept range the remainder continues straight. The time-domain runs solve E w + r(w) = F w(n-1) + g vin(n) by Newton's method on the twelve OTA output voltages of each period. The model refuses a ladder whose period-to-period update has a pole on or outside the unit circle.

Six OTA input offsets are drawn with a fixed seed from the sigma that the offset bench measures (doc/offset.md) and enter the OTA rows of both phases.

## Figures

Every figure below is computed with all six OTAs at the search's code, and again at code - 1 and code + 1, because the transistor search can land one code away from the model's (6 against 7 at tt in the cal bench). The row figure is the worst of the three: the largest ripple, THD and noise, the least attenuation and dynamic range, and the 1 kHz gain farthest from the ideal ladder's (synthesis values, ideal amplifiers, -5.999 dB). A code of 0 or 15 has one neighbour. The figures at each code are printed with `_below`, `_chosen` and `_above` in their names (for example ripple_below_db).

| Figure | How it is taken |
|---|---|
| ripple_db | largest minus smallest gain from 300 to 3400 Hz, worst of 100 capacitor draws |
| atten_100_db, atten_10k_db | gain at 1 kHz less the gain at 100 Hz and at 10 kHz, least of the same draws |
| thd_dbc | 1 kHz at 0.5 Vpp output, after 30 tone periods, from the 2nd to the 5th harmonic of the last 10 periods |
| dr_db | 0.5 Vpp sine (177 mV rms) over the in-band output noise |
| gain_1k_db | last-period amplitude of the filter bench's 2 ms, 200 mVpp tone from rest, against the input's, with the same fit as the filter bench |

The `_nominal_db` figures are those of the capacitors at the corner without draws, at the search's code. The THD run also simulates the linear ladder on the same input samples and fits the harmonics to the difference, so the start-up transient of the 268 Hz pole pair, which still shows harmonics at about -50 dBc after 2 ms (doc/failures.md), cancels. The fit's test is a known cubic, whose third harmonic it must return exactly.

### Capacitor mismatch

The kit's statistical model scales the area capacitance by 1 + N(0, 1) sw_mm_cmim / sqrt(wc lc), where wc and lc are the drawn sides plus the corner's dw. sw_mm_cmim (4.7e-3 um, "MIM capacitor Ca CBCM data") is read from the kit files that the header includes. Every integrating, hold and branch capacitor gets its own draw at its own plate size, so a unit capacitor of 0.5 pF has a sigma of 0.030 % and the 28 pF C_int of integrator 3 one of 0.004 %. The 100 draws use a fixed seed and are the same at each code.

### Noise

ngspice has no periodic noise analysis, so the noise is an estimate and the bench says so:

- kT/C: each branch capacitor leaves 2kT/C a period (sampling and transfer), and each hold capacitor kT/C (its reset), entered as charge on the integrator's summing node at its transfer phase.
- OTA: one sample of its input noise in each phase, entered as an input offset of that OTA in that phase alone. The GOC integrators store the hold-phase sample and subtract it in the next phase, where the OTA's noise is a new sample, so the two do not cancel.

The sample's variance is the input-referred density e_n(f) weighted by the closed loop, integrated over the deck's grid (1 Hz to 1 GHz):

var = integral of e_n(f)^2 |T(f) / T(f0)|^2 df, with T = A / (1 + beta A) and f0 = 1 Hz.

The ladder's charge equations apply T(f0) to an input offset, so the ratio refers the sample back to the OTA's input. The OTA's transconductance A/Z and its bare output admittance 1/Z less the deck's load come from the deck, and A(f) is formed again with the load of each integrator in each phase. The feedback factor beta and that load come from the network. In each phase the output is driven with 1 V, every group that floats settles on its capacitors, and the other OTAs' outputs and inverting inputs count as ground, because their own loops hold them. Beta is the inverting input's share, and the load is the charge drawn from the output. The network holds C_int, C_h, every branch, the other integrators' sampling branches, the compensation plate, the OTA's input capacitance (61 fF at tt) and the wire estimates. Switch resistance is not in it, so the hold-phase pole of the ci-to-x switch (design review, finding 28) does not shape the noise here.

At tt, code 7 (`loops.csv` of the tt run below, whose last column is the sample's share of the in-band output variance):

| Integrator | Phase | beta | Load (pF) | Sample (uV rms) | Share of output variance |
|---|---|---|---|---|---|
| 1 (Ki-89) | 1, hold | 0.494 | 2.86 | 109 | 9.0 % |
| 1 | 2, transfer | 0.621 | 3.62 | 108 | 9.6 % |
| 2 (Nagaraj-86) | 1, transfer | 0.871 | 1.89 | 176 | 0.2 % |
| 2 | 2, hold | 0.983 | 2.69 | 157 | 2.7 % |
| 3 (Ki-89) | 1, hold | 0.499 | 16.12 | 56 | 1.5 % |
| 3 | 2, transfer | 0.978 | 1.89 | 188 | 0.3 % |
| 4 (Nagaraj-86) | 1, transfer | 0.568 | 3.59 | 104 | 10.4 % |
| 4 | 2, hold | 0.853 | 2.35 | 156 | 31.3 % |
| 5 (Ki-89) | 1, hold | 0.494 | 3.33 | 101 | 9.0 % |
| 5 | 2, transfer | 0.740 | 2.70 | 135 | 9.5 % |
| 6 (Nagaraj-86) | 1, transfer | 0.859 | 1.88 | 176 | 0.2 % |
| 6 | 2, hold | 0.970 | 2.35 | 167 | 1.0 % |

The output noise density is the sum over all sources of their variance times |H(f)|^2 times 2/fs, with H from the same charge equations, integrated from 300 to 3400 Hz.

The closed loop falls past the OTA's second pole, so the stop frequency barely matters. At most 12 % of a sample's variance lies above 50 MHz at any corner or crossing (ota_share_above_50mhz), and the sample of OTA 4 in its hold phase is 154.5, 155.5 and 155.9 uV when the integral stops at 100 MHz, 300 MHz and 1 GHz (`sampled_variance` on the files of the tt run below).

## Results

From `signoff sim signoff/empal.toml model --corner C -j 1` at commit d8ce11f, with the drawn cells extracted. Each figure is the worst over the code and its two neighbours.

| Corner | Code | A | Ripple (dB) | 100 Hz (dB) | 10 kHz (dB) | THD (dBc) | kT/C noise (uV) | OTA noise (uV) | DR (dB) | 1 kHz gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 101.9 | 0.303 | 29.84 | 28.66 | -111 | 85 | 199 | 58.3 | -5.957 |
| ss_cold | 7 | 100.8 | 0.338 | 30.08 | 28.48 | -110 | 70 | 158 | 60.2 | -5.957 |
| ff_hot | 7 | 100.4 | 0.303 | 29.59 | 28.86 | -107 | 98 | 244 | 56.5 | -5.956 |

The same runs at each code:

| Corner | Code | A | Ripple (dB) | 100 Hz (dB) | 10 kHz (dB) | THD (dBc) | DR (dB) | 1 kHz gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 98.6 | 0.303 | 29.84 | 28.69 | -111.1 | 58.27 | -5.9574 |
| tt | 7 | 101.9 | 0.303 | 29.85 | 28.68 | -111.2 | 58.27 | -5.9599 |
| tt | 8 | 105.3 | 0.303 | 29.86 | 28.66 | -110.6 | 58.27 | -5.9624 |
| ss_cold | 6 | 97.6 | 0.335 | 30.08 | 28.51 | -112.1 | 60.20 | -5.9571 |
| ss_cold | 7 | 100.8 | 0.337 | 30.09 | 28.50 | -112.0 | 60.20 | -5.9596 |
| ss_cold | 8 | 104.2 | 0.338 | 30.10 | 28.48 | -110.2 | 60.20 | -5.9621 |
| ff_hot | 6 | 97.1 | 0.303 | 29.59 | 28.89 | -107.5 | 56.55 | -5.9558 |
| ff_hot | 7 | 100.4 | 0.302 | 29.60 | 28.87 | -107.6 | 56.55 | -5.9584 |
| ff_hot | 8 | 103.8 | 0.302 | 29.61 | 28.86 | -107.4 | 56.55 | -5.9609 |

The crossings are in the model section of doc/corners.md, from the same commit.

## Resistive load on vout

vout is integrator 5's output, and that OTA's gain is set by its trim load to vcm. A resistor R from vout to vcm lowers the gain to A R / (R + Rout), where Rout is the OTA's output resistance with its trim load, read from Z(f) at 1 Hz. The model solves the ladder with that gain on integrator 5 alone and prints the largest change of the passband gain as vout_load_1meg_db and vout_load_10meg_db. At tt, code 7, Rout is 683 kohm, and 1 Mohm and 10 Mohm raise the passband gain by 0.030 and 0.0031 dB at most (`signoff sim signoff/empal.toml model --corner tt` at commit b3f20c8). The calibration does not see such a load.

Every binding row of the model is met with margin. The transistor filter bench gave -5.97 dB for the 1 kHz gain at tt in the CI run of 44f90d6 (README), so the model agrees within 0.02 dB (goal model_agreement_db, 0.5 dB).

The ripple is that of the LDI ladder (doc/ladder.md) plus the ratio error of the capacitor corner. With high capacitors (ss_cold) the larger dw adds relatively more to the small branch plates than to the integrating capacitors, and the ripple rises from 0.303 to 0.338 dB, 0.012 dB inside the ripple_stretch row. With low capacitors the ratios move the other way and the 100 Hz attenuation falls to 29.59 dB. The kit's MIM matching moves the ripple by 0.004 dB at worst (ss_cold), and a neighbouring trim code by 0.003 dB.

The distortion is far below the -60 dBc row, because the GOC integrators correct the OTA's finite gain to first order and its gain changes by only 0.4 to 0.6 % across vcm +- 0.35 V at tt (sim ota_codes tt), so its curvature acts at second order. Switch nonlinearity and the capacitors' voltage coefficient are not in the model. The transistor deck cannot check this figure, since its own accuracy floor lies near -50 dBc (doc/failures.md).

The dynamic range meets the 60 dB stretch row at ss_cold only, and misses it by 1.7 dB at tt and 3.5 dB at ff_hot. The OTAs set 85 % of the in-band output variance at tt and kT/C the rest. Each OTA's wideband thermal noise (about 40 nV/rtHz at 10 MHz) is sampled through a closed loop of bandwidth beta gm / (2 pi C_load), 55 to 188 uV rms a sample, and integrators 1, 4 and 5 pass it to vout with an rms gain of 0.5 to 0.8. OTA 4 in its hold phase, with beta = 0.85 on a 2.35 pF load, gives 31 % of the variance alone. A sample's variance goes as kT beta / C_load times the OTA's excess noise factor, whatever its gm, so lower noise would take a heavier load in the light phases, which costs settling time, or less noise from the folded cascode's current sources against its input pair. The row is a stretch row and gates nothing.
