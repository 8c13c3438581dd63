# Design failures

Each note gives what failed, its cause and the fix. Figures name the bench that made them.

## Switch charge on the integrating capacitor

The first ng_switches used one transmission gate size (nfet_01v8_lvt 9/0.15 with pfet_01v8_lvt 3.85/0.35) for every switch. An isolated OTA-4 integrator with zero input then drifted by 10.2 mV a cycle at tt, that is 128 fC a cycle on its 12.6 pF integrating capacitor, and the first whole-filter run showed vout drifting by about 90 mV during the tone, which moved the last-period amplitude fit by about 2 dB.

The cause is that every charge released onto ci, y or x ends up on C_int, and the ladder turns a constant charge a cycle into an output offset of tens of millivolts per femtocoulomb. The switches that touch ci, x and y carry little current, because those nodes sit near vcm. We made ci-x, y-vcm and the reset switch minimum size and kept ci-y wider, so that its charge of the other sign cancels theirs. In that isolated integrator the residual went from 128 fC to 0.94 fC a cycle with all four at minimum and to -0.17 fC with ci-y at w = 3.8 um (a development copy of the integrator deck at tt, not kept). A ci-y width of 3.4 um, chosen from those two points, still left about 0.9 fC a cycle in each of the six ladder integrators, whose summing nodes carry less capacitance than the isolated one, and 47.7 mV of output offset through the charge equations (sim switch_charge tt). At 1 um the six integrators leave -0.23 to 0.07 fC at tt and the offset is 5.1 mV (sim switch_charge tt), 4.2 mV at ss_cold and 6.0 mV at ff_hot.

## Capacitor plates and the kit's MIM formula

The first ladder netlist sized each MIM plate as sqrt(C / 2 fF/um2) less 0.15 um. A later netlist solved the plates for an area term, a perimeter term of 0.19 fF/um and an edge loss of 0.025 um a side, read from a MIM model that the sign-off does not load. The kit library that every bench loads (libs.tech/combined) gives sky130_fd_pr__cap_mim_m3_1 as ca (w + dw)(l + dw) with no perimeter term, dw = 0.15 um at tt, 0.245 um with high and 0.055 um with low capacitors, so the solved plates were 0.12 % off in ratio at tt, and the model, which took every ratio at its nominal value, missed about 1 % between a unit and an integrating capacitor at the capacitor corners. Every plate in cells/ is now sized from the kit's formula at tt (.param cmim=2e-15 dw=0.15 in the ladder and the integrator), and the unit of the calibration divider is 15.66 um for 0.5 pF.

## Output sample one period early

The filter post script kept every phase-2 sample after the tone start. The phase 2 that ends at the tone's first clock edge belongs to the cycle before, so the transistor record was one sample ahead of the ideal-ladder record. The script now keeps phase-2 samples from one clock period after the tone start.

## Measures on deck parameters in a control block

The first filter deck measured power with `meas ... from={tone_start+1e-3}` inside `.control`, where deck parameters are not defined, so the measure failed. Power, the trim code and the end of calibration are now taken by the post script from the written waveforms.

## Phase margin at the lightest load

The stability bench first loaded the OTA with 1.5 pF. In the hold phase of a Nagaraj-86 integrator the output sees only C_int in series with C_h (about 0.5 pF) at a feedback factor near 1, and there the OTA has 46.7 deg at ff_hot (0.5 pF, unity feedback). Each integrator now has a 1 pF MIM compensation capacitor on its output, and the bench loads the OTA with that capacitor and the 30 fF wire estimate alone, which gives 64.8 deg at ff_hot (sim stability ff_hot). The capacitor was raised to 1.3 pF later (below).

## Trim switches at ss_cold

The first trim_load shorted its segments with a regular PMOS beside an LVT NMOS. Near vcm at ss_cold the PMOS is off and the NMOS turns off just above vcm, so the gain at vcm + 0.35 V rose by 4.2 % and the chord error reached 0.56 %. Every trim switch is now an nfet_01v8_lvt 8/0.15 beside a pfet_01v8_lvt 16/0.35, and the chord error is 0.14 % at ss_cold (sim ota_codes ss_cold; the first figures came from development copies of that deck).

## Cascode headroom at ff, 85 C, 1.7 V

The PMOS cascode kept only 61 mV above saturation at vcm + 0.35 V, so the incremental gain fell by 4.3 % there. A wider vcp diode in the bias (W 1.5 um) raised the fold node by 20 to 40 mV, and the drop is now 1.9 % (sim ota_codes ff_hot with vdd 1.7 V and vcm 0.85 V given by --at).

## Start-up

With trapezoidal integration the bias current rang from step to step after settling, which the bench read as a 22.3 us settling time at ss_cold. The start-up bench now uses Gear integration and reads 15.8 us (sim startup ss_cold). A stronger start-up injector (LVT, W 3 um) was tried and left ss_cold locked at 1.8 uA a branch, because the sense device could not pull its node low with the core at 0.56 V, so the first injector was kept.

