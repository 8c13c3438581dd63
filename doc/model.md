# Error-and-noise model

The model bench (`python3 -m empal.model`, run by `make model` or by `signoff run` at each corner) predicts the filter's response, distortion and noise from the product ladder's charge equations, with the OTA taken from transistor runs at the same corner. It reads the capacitors and switch phases from `cells/ladder.spice`, so a change in the ladder netlist moves the model's figures.

## Block runs

One ngspice deck (`benches/model_ota.sp`, with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`) holds the bias, one OTA with its trim_load, and the integrator's 1.3 pF compensation capacitor with the 30 fF wire estimate. The drawn OTA, bias and trim_load are simulated from their extracted layouts. The deck:

- takes the trim code by the search's own rule, with this OTA as the replica. The bits are tried MSB first, and a bit is kept while the gain over the 0.25 V calibration step is below the divider's 102. The preamp and StrongARM are not simulated here. The codes agree with the transistor search of the cal bench at the three corners (7, 8 and 7);
- measures the DC gain at that code (AC at 10 Hz, output at vcm) and the systematic input offset;
- sweeps the output over vcm +- 0.5 V in 10 mV steps and records the input difference that holds it (the transfer curve);
- finds the unity-gain frequency of the loop-broken OTA with its load;
- runs `.noise` from 1 Hz to 1 GHz for the input-referred spectrum. KLU is not used.

The deck takes about 4 s at each corner.

## Charge equations

`empal/ladder.py` writes the ladder as a two-phase network (`empal/scnet.py`). Each phase's connected nodes form a group, and charge is conserved on every group that no source or OTA drives, which gives E w(n) = F w(n-1) + g vin(n) for the group voltages w of both phases of period n. Each OTA adds the row e(V) = v+ - v-, where e is its input error at output V. With a linear OTA e(V) = V/A.

The model takes e(V) from the transfer curve. A seventh-order polynomial is fitted to the sweep, its slope at vcm sets A, and the rest (curvature and systematic offset) is the remainder r(V). Beyond the swept range the remainder continues straight. The time-domain runs solve E w + r(w) = F w(n-1) + g vin(n) by Newton's method on the twelve OTA output voltages of each period. The model refuses a ladder whose period-to-period update has a pole on or outside the unit circle.

Six OTA input offsets are drawn with a fixed seed from the sigma that the offset bench measures (doc/offset.md) and enter the OTA rows of both phases.

## Figures

| Figure | How it is taken |
|---|---|
| ripple_db | largest minus smallest gain from 300 to 3400 Hz, at the corner's A, worst of 100 capacitor draws |
| atten_100_db, atten_10k_db | gain at 1 kHz less the gain at 100 Hz and at 10 kHz, least of the same draws |
| thd_dbc | 1 kHz at 0.5 Vpp output, after 30 tone periods, from the 2nd to the 5th harmonic of the last 10 periods |
| dr_db | 0.5 Vpp sine (177 mV rms) over the in-band output noise |
| gain_1k_db | last-period amplitude of the filter bench's 2 ms, 200 mVpp tone from rest, against the input's, with the same fit as the filter bench |

The `_nominal_db` figures are those of the capacitors at their netlist values. The THD run also simulates the linear ladder on the same input samples and fits the harmonics to the difference, so the start-up transient of the 268 Hz pole pair, which still shows harmonics at about -50 dBc after 2 ms (doc/failures.md), cancels. The fit's test is a known cubic, whose third harmonic it must return exactly.

### Capacitor mismatch

The kit's statistical model of sky130_fd_pr__cap_mim_m3_1 scales the area capacitance by 1 + N(0, 1) 4.7e-3 um / sqrt(wc lc), where wc and lc are the drawn sides plus 0.15 um (parameters sw_mm_cmim, "MIM capacitor Ca CBCM data", and sw_cap_mim_dw). Every integrating, hold and branch capacitor gets its own draw at its own plate size, so a unit capacitor of 0.5 pF has a sigma of 0.030 % and the 28 pF C_int of integrator 3 one of 0.004 %. The 100 draws use a fixed seed.

### Noise

ngspice has no periodic noise analysis, so the noise is an estimate and the bench says so:

- kT/C: each branch capacitor leaves 2kT/C a period (sampling and transfer), and each hold capacitor kT/C (its reset), entered as charge on the integrator's summing node at its transfer phase.
- OTA: the input-referred spectrum, weighted by a single pole at the unity-gain frequency, integrated to one sample's variance. The sample enters the OTA's row in each phase independently, so the offset storage of the GOC integrators does not cancel it.

The output noise density is the sum over all sources of their variance times |H(f)|^2 times 2/fs, with H from the same charge equations, integrated from 300 to 3400 Hz.

## Results

From `signoff sim signoff/empal.toml model --corner C` at commit 29a7306, with the drawn cells extracted, the 1.3 pF compensation capacitor and the tail and bias resized for gain matching:

| Corner | Code | A | Ripple (dB) | 100 Hz (dB) | 10 kHz (dB) | THD (dBc) | kT/C noise (uV) | OTA noise (uV) | DR (dB) | 1 kHz gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 101.9 | 0.303 | 29.85 | 28.68 | -111 | 85 | 424 | 52.2 | -5.960 |
| ss_cold | 7 | 100.8 | 0.303 | 29.85 | 28.68 | -112 | 75 | 341 | 54.1 | -5.959 |
| ff_hot | 7 | 100.4 | 0.303 | 29.84 | 28.69 | -108 | 92 | 513 | 50.6 | -5.959 |

Before the resize for matching (commit 7498558) the OTA noise was 452, 371 and 543 uV and the dynamic range 51.7, 53.4 and 50.1 dB; the drop of 6 % in OTA noise was not traced to a device. With the first 1 pF capacitor (commit db7a242) the OTA noise was 527, 435 and 630 uV and the dynamic range 50.4, 52.1 and 48.9 dB, and the other figures moved by 0.01 dB or less. The crossings of doc/corners.md are in its model section, from the 1 pF runs.

Every binding row of the model is met with margin. The transistor filter bench gives -5.98 dB for the 1 kHz gain at tt, so the model agrees within 0.03 dB (goal model_agreement_db, 0.5 dB).

The ripple is that of the LDI ladder (doc/ladder.md), and the kit's MIM matching moves it by 0.0015 dB at worst. The distortion is far below the -60 dBc row, because the GOC integrators correct the OTA's finite gain to first order and its gain changes by only 0.4 to 0.6 % across vcm +- 0.35 V at tt (sim ota_codes tt), so its curvature acts at second order. Switch nonlinearity and the capacitors' voltage coefficient are not in the model. The transistor deck cannot check this figure, since its own accuracy floor lies near -50 dBc (doc/failures.md).

The dynamic range misses the 60 dB stretch row by 6 to 9.5 dB. The OTA noise dominates, because each OTA samples its 41 nV/rtHz white noise over its whole unity-gain bandwidth (13 to 20 MHz with the 1.3 pF compensation capacitor). That gives 224 to 329 uV rms a sample, against 91 uV of kT/C for a unit capacitor. A 10 dB gain would need the OTA's sampled noise lowered about three times, with more compensation capacitance or a lower gm-to-load bandwidth, which costs settling time. The row is a stretch row and gates nothing.
