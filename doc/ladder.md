# Ladder

EMPAL's filter is a two-phase leapfrog SC ladder of the doubly terminated third-order 0.25 dB Chebyshev lowpass, transformed to a bandpass from 300 to 3400 Hz at fs = 100 kHz. Odd integrators are Ki-89 GOC integrators and even ones Nagaraj-86 GOC integrators, and the capacitors carry the A0 = 100 corrections of Radev, Ivanov and Stanchev, "Right-Direct (BI) Type Wide Bandpass SC Ladder Filter with Compensation for Finite Amplifier Gain and Offset Voltage" (section 3, equations (4) to (7)). `empal/synthesis.py` derives every capacitor from the prototype, `cells/ladder.spice` holds the corrected values, and the model (`empal/netlist.py`) reads its capacitors and switch phases from that file, so the transistor ladder and the model cannot drift apart.

## Synthesis

We compute the g-values from the ripple (g1 = g3 = 1.3034, g2 = 1.1463, equal 1 ohm terminations). The band edges are prewarped with Omega = 2 fs tan(pi f / fs), which moves them to 300.01 and 3413.0 Hz, and the lowpass-to-bandpass transform gives the passive network:

- Rs into node 1, with a shunt tank C1, L1 on node 1;
- a series branch L2, C2 from node 1 to node 3;
- a shunt tank C3, L3 with RL on node 3.

It has three transmission zeros at DC (L1, C2, L3) and three at high frequency (C1, L2, C3). Its bilinear transform, the target of the design, gives 0.25 dB ripple, 29.9 dB at 100 Hz and 30.2 dB at 10 kHz.

The six state equations become LDI integrators with a gain of T/C or T/L a period. Their coupling graph is bipartite, so every coupling is a switched capacitor between an integrator taking charge in phase 2 and one taking charge in phase 1:

| Integrator | State | Type | Transfer phase | Termination |
|---|---|---|---|---|
| 1 | V1, node 1 voltage | Ki-89 | 2 | source, vin enters here |
| 2 | IL1 | Nagaraj-86 | 1 | |
| 3 | VC2, series capacitor voltage | Ki-89 | 2 | |
| 4 | I2, series branch current | Nagaraj-86 | 1 | |
| 5 | V3, node 3 voltage, vout | Ki-89 | 2 | load |
| 6 | IL3 | Nagaraj-86 | 1 | |