## Comparator latches and the decision edge

In the calibration bench the StrongARM and its SR latch flipped without any input change about 12 ns after clock edges. Long time steps across the phase edges inside nonoverlap were rejected, and no source put a breakpoint there. The benches that run the comparator now carry sources that only place breakpoints during the 40 ns after each clock edge, and use Gear integration. The StrongARM also resolves within a nanosecond of the rising clock edge, where the first RTL sampled its output, and the search took wrong bits (code 5, gain 93.8, development copy of the cal deck at tt). trim_search now samples the decision on the falling edge and uses it on the next rising edge. A shorter strobe window, from the end of phase 2 to the end of p2d, was tried and left the SR latch too little time for 25 mV inputs, so it was reverted.

## Replica gain read through a shared vcm

The first cal bench fed the measured filter OTA and the replica from one 100 ohm vcm resistor. The OTA's load current moved vcm by about as much as the 0.12 mV input step, and the replica read a gain of 197 (development copy of the cal deck at tt). The measured OTA now has its own vcm resistor, and gains are taken as the change of (out - vcm) over that of (vcm - x).

## Run time with XSPICE

With the XSPICE bridges and d_cosim in the deck, a whole-filter run took 9 min for 0.6 ms at tt (a development copy of the filter deck that stops 0.2 ms into the tone), because XSPICE sets the truncation tolerance trtol to 1 without saying so and the run then takes about four times the time points. The benches that hold XSPICE set `xtrtol=7`, and the filter bench 25 (below).

## Integrator settling deck

The step-settling deck of one integrator (the OTA-4 integrator with its real switches and capacitors) needed reltol 1e-5 to resolve 0.01 % of its 6 mV step. With the small switches and eight other simulations sharing the machine it had not finished after 20 min at tt (sim integrator tt), so it was dropped rather than kept as a bench that cannot run in CI. The settling bench that replaced it takes the time from the closed-loop poles of an AC fit instead (below).

## Gate contacts of short multi-finger devices

The first trim_load drew each NMOS segment switch (nfet_01v8_lvt 8/0.15) as two 4 um fingers and tied their gates on the lower contact strips. LVS found eight NMOS switches against four, each pair with one gate unconnected (`signoff run signoff/empal_core.toml --only drc,lvs`). The kit's generator contacts the gates of short multi-finger devices on alternate sides, so the second finger had no lower contact. The switch is now one 8 um finger.

## Metal1 at the generator's contacts

The first ng_switches failed met1.6 (minimum area) on the unused gate contact strips of every 0.15 and 0.35 um device, and met2.2 at small steps where 0.26 um wires met 0.28 um via pads. Every gate strip of a device shorter than 0.5 um now gets a metal1 pad, and wires that carry a via2 are 0.28 um wide. The resistor generator's ring with metal1 on all four sides failed mcon.2 and met1.1 at its corners, so the rings of the load and R_B carry metal1 on their left and right sides only (the same run).

## Hold-phase settling of integrator 3 at ss_cold

The settling bench first gave 6.56 us for 0.01 % at ss_cold against the 4 us budget with the first ladder's values (C_h = 20 Cu), and 14.6 us with those of the product ladder, whose integrator 3 has C_h = C_int = 56.4 Cu (sim settling ss_cold). The slow mode is in the hold phase, where y returns to vcm through the minimum y-to-vcm switch of ng_switches (about 50 kohm at ss_cold) and that switch recharges C_h, a 1.59 us time constant. The switch is minimum for its charge on the Nagaraj-86 summing nodes, and ng_switches is a drawn cell. In the product ladder a charge at an odd (Ki-89) summing node does not reach vout at DC (doc/ladder.md), so the ki89 cell now adds one ladder tgate from y to vcm in its hold phase, beside the core's switch. Integrator 3 then settles in 1.54 us at ss_cold, 1.90 us at tt and 1.57 us at ff_hot (sim settling at each corner).

## Input samples read at the switching edge

The filter post script took its input samples by interpolating the vin node at the falling edge of p1d. That node kicks by millivolts as the input switch opens, so the reference moved with the time steps. On the product ladder at tt the same circuit gave a tone error of -0.534 dB with the committed settings and -0.387 dB with the faster ones, while the output samples agreed within 0.02 mV. The post script now evaluates the tone source at the instants the input capacitor opens, and the two runs give +0.041 and +0.045 dB.

## StrongARM decisions lost inside the strobe

With the code forced to 1111 at ss, 1.7 V and 85 C, the comparator reported "low" in all three comparisons although the preamp output was +388 mV before each strobe (sim cal_forced ss_cold --at temp=85). Once the OTA, bias and trim_load were simulated from their extracted layouts, the search also chose wrong codes under mismatch, and ota_gain_mismatch spread from 92.9 to 114.5 at tt (CI run of 2026-12-23 on a clean clone of 463acb6). In that run the replica itself sat at the wrong gain (113.95 at code 12 in sample 2), so the fault was in the decision and not in the match between the replica and the filter OTA.

