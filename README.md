# EMPAL

EMPAL is hard IP for the voice-band interface of a telephony codec on SKY130: a self-calibrating sixth-order switched-capacitor bandpass filter that passes 300 to 3400 Hz at a 100 kHz clock from one 1.7 to 1.9 V supply. It is a two-phase leapfrog of the doubly terminated third-order 0.25 dB Chebyshev bandpass, built from the gain- and offset-compensated (GOC) integrators of Radev, Ivanov and Stanchev, "Right-Direct (BI) Type Wide Bandpass SC Ladder Filter with Compensation for Finite Amplifier Gain and Offset Voltage" (sections 2 and 3): Ki-89 integrators at the odd positions and Nagaraj-86 integrators at the even ones. Each simple folded-cascode OTA gets a gain of about 100 from a trimmed res_high_po load, and a start-up calibration sets the trim of all seven OTAs against a capacitor ratio, so the A0 = 100 capacitor corrections hold over corners.

## Block diagram

```
 clk, rst_n --> nonoverlap --> p1, p1d, p2, p2d (and complements) to every switch
                    |
                    v
               trim_search (RTL) <-- strongarm <-- preamp <-- replica ota + 1 Cu : 101 Cu divider
                    |                                               ^ vref, vcm
                    +-- trim[3:0] to the trim_load of all seven OTAs

 vin --> KI1 (V1) <--> NG2 (IL1)
           ^
           +----> NG4 (I2) <--> KI3 (VC2)
                     ^
                     +----> KI5 (V3) <--> NG6 (IL3)      vout = output of KI5 (load termination)

 bias (constant-gm with start-up) --> vbn, vbp, vcn, vcp to the seven OTAs and the preamp
```

Every coupling is a switched capacitor between a Ki-89 integrator (KI, charge taken in phase 2) and a Nagaraj-86 integrator (NG, phase 1). Each integrator has its own OTA, trimmed load, switch set and capacitors, and the Ki-89 cell is the Nagaraj-86 core with its hold capacitor equal to its integrating capacitor. The ladder, its synthesis and its corrections are in `doc/ladder.md`. The reference paper's own ladder has a single transmission zero at DC and attenuates only 3.5 dB at 100 Hz, so it is kept as a test case of the model (`tests/cases/`) and is not the product.

## Results

Figures come from the schematic (transistor netlists with junction areas and estimated wire loads) or from the model (Python, ideal capacitors). The OTA, bias, trim_load and ng_switches are now drawn, and `signoff/empal.toml` simulates their extracted netlists, but the table below was made before that on the schematic. The drawn core, its checks and its extracted phase margin are in `doc/layout.md`. Each figure names the command that made it; `signoff sim signoff/empal.toml BENCH --corner C` is written as `sim BENCH C`.

The table below is from the CI run of the reference ladder, before the product ladder and the drawn core. The product ladder's clean-clone CI run of 2026-12-23 (commit 463acb6, drawn cells extracted) gave tone_error_tt +0.02 dB, tone_error met at every corner (at most 0.039 dB at ss_cold), power 0.60 mW at tt, ota_gain met at every corner, phase margin 64.1 deg or more and bias start-up 16.1 us or less. In that run ota_gain_mismatch missed (92.9 to 114.5 over 10 samples) and the planted start-up fault was not caught; both stand in `signoff/pending`, and the table is not yet renewed.

