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

## Start-up and output timing

rst_n must stay low until vdd is inside 1.7 to 1.9 V with the clock running. The search begins nine clock cycles after rst_n rises and raises cal_done after the 17th, and a later low pulse on rst_n recalibrates. A reset released while the supply is still ramping is outside this rule, because the search then compares on a low supply and can keep a code far from the right one (`doc/corners.md`, "Start-up with a slow supply").

vout is a sampled output, read at the end of phase 2 (clk low). It kicks at every clock edge and is valid late in phase 2, and its glitch and valid window at each corner are in the datasheet's pin table and in `doc/blocks.md`.

## Results

The figures are from `signoff run signoff/empal.toml` and `signoff run signoff/empal_core.toml` in the CI run of 2026-12-25 on a clean clone of commit 06dbac4, alone on eight cores with `make sim CORNER=ss TEMP=-40` beside it. It took about 117 min (the empal specification rows 109 min, of which the 30 offset samples took about 45 min) and ended SIGNOFF PASS for both configurations. The rows power and gain_1k_transistor are judged at tt only; their ss_cold and ff_hot figures are from the filter runs of the same sign-off at those corners. In these runs the OTA, bias, trim_load and ng_switches are simulated from their extracted layouts (capacitance only) and every other cell from its schematic, which the Source column gives as "extracted core". "Model" rows come from the error-and-noise model (`doc/model.md`), fitted to OTA runs at each corner. `doc/datasheet.md` holds every row of the same run, written by `make datasheet` in the same clone after its CI, with the supply rejection, vout load and clipping runs made there (`doc/corners.md`). Block figures are in `doc/blocks.md`, the drawn core in `doc/layout.md`, the crossings, mismatch and overload runs in `doc/corners.md`, the ladder in `doc/ladder.md`, the offset in `doc/offset.md`, the logic and its flow in `doc/logic.md`, the design review in `doc/design_review.rst` and the design failures in `doc/failures.md`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| tone_error_tt, tone_error: last-period amplitude against the ideal ladder (dB) | -1 to 1 | +0.057 | -0.027 | +0.096 | extracted core |
| gain_1k_transistor: 1 kHz gain (dB) | stretch | -5.93 | -6.02 | -5.89 | extracted core |
| power (mW) | 0.9 at tt | 0.59 | 0.40 | 0.87 | extracted core |
| ripple, 300 to 3400 Hz (dB) | 0.5 | 0.303 | 0.338 | 0.303 | model |
| atten_100 (dB) | 26 or more | 29.84 | 30.08 | 29.59 | model |
| atten_10k (dB) | 26 or more | 28.66 | 28.48 | 28.86 | model |
| thd, 1 kHz at 0.5 Vpp output (dBc) | -60 | -111 | -110 | -107 | model |
| dynamic_range (dB) | 60, stretch | 58.3 | 60.2 | 56.5 | model, missed at tt and ff_hot |
| gain_1k_model (dB) | stretch | -5.96 | | | model |
| output_offset, mean +- 3 sigma of 30 samples (mV) | -15 to 15 | -0.67 to 0.41 | | | extracted core under mismatch with the switch charge simulated |
| ota_gain: filter OTA at the chosen code | 92 to 108 | 98.6 | 100.7 | 100.4 | extracted core |
| ota_gain_mismatch: 10 samples at tt | 92 to 108 | 98.0 to 102.0 | | | extracted core |
| cal_cycles: reset release to cal_done | 40 | 17 | 17 | 17 | extracted core |
| ota_phase_margin: lowest of the six integrators' own hold and transfer loops (deg) | 60 or more | 73.8 | 64.8 | 74.3 | extracted core |
| core_phase_margin, empal_core, the same loops (deg) | 60 or more | 73.8 | 64.8 | 74.3 | extracted core |
| bias_startup (us) | 20 | 10.2 | 11.2 | 8.6 | extracted core |
| logic_failures, logic_reset_unknowns | 0 | 0, 0 | | | RTL in Icarus |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | 0 or more, 0 | 3997.8, 0.103, 0 | | | routed trim_search, slow and fast corners |
| switch_charge_offset, project row (mV) | -15 to 15 | -0.09 | -1.79 | 1.56 | extracted core and model |
| ota_gain_ramp, project row | 92 to 108 | 98.7 | 100.9 | 100.4 | extracted core |
| ota_gain_slow_ramp, cal_cycles_slow_ramp, project rows: rst_n released at the end of a 1 ms supply ramp | 92 to 108, 40 | 98.7, 17 | 101.0, 17 | 100.5, 17 | extracted core |
| ota_gain_restart, project row | 92 to 108 | 98.7 | 100.9 | 100.4 | extracted core |
| ki89_ratio, project row (%) | -0.1 to 0.1 | -0.0060 | -0.0050 | -0.0067 | extracted core |
| integrator_settling, project row (us) | 4 | 2.01 | 2.50 | 1.64 | extracted core |
| cal_sign_high_hot, project row: decisions 'high' at 1111, 85 C | 3 | 3 | 3 | 3 | extracted core |
| ota_phase_margin_cold, core_phase_margin_cold, project rows: ff_hot at -40 C (deg) | 62 or more | | | 72.2, 72.2 | extracted core |
| ota_gain_sigma, project row: sigma over mean of the gain at code 7, 30 samples | 0.012 | 0.0082 | | | extracted core |
| bias_state_mismatch, project row: branch current after start-up over the DC solution's, 10 samples | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted core |