A copy of the deck that writes the comparator's nodes shows the cause. The StrongARM resolves correctly within 0.3 ns of the strobe. Its kickback pulls both preamp outputs down by about 0.35 V, and because they float on the coupling capacitors they recover unevenly and cross about 9 ns later. With the strobe held through phase 1, the StrongARM then sat resolved against a reversed input, and a single time step of 0.37 ns across that state let ngspice land it on the other side. With breakpoints 50 ps apart at that edge the latch held. Both parts are now mended. The strobe ends when p2d falls, about 3 ns after it starts, before the inputs can cross, and every bench that runs the comparator places breakpoints 0.1 ns apart from 2.6 to 6.6 ns after each rising clock edge (2.6 to 6.8 ns since all of them take those sources from benches/time_steps.inc). The earlier trial of the same strobe window (above) was made without those breakpoints. The forced decisions are now 0 and 3 at ss, 85 C (sim cal_forced ss_cold --at temp=85), the search picks code 7 at tt as the schematic did, and ota_gain_mismatch reads 96.57 to 107.06 over its 10 samples at tt (sim cal tt --samples 10, extracted OTA, bias and trim_load).

## Whole-filter run time

With Gear integration, breakpoint sources through the first 260 us, KLU and a 1 us step limit, a whole-filter run took 41.3 min at tt on one thread (62,613 accepted time points, sim filter tt, commit 7295d3c) against the 12 min aimed for. Three more settings were tried on 0.66 ms copies of the filter deck at tt, eight at once, each on one thread: reltol 2e-3, `bypass=1` and trapezoidal integration cut the analysis time by 39, 19 and 46 % and kept code 7. Leaving the breakpoint sources out altogether cut the accepted points from 14,484 to 9,398 with trapezoidal integration, bypass and reltol 2e-3, but the search then chose code 12 (14 with Gear, bypass and reltol 2e-3), so the sources stay for the 18 cycles of the search and no longer run from 0 to 40 us and from 220 to 260 us.

Full-length development copies of the filter deck (2.26 ms, not kept) at tt, three to six at once, gave these figures. The committed deck gave +0.024 dB in the CI run of 8c47561, and the faster settings must keep tone_error within 0.02 dB of that.

| settings (all but the first with the breakpoints of the search only) | accepted points | rejected points | tone_error (dB) | offset_mv | code |
|---|---|---|---|---|---|
| Gear, xtrtol 7, breakpoints from 0 to 260 us (committed before) | 62,613 | | +0.024 | 0.90 | 7 |
| Gear, xtrtol 7 | 59,539 | 21,500 | +0.020 | 0.90 | 7 |
| Gear, bypass | 59,208 | 21,258 | -0.011 | 0.93 | 7 |
| Gear, reltol 2e-3 | 28,827 | 5,875 | +0.046 | 3.62 | 7 |
| Gear, bypass, reltol 2e-3 | 28,817 | 5,879 | -0.018 | 3.13 | 7 |
| trapezoidal, bypass, reltol 2e-3, breakpoints from 0 to 260 us | 24,923 | | -0.045 | 3.97 | 7 |
| trapezoidal | 26,562 | 4,674 | +0.017 | 2.91 | 7 |
| trapezoidal, bypass | 26,560 | 4,718 | +0.000 | 4.35 | 7 |
| trapezoidal, 2.5 us step limit | 25,801 | 4,681 | +0.014 | 2.92 | 7 |
| trapezoidal, xtrtol 14 | 21,828 | 1,354 | +0.013 | 1.70 | 7 |
| trapezoidal, xtrtol 14, bypass | 21,866 | 1,376 | +0.006 | 2.75 | 7 |
| trapezoidal, xtrtol 25 | 19,777 | 368 | +0.013 | 1.58 | 7 |

The settings with reltol 2e-3 or bypass moved tone_error by 0.018 to 0.069 dB from the committed deck, so neither was kept. Trapezoidal integration alone moved it by 0.007 dB, and with xtrtol at 14 and 25 the figure stayed at +0.013 dB while the rejected points fell from 4,674 to 368. The filter bench now uses trapezoidal integration with `xtrtol=25` and the breakpoints of the search only. It takes 19,777 accepted time points and 10.7 min of analysis at tt (sim filter tt, alone on the machine), with tone_error +0.0126 dB, 0.011 dB from the committed deck. At ss_cold and ff_hot the same deck gives -0.032 and +0.023 dB against +0.024 and +0.014 dB with the Gear deck (sim filter at each corner, commit 7e04e49, against the CI run of 8c47561), a shift of 0.056 dB at ss_cold; the 0.02 dB bound was held at tt. The run takes 10.7, 11.0 and 12.2 min of analysis at tt, ss_cold and ff_hot (README). The mean of vout over the last tone period (offset_mv) went from 0.90 mV with Gear to 1.58 to 4.35 mV with the other settings, so the integration settings alone move it by as much as the 2 mV agreement that the switch-charge check (signoff/pending) asks for.