A negative coefficient is a direct branch (sampled in the target's transfer phase), a positive one a delayed branch. Each termination is a direct branch from the integrator's own output, and the integrator's C_int is reduced by half that damping capacitor, so the damping acts on the mean of two output samples (LDI termination).

The outputs are then scaled so that, with vout at 0.25 V peak (0.5 Vpp), every other integrator output peaks at 0.35 V between 100 Hz and 10 kHz. The input amplitude is held at the level that gives that vout peak, and each output's peak is taken over the whole band. Finally each summing node is scaled so that its smallest capacitor is 1 Cu (Cu = 0.5 pF).

## Capacitors

From `python3 -m empal.synthesis`, in Cu. A branch cXY takes charge into integrator X from integrator Y; `in` is vin and `d` the damping branch.

| Integrator | Capacitor | Design | Corrected (netlist) | Source, kind, sampled in |
|---|---|---|---|---|
| 1 | ci1 (C_h = ci1) | 6.1638 | 6.0545 | |
| | c12 | 1.7759 | 1.7759 | OTA 2, direct, phase 2 |
| | c14 | 1.1438 | 1.1438 | OTA 4, direct, phase 2 |
| | c1d | 1.0000 | 0.9995 | OTA 1, direct damping, phase 2 |
| | c1in | 1.0011 | 1.0011 | vin, delayed, phase 1 |
| 2 | ci2 (C_h = 1) | 65.9277 | 65.2551 | |
| | c21 | 1.0000 | 1.0000 | OTA 1, delayed, phase 2 |
| 3 | ci3 (C_h = ci3) | 56.4465 | 56.4465 | |
| | c34 | 1.0000 | 1.0000 | OTA 4, delayed, phase 1 |
| 4 | ci4 (C_h = 1) | 6.7031 | 6.5916 | |
| | c41 | 1.0000 | 1.0000 | OTA 1, delayed, phase 2 |
| | c43 | 1.5295 | 1.5446 | OTA 3, direct, phase 1 (Ki-89 hold phase) |
| | c45 | 1.0011 | 1.0110 | OTA 5, direct, phase 1 (Ki-89 hold phase) |
| 5 | ci5 (C_h = ci5) | 6.1885 | 6.0964 | |
| | c54 | 1.1471 | 1.1471 | OTA 4, delayed, phase 1 |
| | c56 | 1.0000 | 1.0000 | OTA 6, direct, phase 2 |
| | c5d | 1.0040 | 1.0037 | OTA 5, direct damping, phase 2 |
| 6 | ci6 (C_h = 1) | 36.9751 | 36.5892 | |
| | c65 | 1.0000 | 1.0000 | OTA 5, delayed, phase 2 |

The ladder holds 264.8 Cu before and 263.3 Cu after the corrections, counting every integrating, hold and branch capacitor, against a budget of 280 Cu. The largest ratio is 65 (ci2). The integrating capacitor of integrator 3 and its equal hold capacitor (28.2 pF each) are the largest load on one OTA, so the settling budget is judged there.

## Corrections for A0 = 100

The reference's formulas are applied to this network (`corrected` in `empal/synthesis.py`, formulas in `empal/corrections.py`):

- c43 and c45 sample Ki-89 outputs in their hold phase, where equation (4) gives (1 + 1/A)/(1 + 2/A) of the transfer-phase output, so they are scaled by (1 + 2/A0)/(1 + 1/A0) (equation (5)).
- ci2, ci4 and ci6 are reduced by their summing-node totals, C_h included (equation (7)).
- ci1, ci5 and the damping branches c1d, c5d take the precise-gain (POG) formulas of equation (6). The printed C21p and C22p carry a leading factor (C2 and C22) that does not reproduce the printed 1.251 and 0.9994, so it is taken as 1. `tests/test_ladder.py` checks both printed values.

Equation (7) is not applied to ci3. The reference does apply it to its third integrator, but in this network it raised the ripple at A = 92 to 108 from 0.30 to 0.32 dB (a development check with the model, not kept).

## Refinement

No refinement was applied, so the design values are exactly the synthesis above. With ideal amplifiers the LDI ladder ripples 0.290 dB against the target's 0.250 dB. The excess comes from the top of the band, where the ladder rises 0.04 dB above the doubly terminated maximum near 3 kHz, because an LDI reactance is the bilinear one times cos(pi f / fs). We fitted factors on the three resonant loops, the two couplings and the terminations to the bilinear target over the passband (least squares on the dB error, development scripts not kept). Fits that held the factors within 2 to 4 % left the ripple between 0.28 and 0.30 dB. Fits that matched the target within 0.01 dB moved single coefficients by 15 to 25 %, beyond the few percent we allow. Neither was worth a departure from the prototype's own values.

## Figures of the model

From `python3 -m empal.swing` (ideal capacitors, OTA gain as given, no offsets). "Design" is the netlist at its design values, "corrected" the netlist as written.

| Capacitors | OTA gain A | ripple 300-3400 Hz (dB) | gain at 1 kHz (dB) | attenuation at 100 Hz (dB) | attenuation at 10 kHz (dB) | 10 Hz to 100 Hz (dB) |
|---|---|---|---|---|---|---|
| design | inf | 0.290 | -6.02 | 29.9 | 28.7 | 60.9 |
| corrected | inf | 0.332 | -6.06 | 30.1 | 28.2 | 60.9 |
| corrected | 108 | 0.301 | -5.98 | 29.9 | 28.7 | 60.9 |
| corrected | 100 | 0.302 | -5.97 | 29.9 | 28.7 | 60.9 |
| corrected | 92 | 0.302 | -5.97 | 29.8 | 28.7 | 60.9 |

The passband gain is -6 dB, as expected of a doubly terminated ladder, so 0.5 Vpp at the output takes about 1 Vpp at the input. The lower skirt falls 60.9 dB from 10 to 100 Hz, the three zeros at DC. These are figures with ideal capacitors. The model bench adds capacitor mismatch and the OTA of each corner (doc/model.md).

Peak of every integrator output from 100 Hz to 10 kHz at 0.5 Vpp output, with the offset and switch-charge weights at A = 100 (same command):

| OTA | offset weight | switch-charge weight (mV per fC a cycle) | peak, design, ideal (mV) | at (Hz) | peak, corrected, A = 100 (mV) |
|---|---|---|---|---|---|
| 1 | 0.0000 | 0.00 | 350 | 4065 | 347 |
| 2 | 0.0000 | 0.00 | 350 | 222 | 348 |
| 3 | 0.0000 | 0.00 | 350 | 267 | 348 |
| 4 | 0.0000 | 0.00 | 350 | 3498 | 348 |
| 5 | 0.0000 | 0.00 | 250 | 3046 | 250 |
| 6 | -0.0099 | 2.00 | 350 | 286 | 351 |

Every output stays inside the vcm +- 0.35 V budget. At DC integrator 6 integrates vout, so in steady state vout is whatever cancels the charge entering node 6, and charge or offset at any other node leaves vout unchanged. A charge of 1 fC a cycle into node 6 moves vout by 1 fC over c65, 2.0 mV. The switch-charge weights are taken at the start of each transfer phase (`charge_weights` in `empal/ladder.py`), and `empal/charge_post.py` applies them to the charges that the switch_charge bench measures.

## Integrators

Every integrator uses one GOC core. In the hold phase C_int sits between the OTA's inverting input x and its output, so the output is held, while the summing node y is reset to vcm and C_h (between x and y) stores the OTA's input error. In the transfer phase C_int moves to y, and y settles at the change of the input error with the offset cancelled. This is the Nagaraj-86 integrator (`cells/nagaraj86.spice`, C_h = 1 Cu).

The Ki-89 integrator (`cells/ki89.spice`) is the same core with C_h equal to C_int. In the hold phase C_int then sits in series with C_h from x to the reset summing node, and charge conservation gives the held output as (1 + 1/A)/(1 + 2/A) of the transfer-phase output. That is the property of the Ki-89 integrator that the reference uses (its equation (4)), and it is what the corrections of c43 and c45 rest on. The switch set of the Ki-Temes letter itself was not available, so this core reproduces that property and not the published circuit. Because its C_h is as large as C_int, the ki89 cell also resets y through a ladder tgate beside the core's minimum switch, so the hold phase settles in time (doc/failures.md).

## Deviations from the reference architecture

- The ladder is the leapfrog member of the reference's family of decompositions, not the right-direct (BI) member. The right-direct form of this prototype puts the series capacitor C2 as a split loop pair on integrators 3 and 5, 95 % of their integrating capacitors, and both take charge in phase 2. Their OTAs then close one capacitive loop whose slow mode cannot settle in a phase. A check of that form with the project's charge model (its script was not kept) gave a slow mode of 10.7 us at ss_cold, 0.87 dB of ripple at A = 92 after correction and about 490 Cu.
- There is no unswitched capacitive loop, so there is no loop capacitor to split. The split-capacitor correction (5) applies instead to the branches that sample a Ki-89 output in its hold phase (c43, c45).
- The load termination is on the fifth integrator, not the sixth. The prototype is of odd order, so both end nodes are shunt tanks whose voltages sit on integrators of one parity. With the source on the first the load falls on the fifth, as in the reference. A damped even integrator would put a resistor in series with L3 and drop one zero at DC.

## Reference ladder as a test case

The reference's own ladder (its tables 1 and 2) has a single transmission zero at DC and attenuates only 3.5 dB at 100 Hz, so it cannot meet the specification. It is kept as a test input of the model in `tests/cases/reference_ladder.spice`. The model's network was rebuilt from the reference's DC offset equations of section 2, and `tests/test_ladder.py` checks it against the published figures: the conventional weights of equation (3), the GOC weights of equation (8), the corrections C'7 = 3.469, C2p = 9.166, C21p = 1.251, C22p = 0.9994 and C4p = 9.691, the passband edges, and the switch-charge weights (42.8 and -26.5 mV per fC on integrators 2 and 4). The misses stay in the suite as strict expected failures and in `signoff/pending`:

- the fifth conventional weight gives 0.406 against a printed -30.406, whose text is garbled in the copy we have;
- the third and fifth GOC weights give 0.0084 against 0.008 and -0.0014 against -0.0012;
- the table-1 network ripples 0.36 dB, not the 0.25 dB of the prototype.