The transistor figures are from `signoff run signoff/empal.toml` in the CI run of 2026-12-23 on a clean clone (schematic). The model figures are from `python3 -m empal.swing` (ideal-capacitor model at A = 100), which is not yet the model bench of the specification, so its rows stay open.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| tone_error_tt, tone_error: last-period amplitude against the ideal ladder (dB) | -1 to 1 | -0.30 | -0.41 | -0.14 | schematic |
| gain_1k_transistor: 1 kHz gain (dB) | stretch | -6.73 | -6.80 | -6.59 | schematic |
| power (mW) | 0.9 at tt | 0.60 | 0.40 | 0.88 | schematic |
| ota_gain: filter OTA at the chosen code | 92 to 108 | 100.0 | 100.5 | 100.0 | schematic |
| ota_gain_mismatch: 10 samples at tt | 92 to 108 | 93.8 to 101.0 | | | schematic |
| cal_cycles: reset release to cal_done | 40 | 17 | 17 | 17 | schematic |
| ota_phase_margin (deg) | 60 or more | 65.4 | 65.1 | 64.8 | schematic |
| bias_startup (us) | 20 | 13.6 | 15.8 | 12.3 | schematic |
| switch_charge_offset, project row (mV) | -15 to 15 | 5.1 | 4.2 | 6.0 | schematic and model |
| ota_gain_ramp, project row: rst_n released at the end of the supply ramp | 92 to 108 | 100.3 | 101.0 | 99.5 | schematic |
| ripple, 300 to 3400 Hz (dB) | 0.5 | 0.354 | | | model, not signed off |
| atten_100 (dB) | 26 or more | 3.5 | | | model, not met |
| atten_10k (dB) | 26 or more | 47.7 | | | model, not signed off |
| thd, output_offset, dynamic_range | | not built | | | |

The reference ladder has a single transmission zero at DC, so its lower skirt attenuates only 3.5 dB at 100 Hz and cannot meet atten_100. Block figures are in `doc/blocks.md`, the ladder in `doc/ladder.md`, the design review in `doc/design_review.rst` and the design failures in `doc/failures.md`.

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending`, which CI prints. Because of them the sign-off ends in SIGNOFF OPEN, so EMPAL is not signed off yet.

## Deviations from the specification

- The load termination is on the fifth integrator (a Ki-89), not the sixth. The prototype is of odd order, so both end tanks sit on integrators of one parity, and a damped sixth integrator would drop a transmission zero at DC. vout is the output of integrator 5, valid at the end of phase 2.
- The ladder is the leapfrog member of the reference's family of decompositions, not the right-direct (BI) member. The right-direct form of this prototype closes a capacitive loop between two OTAs that take charge in the same phase, which cannot settle in a phase and ripples 0.87 dB at A = 92.
- There is no unswitched loop capacitor to split. The split-capacitor correction applies instead to the branches that sample a Ki-89 output in its hold phase.
- The switch set of the Ki-Temes Ki-89 circuit was not available. The ki89 cell reproduces the property the reference uses (its equation (4)), and the ki89 bench shows it on transistors.

## Use

Two commands cover the work:

```
make sim CORNER=tt TEMP=27    # the whole filter on transistors: reset, calibration, 2 ms of a 1 kHz tone
make layout                   # draws the four core cells in Magic, matches them to their schematics and extracts them
make crossings                # writes the configuration with the passive crossings, for the runs of doc/corners.md
make check                    # builds the logic and the layout, runs the tests and signoff run on each configuration
```

`make sim` also takes `CORNER=ss` (ss_cold) and `CORNER=ff` (ff_hot). `.ci/run` installs what the checks use and runs `make check`.

One whole-filter run (reset, calibration and 2 ms of tone, 2.26 ms in all) takes 41.3 min at tt and 38.4 min at ss_cold on one thread, with the drawn cells extracted and the two runs alone on the machine (`sim filter tt` and `sim filter ss_cold` with `/usr/bin/time`, 2026-12-23, commit 7295d3c). That is 62,613 and 59,156 accepted time points, against 107,517 for the first deck, and it misses the 12 min aimed for (signoff/pending). Device evaluation takes 78 % of the time. The XSPICE bridges and d_cosim roughly quadruple the time points, and `xtrtol=7` wins back part of that.

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine image. It runs the benches at the corners of `signoff/empal.limits.toml` and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic with the SKY130 kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (`requirements.txt`).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | trim_search.sv, the calibration search and sequencer |
| benches/ | ngspice decks, one per bench of `signoff/empal.toml` |
| empal/ | the ladder model, the post scripts and their measurements |
| tests/ | tests of the model and the measurements |
| layout/ | Magic Tcl scripts of the drawn cells and the script of doc/core_layout.png |
| doc/ | ladder notes, design review, design failures, block figures, layout notes |
| signoff/ | the configuration, the locked limits and the pending list |