## Settled mean of vout against the switch-charge estimate

The filter bench printed the mean of vout over the last tone period as its offset, 1.58, 1.26 and 1.74 mV at tt, ss_cold and ff_hot, against 0.04, -0.28 and 0.55 mV that the switch charge of integrator 6 gives through the charge equations. The two differed by 1.2 to 1.5 mV with that deck and by up to 3.9 mV with the Gear deck before it, so the check could not be decided.

The cause is that the ideal ladder's own output has a mean of 2.98 mV over that period. The tone starts from rest 2 ms before, and the 268 Hz pole pair still rings, so a period of vout does not average to zero even in a perfect filter. The bench now subtracts the ideal ladder's output, sample by sample, before it takes the mean (`last_period_offset` in `empal/filter_post.py`). With the committed deck this gives -1.40, -1.72 and -1.24 mV at tt, ss_cold and ff_hot (sim filter at each corner, commit 7d4215a with the subtraction), which lie 1.44, 1.44 and 1.78 mV from the switch-charge estimate, inside the 2 mV of the check. The raw mean had come close to the estimate only because the ideal mean of +2.98 mV and the filter's own -1.4 mV partly cancelled.

The remaining -1.2 to -1.7 mV has the same sign at every corner and was not traced. Its size is that of the shift the integration settings alone cause in the same mean (table above), and charge injection that depends on the tone's level at the switches would also give a DC part that the switch_charge bench, run at vcm, cannot see. The output_offset row is taken from the offset bench (doc/offset.md), not from this mean.

## Start-up file of the command benches