The model's 1 kHz gain lies 0.023 dB from the transistor filter's at tt (goal model_agreement_db, 0.5 dB). The stretch row dynamic_range is missed at tt and ff_hot, because the OTAs' wideband noise, sampled through each integrator's closed loop in both phases, sets about 85 % of the in-band output variance (`doc/model.md`). Four planted faults, each a patch applied to a copy by `signoff run`, are caught in the same run: a halved damping capacitor (row ripple), an inverted decision sense in trim_search (row logic_failures), the bias start-up injector's gate tied to the wrong node (row bias_startup), and a ci-to-vcm short in the drawn ng_switches (LVS of empal_core).

Rows that are not met, and the project's own open items, are listed in `signoff/pending`, which CI prints. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

## Deviations from the specification

- The load termination is on the fifth integrator (a Ki-89), not the sixth. The prototype is of odd order, so both end tanks sit on integrators of one parity, and a damped sixth integrator would drop a transmission zero at DC. vout is the output of integrator 5, valid at the end of phase 2.
- The ladder is the leapfrog member of the reference's family of decompositions, not the right-direct (BI) member. The right-direct form of this prototype closes a capacitive loop between two OTAs that take charge in the same phase, which cannot settle in a phase and ripples 0.87 dB at A = 92.
- There is no unswitched loop capacitor to split. The split-capacitor correction applies instead to the branches that sample a Ki-89 output in its hold phase.
- The switch set of the Ki-Temes Ki-89 circuit was not available. The ki89 cell reproduces the property the reference uses (its equation (4)), and the ki89 bench shows it on transistors.

## Use

These commands cover the work, and `make help` lists them:

```
make sim CORNER=ss TEMP=-40   # the whole filter on transistors: reset, calibration, 2 ms of a 1 kHz tone
make model CORNER=tt          # the error-and-noise model at one corner, from OTA runs at that corner (about 2 min)
make overload CORNER=tt       # the whole filter with a 1 Vpp burst of 0.5 ms before the tone (doc/corners.md)
make overload CORNER=tt AMPLITUDE=0.8 FREQ=4000   # a burst that clips integrator 1, for the clipping level
make psrr                     # the whole filter at tt with vin at vcm and a 10 mV, 1 kHz tone on vdd
make output_load              # integrator 5 settling with the capacitance on vout stepped, at three corners
make layout                   # draws the four core cells in Magic, runs DRC and LVS through signoff and extracts them
make crossings                # writes the configuration with the passive crossings, for the runs of doc/corners.md
make check                    # builds the logic and the layout, runs the tests and signoff run on each configuration
make datasheet                # writes doc/datasheet.md and its plots from the runs above and the sign-off
```

`make sim`, `make model` and `make overload` take `CORNER=tt`, `CORNER=ss` (ss_cold) or `CORNER=ff` (ff_hot), and `TEMP` in degrees C in place of the corner's own temperature. With no arguments they run tt at 27 C. `make sim` builds the logic and the drawn cells first and writes its run to build/sim/, where `signoff run` does not empty it. `make datasheet` makes each run it reads where it is missing: `signoff run` on each configuration, the supply rejection, vout load and two clipping runs (the sign-off of both configurations took about 117 min on eight cores in the CI run of 06dbac4, and the supply rejection and clipping runs are whole-filter runs of 10.9 to 12.3 min each on one thread alone, as below, which `make -j4 datasheet` runs side by side). `.ci/run` installs what the checks use, runs `make check`, and runs `make sim CORNER=ss TEMP=-40` beside it.

One whole-filter run (reset, calibration and 2 ms of tone, 2.26 ms in all) takes 10.9 min at tt, 11.2 min at ss_cold and 12.3 min at ff_hot on one thread (10.7, 11.0 and 12.2 min of analysis), with the drawn cells extracted and each run alone on the machine (`signoff sim signoff/empal.toml filter --corner CORNER` under `/usr/bin/time -v`, 2026-12-23, commit 7e04e49). That is 19,777, 20,812 and 19,689 accepted time points, against 62,613 at tt (41.3 min) with the Gear deck of commit 7295d3c and 107,517 for the first deck. The bench uses trapezoidal integration with `xtrtol=25`, and its breakpoint sources run through the 18 cycles of the search only. Against the Gear deck the tone error moved from +0.024 to +0.013 dB at tt, from +0.024 to -0.032 dB at ss_cold and from +0.014 to +0.023 dB at ff_hot (CI run of 8c47561 against the runs above). The settings tried and their tone errors are in `doc/failures.md` ("Whole-filter run time").

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine image. It runs the benches at the corners of `signoff/empal.limits.toml` and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic with the SKY130 kit under $PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (the flow bench), and Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | trim_search.sv, the calibration search and sequencer; rtl/tb/ its self-checking bench and reset test |
| flow/ | the OpenROAD flow of trim_search on sky130hd, with its constraints and timing script |
| benches/ | ngspice decks, one per bench of `signoff/empal.toml` |
| empal/ | the ladder model, the error-and-noise model, the offset bench, the post scripts and the datasheet generator |
| tests/ | tests of the models and the measurements; tests/cases/ the reference ladder, tests/faults/ the planted faults |
| layout/ | Magic Tcl scripts of the drawn cells and the script of doc/core_layout.png |
| doc/ | datasheet, ladder notes, model, offset, logic, block figures, crossings, layout notes, design review, design failures |
| signoff/ | the configurations, the locked limits and the pending list |