The offset bench wrote a `.spiceinit` with `set num_threads=1` into its run folder, and the model bench took the same runner. ngspice then read that file in place of the start-up file that signoff names in SPICE_USERINIT_DIR, so the decks ran without `ngbehavior=hsa`. At tt the nominal figures moved only in the fifth digit, but at ss_cold the model's .noise analysis stopped on a BSIM4 parameter check of a pfet bin (Pclm not positive), and the offset bench's 30 mismatch samples chose other codes (code 7 in 10 samples, against 17 with the kit's setting) and gave -0.004 to 0.101 mV instead of -0.031 to 0.116 mV for output_offset (sim offset tt --samples 30 at 7d4215a and at 276b427). The runner in `empal/spice.py` now writes no start-up file, and signoff's own file sets the kit's behaviour and the single thread.

## Calibration with a reset that rises with the supply

With a 300 us supply ramp and rst_n released at 150 us, where the supply crosses half its final value, the search ran its nine-cycle wait and all four comparisons before the supply was up (1.35 to 1.69 V at the step phases at ss_cold). It kept bits that it should have cleared and chose code 14 at ss_cold, where the filter OTA reads 120.28, and code 8 at tt (103.57, sim cal_slow_ramp with `--at t_ramp=300u --at t_release=150u` at commit 2ca758e). The wait is counted from the release, so it covers the bias after a release at the end of the ramp but not a reset tied to the supply. The fix is the start-up rule that the datasheet gives with rst_n. It must stay low until vdd is inside 1.7 to 1.9 V with the clock running, and a later low pulse recalibrates. The cal_slow_ramp bench follows the rule with a 1 ms ramp at every corner (rows ota_gain_slow_ramp and cal_cycles_slow_ramp, doc/corners.md, "Start-up with a slow supply"). A supply-ready condition inside the IP was not built.

## Rounded crossing times in the OTA gain reading

The cal, cal_ramp and cal_restart benches read the filter OTA's gain from the input at two output crossings 20 mV apart. They measured the crossing times first and passed them to `meas ... find ... at=$&t_low`, where `$&` prints six significant digits. Near 180 us that rounds a time to 1 ns, against 0.13 us between the crossings, so the gains fell on steps of about 0.8 % (99.49, 100.26, 101.03). The slow-ramp bench, whose release at 1.17 ms would round to 10 ns, showed it. Every bench now reads the input at the crossings with FIND ... WHEN. cal_ramp at tt moved from 100.26 to 100.21 (sim cal_ramp tt, at b769f7f with the change), and the 10 samples of cal at tt span 96.65 to 107.24, against 96.57 to 107.06 before (sim cal tt --samples 10 with the change, CI run of e48329d before it).

## Phase margin with fast transistors at -40 C

With the drawn cells extracted and the 1 pF compensation capacitor, the OTA had 59.56 deg at its lightest load with fast transistors and low passives at -40 C, and the drawn core deck 59.74 deg (`signoff sim signoff/empal.toml stability --corner ff_hot --at temp=-40` and the same with signoff/empal_core.toml, commit f6589c3). The schematic had given 60.2 deg there. That crossing lies inside the ranges of the specification, so the 60 deg rows must hold there too.

The cause is the unity-gain frequency against the OTA's non-dominant poles. The constant-gm bias sets gm by the res_high_po R_B, so gm is highest with low resistors at -40 C (171 uS against 144 uS at tt), and the low MIM corner lightens the load. The unity-gain frequency rose to 26.3 MHz, while the mirror node pole stayed near 55 MHz and the fold node poles near 95 MHz (doc/blocks.md). The compensation capacitor of each integrator is now 1.3 pF, which gives 65.28 and 65.40 deg there and 65.28 deg or more at every crossing of doc/corners.md, and the project rows ota_phase_margin_cold and core_phase_margin_cold hold 62 deg at ff_hot, -40 C (commit 7498558). Integrator 3 settles in 1.92 us at tt and 2.55 us at worst over the corners and crossings.

## Gain spread of the first OTA and bias under mismatch

The first drawn OTA spread in gain at code 7 with a sigma of 2.45 % of the mean over the 30 mismatch samples of ota_codes at tt, and 2.63 % over 100 samples (`signoff sim signoff/empal.toml ota_codes --corner tt --samples 100` at f6589c3), against 1.2 % for the calibration. The tail units, the vbn diode and the bias devices were small and ran at low overdrive, with gm/ID of 11 to 19. There a threshold mismatch of a millivolt moves the input pair's current by one to two percent, and gm follows that current. The bias cell carried 91 % of the variance, most of it in the core device (34 %), the vbn diode (25 %) and the vbp diode (17 %), and the tail units 6 % (doc/blocks.md).

The tail and the vbn diode are now 16/4, the bias core 16/8 and the bias mirror strings of the 50/2 source unit at nine times its area. The row ota_gain_sigma reads 0.87 % over the same 30 samples. A single 100/4 device for each mirror was tried first in a development copy of the deck and raised the OTA source current by 11 % at tt, because the threshold of an L = 4 device differs from that of the L = 2 source unit, so the mirror is built from the unit itself.

## Trim load read at exactly vcm

The ota_codes bench reads the small-signal gain at each code from an operating point with the output at vcm. With slow transistors and low passives, on the extracted cells at commit 9b03f8a (`signoff sim build/crossings/empal_crossings.toml ota_codes --corner ss_passive_low`, 30 samples), 2 of the 30 samples read about half the gain at a single code: sample 9 read 54.7 at code 1010, between 104.9 and 109.1 at its neighbouring codes, and sample 11 read low at one code too. The same deck of sample 9 with the output's operating point 2 mV above or below vcm read 106.5 at that code in both directions, in line with its neighbours. At exactly vcm the trim switches that are on carry no current and their drain-source voltage is a few microvolts, so the reading was taken as the BSIM4 model's small-signal behaviour at Vds of almost zero, not as a fault of the load. The rows trim_monotonic and trim_step_max read the nominal run, which is monotonic at every crossing, and the row ota_gain_sigma reads code 0111, which the two samples do not touch. The bench was not changed; a reading a few millivolts off vcm would remove the case and is not built.

## Bias held in a second state by its start-up device

After the bias core went from 4/2 to 16/8 units for matching, the cal bench's 10 mismatch samples at ss_cold chose code 1111 in 6 samples, with the replica reading 75.3 to 79.7 and the filter OTA 79.9 to 83.7 at that code (`signoff sim signoff/empal.toml cal --corner ss_cold --samples 10` at commit 1390a85). The ota_codes bench, which solves the operating point, gave 98.4 to 104.1 at code 0111 over 30 samples at the same corner, so the OTA itself was not at fault. In sample 9 the DC solution has 54.2 uA from the supply, vbn at 0.677 V and the core at 0.600 V, while the transient from zero settled at 27.6 uA, vbn at 0.648 V and the core at 0.553 V, with kick at 1.48 V.

The cause is the start-up circuit. XMst_inject, a 1/0.5 switch from vbp to the core, is on while kick is high, and with it on the bias has a second equilibrium in which vbp and the core stand at one voltage and the PMOS mirror no longer closes the beta-multiplier loop. XMst_sense, the 1/1 LVT device that should pull kick down once the core conducts, switched at a core voltage of about 0.58 to 0.60 V with slow transistors at -40 C (a DC sweep of the sense device against its 0.42/20 load), the operating point of the core itself, so at 0.553 V it left kick high and the injector on. With the first 4/2 core the core stood higher and the samples had landed in the right state. The bias_startup row did not see it, because the start-up bench measured settling to the bench's own final value; at ss_cold 6 of 10 samples settled in 13.4 to 14.3 us to a branch current of 2.49 to 2.67 uA, against 4.5 to 4.8 uA in the others (`signoff sim signoff/empal.toml startup --corner ss_cold --samples 10` at the same commit).

Two changes mend it. XMst_sense is now 4/1, which switches at a core voltage of about 0.50 V at ss, -40 C, 0.1 V under the core's operating point and 50 mV under the second state. With that change alone the second state was gone, but the bias then grew from a low current on its own loop gain, through the large gate capacitance of the resized core and mirrors, and took 21.2, 25.5 and 18.4 us to settle at tt, ss_cold and ff_hot, against the 20 us of bias_startup (`signoff sim signoff/empal.toml startup --corner C --samples 10` with that change only). XMst_inject now pulls vbp to vss instead of to the core, so while it is on the mirrors drive the core up, and an injector left partly on raises the core further and turns itself off. The bias then settles in 10.2, 11.2 and 8.6 us at tt, ss_cold and ff_hot, and every one of 10 mismatch samples at each corner reaches the DC solution's current (the same command at commit a911554). The start-up bench now solves the DC operating point at the full supply first and prints the branch current after start-up over that of the DC solution (state_ratio), and the project row bias_state_mismatch holds it to 0.95 to 1.05 in each of 10 mismatch samples at tt, ss_cold and ff_hot. Sample 9 of the start-up bench at ss_cold gave 0.541 with the 1/1 sense device.

## Model capacitors at their tt ratios at every corner

The model took every capacitor at its netlist value at every corner, so ratios moved neither with the capacitor corner nor with the plate sizes. The corner headers include the kit's combined models, in which a plate is ca (w + dw)(l + dw) and dw moves from 0.15 um to 0.245 um with high and 0.055 um with low capacitors ("Capacitor plates and the kit's MIM formula" above). The model now simulates a plate of every drawn side in the kit at the corner, fits ca and dw, and takes every capacitor and its matching from them. The ripple at ss_cold rose from 0.303 to 0.338 dB and the 100 Hz attenuation at ff_hot fell from 29.84 to 29.59 dB (sim model at each corner, commit d8ce11f).

## OTA noise folded over the open-loop bandwidth

The model weighted the OTA's input noise by one pole at the open-loop unity-gain frequency of the block deck, with a feedback factor of 1 for every OTA and phase, up to 1 GHz. The density rises past the OTA's second pole, so 46 % of that variance came from 50 MHz to 1 GHz and the figure depended on where the integral stopped (design review, finding 31). The model now weights the density by each integrator's closed loop in each phase, with the simulated A(f) formed again for that phase's load and the feedback factor taken from the network. The dynamic range went from 52.2, 54.1 and 50.6 dB to 58.3, 60.2 and 56.5 dB at tt, ss_cold and ff_hot (sim model at each corner, commit d8ce11f). A development copy of the deck read the OTA's input capacitance through the 1T break capacitor, whose drive current the solution does not resolve (it read 8e-44 F), so the deck switches that capacitor to 1 nF for the reading.

## Leakage of a wide ci-to-y gate in the hold phase

The ci-to-y gate was widened to 6.3/0.15 n-LVT with 6.1/0.35 p-LVT, so that its charge on C_int cancels that of the wider ci-to-x gate. In the hold phase it is off between ci and y, and y sits on vcm through the y-to-vcm gate. At ff_hot the subthreshold leakage of the two wide LVT devices put a doublet at a time constant of 439 ns, with a weight of 1.05e-4, into integrator 3's hold-phase response, and integrator_settling read 4.05 us against 4 us (`signoff sim signoff/empal.toml settling --corner ff_hot` at commit 0e8e96e). Both devices of that gate are now of the standard threshold (nfet_01v8 and pfet_01v8, same sizes). The doublet is gone, the hold phase settles with its own 178 ns pole, and the row reads 2.01, 2.50 and 1.64 us at tt, ss_cold and ff_hot. The phase margin and the switch charge of the same gate were rerun: 64.8 deg at ss_cold at worst, and a switch-charge offset of -0.09, -1.79 and +1.56 mV (`signoff sim signoff/empal.toml BENCH --corner tt,ss_cold,ff_hot` for settling, switch_charge and stability, commit e50a79f). A development copy of the ff_hot deck had shown the doublet gone with a standard-threshold device on either side alone. The runs of the next note do not bear that out: with one LVT device of either kind in the gate the 439 ns mode comes back, so the cause is not established. The off gate's resistance between ci and y, read in a DC deck at ff, 85 and 100 C with both sides near vcm, is above 1e11 ohm, which does not fit a leakage time constant of 439 ns on these nodes. The same 439 ns mode is in integrator 5's vout-load bench with the standard-threshold gate (signoff/pending, 'vout load settling ff_hot').

## Switch charge of the offset bench taken from an earlier run

The offset bench added the switch charge of integrator 6 as one constant for each corner, copied from a switch_charge run (0.022 fC a cycle at tt, where that bench now gives 0.011 fC), and that constant was the whole mean of output_offset. The test compared the output with the same constant, so it could not fail, and the mismatch of the switches' own charge was not in the spread (design review, finding 29). The constant had been kept because the switch_charge transient took about 18 minutes.

The bench now runs a second deck in every sample, `benches/offset_charge.sp`, which simulates the charge at node 6 at the chosen code and the corner (doc/offset.md). The test feeds a known output step and checks the output offset against q / c65. Three things came up while the deck was built, all from development copies at commit 2e01ebb:

- Integrator 6 alone gave -0.087 fC a cycle at tt, against 0.013 fC beside the other five integrators, so the deck holds the whole ladder with its inputs on vcm.
- At reltol 1e-4 sample 4 at tt stepped by -47.8 uV in its one cycle, 0.87 fC, and gave 1.73 mV of output offset (sim offset tt --samples 6 with that setting), while at 1e-5 each of three cycles of the same sample stepped by 1.4 uV. The deck keeps 1e-5 and reads two cycles, which must agree within 1 uV.
- Read from 2.4 us after the reset's release, the first cycle stepped 1.7 uV off the second in samples 1 and 2 at tt, so the reads start a whole cycle after the release.

## Unsettled mean of vout

The filter's last-period mean of vout, less the ideal ladder's, stood 1.2 to 1.7 mV below the switch-charge estimate at every corner (note "Settled mean of vout against the switch-charge estimate" above, design review finding 33). Two reruns of the whole filter at tt tested whether that belongs to the simulator or to the signal.

- With the tone's amplitude at 0 (`signoff sim signoff/empal.toml filter --corner tt --at tone_amp=0 -j 1`, commit 2e01ebb, 16.3 min), the mean of vout at the end of each phase 2 over the last period is -1.405 mV, against -1.40 mV with the tone (commit 7d4215a). The search chose code 6. filter_post fits the tone and fails on this run, so a script in build/ read filter.dat. Injection that follows the signal is therefore not the cause.
- With Gear integration, reltol 1e-5, chgtol 1e-18 and xtrtol 7 (a copy of the deck in build/, run through a copy of the configuration with `signoff sim COPY filter_gear --corner tt`, commit 2e01ebb), the run was stopped unfinished after 3 h 41 min on one thread. It was not repeated.

The mean is not settled. With no tone, vout still swings by 3.5 mV peak to peak over the last period, and the mean of the period before is +0.68 mV. The ladder's model, driven from the reset's release (cal_done at 210 us) by constant charges a cycle of -4.97, 0.007, -5.00, -0.25, -4.96 and 0.013 fC at nodes 1 to 6 (a development copy of the switch_charge bench at tt, commit 2e01ebb) at A = 100, follows the run. It gives 1.39, 5.73 and 6.91 mV at 10, 60 and 110 us after the release, against 1.56, 5.74 and 7.02 mV, and -2.17 mV over the last period, against -1.41 mV. The charges at the Ki-89 nodes 1, 3 and 5 alone give -2.10 mV there, although their weight at DC is below 0.001 mV. The ladder's slowest pole has a radius of 0.9951 at A = 100, a time constant of 204 cycles, so 2.05 ms after the release the response to the start of the switch charge has fallen only to about a third, and the model takes about 1,500 cycles (15 ms) to settle within 0.01 mV of its final 0.025 mV.

The common residual belongs to the ladder's unsettled response to the switch charge at its odd nodes, not to the signal. The model reproduces its shape and most of its size from charges measured apart from the filter run, so we do not take it for the simulator's, although the Gear run that would confirm this did not finish. The filter's 2 ms run cannot check the switch-charge estimate, and output_offset rests on the offset bench (doc/offset.md).

## Phase margin of the hold loop through the ci-to-x switch

The stability rows closed the OTA with a wire or tied ci to out, so C_int, C_h and the ci-to-x switch were out of the loop. In the hold phase the loop runs from out through C_int, ci and the ci-to-x gate to x, which carries C_h and the OTA's gate. The first ci-to-x gate (0.42/0.15 n-LVT with 0.42/0.35 p-LVT) was 42 kohm at vcm at ss_cold, and with the capacitance on x it put a pole beside the unity-gain frequency: integrator 4's hold loop, opened at the OTA gate with the extracted cells, had 49.7 deg at ss_cold and 44.8 deg at ss with low passives, -40 C and 1.7 V (design review, finding 28). The gate is now 3/0.15 n-LVT with 2/0.35 p-LVT, and the ci-to-y gate was widened to keep the charge balance (note "Leakage of a wide ci-to-y gate in the hold phase"). The stability benches now open all twelve loops of the six integrators. Integrator 4's hold loop has 77.9 deg at ss_cold, and the lowest loop is integrator 3's transfer loop, 64.8 deg at ss_cold and 61.2 deg at ss with low passives, -40 C and 1.7 V (doc/corners.md, commit e50a79f).

## Phase margin of integrator 3's transfer loop at 1.7 V

With slow transistors, low passives, -40 C and 1.7 V, integrator 3's transfer loop has 61.2 deg at 14.4 MHz (doc/corners.md), against the project's 62 deg. In the transfer phase the loop runs from out through C_int (28 pF), ci, the ci-to-y gate and y to C_h (28 pF) and x. Both plates are large, so the gate's resistance and the capacitance on y and x put a pole near the unity-gain frequency. The gate of standard-threshold devices (6.3/0.15 with 6.1/0.35) is 9.1 kohm at vcm (0.85 V) in that corner, 137 kohm at 0.95 V and 1.1 Mohm at 1.05 V: at 1.7 V and -40 C neither device conducts well near mid-rail. ss_cold has the same transistors, supply and temperature, so the gate is 9.1 kohm there too, and its high passives leave that loop 64.8 deg at a lower unity-gain frequency. The readings come from a DC deck of the gate alone (1 mV across it, development run in /tmp, commit 5f0eb71).

Two repairs of the gate were run with the schematic switches (a copy of build/crossings/empal_crossings.toml without the drawn ng_switches, `signoff sim COPY stability --corner ss_passive_low` and `signoff sim COPY settling --corner ff_hot`, commit 5f0eb71 with the change):

| ci-to-y gate | Gate at vcm, ss, -40 C, 1.7 V | Lowest margin, ss with low passives | integrator_settling, ff_hot |
|---|---|---|---|
| n and p of the standard threshold (kept) | 9.1 kohm | 61.2 deg (extracted cells) | 1.64 us |
| n-LVT, p of the standard threshold | 1.1 kohm | 73.1 deg | 4.056 us, 440 ns mode of weight 1.05e-4 |
| n of the standard threshold, p-LVT | 3.9 kohm | 68.2 deg | 4.047 us, 439 ns mode of weight 1.1e-4 |

Either LVT device mends the margin and brings back the 439 ns mode of the note above, which breaks integrator_settling, a locked row. The gate stays of the standard threshold, and the crossing stays in signoff/pending with 61.2 deg: it meets the locked 60 deg and misses the project's 62 deg. Mending it needs the origin of the 439 ns mode, or a wider standard-threshold gate with the ci-to-x gate rebalanced for its charge.

## Charge deck cycles that disagree at reltol 1e-5

The whole CI on a clean clone of commit 5f0eb71 failed output_offset: in 15 of the 30 samples at tt the offset command stopped because the charge deck's two cycles differed by more than 1 uV (1.6 to 4.7 uV). The two steps of 1 to 18 uV are read on o6, about 0.9 V, where the time-step control at reltol 1e-5 and the default trtol of 7 allows errors of this size. Samples 2, 4 and 6 were rerun with their own header (development copies in /tmp, ngspice with the sign-off's start-up file):

| Deck | Sample 2 | Sample 4 | Sample 6 |
|---|---|---|---|
| reltol 1e-5, trtol 7 (CI) | 3.38, 1.74 uV | 7.98, 9.84 uV | 5.74, 1.03 uV |
| reltol 1e-6 | 3.28, 3.31 uV | operating point lost | 3.32, 3.34 uV |
| reltol 1e-5, trtol 1 (kept) | 3.31, 3.29 uV | 8.88, 9.03 uV | 3.24, 3.26 uV |
| ground at vcm, reltol 1e-5, trtol 7 | | | 2.79, 4.01 uV |

At reltol 1e-6 sample 4's transient operating point failed (`signoff sim signoff/empal.toml offset --corner tt --samples 8`), while samples 1 to 3 and 5 to 8 agreed within 0.1 uV. Running the deck with its ground at vcm, so that o6 sits near 0 V, did not help. The deck now runs at reltol 1e-5 with trtol=1, which takes 8.5 min a sample with eight runs on eight cores, against about 5 min before, so the offset bench's run limit went from 10 to 30 minutes; the row and its limit are unchanged.

## Benches that reached their run limit in CI

In the same CI run, cal_slow_ramp reached its 15 min limit at all three corners, and cal_restart took 14 min against 15. Alone, cal_slow_ramp at tt takes 13 min (`signoff sim` with a 45 min copy of the configuration, commit 5f0eb71, 14.1 min with the extraction), and the calibrator's plates from before the resize to the kit's formula take as long, so the plates did not slow it. In the whole CI on eight cores the sign-off runs eight decks at once beside `make sim`, and switch_charge and ki89 took 21 min against the default 30. The limits are now about twice those times: 30 min for cal_restart, cal_slow_ramp and the offset bench, 45 min for switch_charge and ki89. No row changed.


## Datasheet generator looked for the supply rejection run in the wrong folder

`make datasheet` in the clone of the CI of commit 06dbac4 stopped with "build/psrr/spec/psrr/tt holds no supply_tone_mv": signoff names the run folder by its corner and the `--at` values that `make psrr` sets (tt_supply_tone_0.01_tone_amp_0.0). The generator now takes the one run folder at tt under build/psrr/spec/psrr and fails if there is none or more than one; tests/test_datasheet.py holds both cases. The same run also showed one sentence on vout's resistive load written twice, once as fixed text; the fixed text is gone.
