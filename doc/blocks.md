# Blocks at the typical corner

The figures below are from the schematic, made before `signoff/empal.toml` took the extracted layouts of the OTA, bias, trim_load and ng_switches (doc/layout.md compares the two), except those of the OTA table, the phase margin, the gain matching, the integrator settling and the output timing, which were remade with the drawn cells extracted as their sections say. Runs are named as `sim BENCH CORNER`, short for `signoff sim signoff/empal.toml BENCH --corner CORNER`, and were made on 2026-12-23 with the cells as committed unless a commit is named.

## OTA and trimmed load

The OTA is a single-ended folded cascode with an nfet_01v8_lvt input pair (two 4/2 units a side), four 16/4 tail units of the bias vbn diode, PMOS sources of four 50/2 units a side and a wide-swing NMOS cascode mirror. Its load is a res_high_po string from the output to vcm, 23 fixed units of 22.6 kohm and binary segments of 8, 4, 2 and 1 units shorted by LVT transmission gates.

| Figure (sim ota_codes tt at 29a7306, extracted cells) | Value |
|---|---|
| gain at code 7 (0111) | 101.9 |
| gain at code 8 (1000) | 105.3 |
| gain at codes 0 and 15 | 78.5 and 128.5 |
| steps between codes | 2.62 to 4.23 % |
| monotonic | yes |
| chord error over the calibration step | 0.07 % |
| gain at vcm +- 0.35 V against vcm | 0.995 and 0.996 |
| gm | 149.3 uS |
| supply current | 50.4 uA |
| systematic input offset | -0.04 mV |
| gain sigma at code 7, 30 samples | 0.87 % of the mean (row ota_gain_sigma) |

The span is 0.771 to 1.261 of the code-7 gain, a little short of the 0.78 to 1.28 that the plan asked for, because binary series segments cannot place both ends. The search threshold of 102 falls between codes 7 and 8 of this nominal OTA, 0.1 % above code 7, so the replica's own reading and its mismatch decide between codes 6, 7 and 8 in the typical part (the filter run and the cal bench at tt both pick code 6 in the CI run of 44f90d6).

### Phase margin

The stability rows open the integrators' own loops, as the filter closes them (`benches/integrator_loops.inc`, included by `benches/stability.sp` and `benches/core_stability.sp`). Each of the six integrators is built from its own cell with the capacitors of `cells/ladder.spice` on its summing node and its output: in the hold phase C_int from out to ci, the ci-to-x gate and C_h from x to the summing node with that node's branches, its vcm switch and the branches that sample the output, and in the transfer phase the connection in which it takes charge. Each loop is opened at the OTA's gate by double injection through a 0 V source between x and the gate in nagaraj86, so the gate keeps its load on x. The bench prints the margin and the unity-gain frequency of all twelve loops and reports the lowest as phase_margin_deg, with worst_loop (ten times the integrator, plus 1 for the hold and 2 for the transfer loop).

Before the hold-phase path was in the loop, the ci-to-x gate (0.42/0.15 n-LVT with 0.42/0.35 p-LVT) was 42 kohm at vcm at ss_cold, and with C_h and the OTA's gate on x it put a pole beside the unity-gain frequency: integrator 4's hold loop had 49.7 deg at ss_cold. The gate is now 3/0.15 n-LVT with 2/0.35 p-LVT, 5 kohm or less at ss_cold over vcm +- 0.35 V, and the ci-to-y gate 6.3/0.15 with 6.1/0.35 of the standard threshold (section "Integrator switches").

| Corner | Lowest margin (deg) | Loop | Unity gain (MHz) | Integrator 4 hold (deg) |
|---|---|---|---|---|
| tt | 73.84 | integrator 3, transfer | 11.28 | 80.73 |
| ss_cold | 64.77 | integrator 3, transfer | 9.16 | 77.90 |
| ff_hot | 74.30 | integrator 3, transfer | 12.37 | 81.39 |
| ff_hot at -40 C | 72.16 | integrator 3, transfer | 14.96 | 79.04 |

These are from `signoff sim signoff/empal.toml stability --corner tt,ss_cold,ff_hot` at commit e50a79f with the drawn cells extracted, and `signoff/empal_core.toml` gives the same figures.

The rest of this section explains the OTA's own poles, from the earlier unity-feedback bench, which loaded the output with the compensation capacitor and the wire estimate alone.

We split the extracted OTA's output, mirror, fold and midb nets with zero-volt sources in a development copy of the stability deck (not kept) and read the phase of each stage's current ratio at the unity-gain frequency. With the first 1 pF capacitor, at commit f6589c3:

| Stage | tt | ff, -40 C |
|---|---|---|
| unity-gain frequency | 20.2 MHz | 26.3 MHz |
| gm of the OTA | 144 uS | 171 uS |
| foldb, direct path | 12.6 deg (pole near 90 MHz) | 15.2 deg (97 MHz) |
| folda | 13.2 deg (86 MHz) | 16.0 deg (92 MHz) |
| mirror node | 21.3 deg (52 MHz) | 25.6 deg (55 MHz) |
| midb | 3.1 deg (375 MHz) | 3.6 deg (419 MHz) |
| mirror path, from the input pair | 41.1 deg | 48.7 deg |
| output current | 26.2 deg | 31.3 deg |
| phase margin | 64.7 deg | 59.6 deg |

The mirror node is the lowest non-dominant pole and costs the most phase, and the two fold nodes follow. The unity-gain frequency is gm over the load, and the constant-gm bias sets gm by the res_high_po R_B, so gm follows the resistor corner and the temperature far more than the transistor corner (170 uS with ss transistors and low passives at -40 C, 124 uS with ff transistors and high passives at 85 C). Fast transistors at -40 C combine low resistors, the highest gm and the low MIM corner, which takes about 11 % off the load. From tt to that point the unity-gain frequency rises by 31 % while the mirror and fold poles rise by 6 to 8 %. Against ff_hot (85 C) the unity-gain frequency rises by 7 % and the same poles fall by 6 to 13 % (59 to 55 MHz for the mirror node). With 1 pF the extracted OTA therefore had 59.56 deg there, and the drawn core deck 59.74 deg.

The mirror units are large for offset, so the mend is in the load. The compensation capacitor went from 1 pF to 1.3 pF, which lowers the unity-gain frequency by about 20 % at every corner and leaves the poles where they were. At ff, -40 C the output current then lags by 25.5 deg at 21.3 MHz, and the mirror node takes 20.6 deg of the mirror path's 39.4 deg. The project rows ota_phase_margin_cold and core_phase_margin_cold hold 62 deg there.

In that unity-feedback bench, with the 1.3 pF capacitor, the OTA had 69.29, 69.60, 68.92 and 65.67 deg at tt, ss_cold, ff_hot and ff_hot at -40 C (commit 29a7306).

### Gain matching

The gain at a code is gm of the input pair times the output resistance, which is mostly the trimmed load. gm follows the input pair's current, which the bias sets through a chain at low overdrive: the constant-gm core, the vbp diode XMmir1 and its outputs XMmir2 and XMbn_src, the vbn diode XMbn and the four tail units. Every threshold along that chain therefore moves the gain, while the input pair's own mismatch moves only the offset.

We took the share of each device group from its sensitivity. A development copy of the ota_codes deck (not kept) put a source in series with the gate of every device of the extracted OTA, bias and trim_load and read the gain at code 7 (operating point and AC at 10 Hz) with each source at +-1 mV, and did the same with a series resistor of 1 % on every resistor. Each sensitivity was weighted with the sigma that the kit's mismatch model gives the device:

| Device | Mismatch sigma in the kit's model |
|---|---|
| nfet_01v8 | 3.356 mV um / sqrt(W L), with a size factor near 1 |
| nfet_01v8_lvt | 5.456 mV um / sqrt(W L) |
| pfet_01v8 | 5.856 mV um / sqrt(W L) |
| res_high_po | 2.06 % um / sqrt(W L) on the body, 6.3 % um^0.5 / sqrt(W) on the head |

Groups add as root-sum-square. The first column is the OTA and bias of f6589c3, the second the resized ones of fb194af, both on the extracted cells of the nominal tt run folder of `signoff sim signoff/empal.toml ota_codes --corner tt --samples 30`.

| Group | Sigma of gain, first (% of mean) | Share | Sigma of gain, resized (% of mean) | Share |
|---|---|---|---|---|
| bias core device XMcore1 | 1.58 | 33.5 % | 0.39 | 19.5 % |
| bias K units XMcore2 | 0.68 | 6.1 % | 0.17 | 3.6 % |
| bias vbp diode XMmir1 | 1.13 | 17.0 % | 0.36 | 16.5 % |
| bias mirror XMmir2 | 0.64 | 5.5 % | 0.20 | 5.4 % |
| bias XMbn_src | 0.53 | 3.7 % | 0.17 | 3.5 % |
| bias vbn diode XMbn | 1.36 | 24.8 % | 0.37 | 18.0 % |
| bias R_B | 0.17 | 0.4 % | 0.17 | 3.9 % |
| other bias devices | 0.14 | 0.3 % | 0.06 | 0.4 % |
| tail XMtail1-4 | 0.69 | 6.3 % | 0.19 | 4.6 % |
| input pair | 0.03 | 0.0 % | 0.02 | 0.1 % |
| PMOS sources | 0.03 | 0.0 % | 0.02 | 0.1 % |
| PMOS cascodes | 0.01 | 0.0 % | 0.01 | 0.0 % |
| NMOS cascodes | 0.02 | 0.0 % | 0.02 | 0.1 % |
| NMOS mirror | 0.39 | 2.1 % | 0.41 | 21.8 % |
| trim_load resistors | 0.14 | 0.3 % | 0.14 | 2.6 % |
| trim switches and inverters | 0.00 | 0.0 % | 0.00 | 0.0 % |
| root-sum-square | 2.73 | | 0.88 | |
| mismatch run, 30 samples | 2.45 | | 0.87 | |

For the first OTA the same bench gives 2.63 % over 100 samples (f6589c3). The row ota_gain_sigma holds the 30-sample figure to 1.2 % of the mean.

The bias cell is shared by the replica and the filter OTAs, so its part moves them together and the search takes it out. The ota_codes bench draws a bias of its own in every sample, so its spread includes that part. The groups inside the OTA and its load, which alone set the replica-to-filter mismatch, add to 0.80 % for the first OTA and 0.48 % for the resized one, that is 1.14 % and 0.67 % between two OTAs.

The resized devices are:

- Tail and vbn diode: 7.5/1 to 16/4, W/L 4 at 8.5 times the area. The saturation voltage at ff_hot rises from 0.117 to 0.153 V. The tail node is lowest with fast transistors at 85 C, 1.7 V and vcm 0.85 V (0.22 V), and the tail keeps 70 mV there. The preamp tail is the same unit.
- Bias core: the six 4/2 units to 16/8, the W/L of an input-pair unit at 16 times its area. The vcp sink goes from 2/2 to 8/8 with them, because at 2/2 against the longer core its current rose and vcp went up by 70 mV, which left the OTA sources 25 mV above saturation at ss_cold.
- Bias mirror: XMmir1, XMmir2 and XMbn_src are each three strings of three 50/2 units in series, the W/L of one OTA source unit at nine times its area, and XMcn_src is two such units in series.

Against the first OTA, at tt on the extracted cells, the gain at code 7 moves from 100.0 to 101.9, gm from 146.8 to 149.3 uS and the OTA supply current from 51.3 to 50.4 uA (`signoff sim signoff/empal.toml ota_codes --corner tt`). The source current of the strings is 3 % lower than that of a single 50/2 diode, which lowers the cascode current and costs about 0.4 deg of phase margin at tt.

## Ki-89 integrator

The Ki-89 cell is the Nagaraj-86 core with its hold capacitor equal to its integrating capacitor. Its p2 pin is the transfer phase and its p1 pin the hold phase. Charge conservation on the OTA input gives the output held in phase 1 as (1 + 1/A)/(1 + 2/A) of the output at the end of the transfer phase just before it, the reference's equation (4). In our clock phase 1 opens each period, so that transfer phase belongs to the previous period.

The ki89 bench runs one integrator with C_int = C_h = 10 Cu (5 pF) at trim code 1000, clocked at 100 kHz by nonoverlap and biased by the bias cell. A 4 Cu input branch samples vin = vcm + 0.25 V (1 kohm source) on p1d and empties into y on p2d, so the output rises by about 99 mV a cycle. Reset is released in phase 1 of the third period. The bench reads out - vcm 20 ns before the clock edges that end the transfer phases at 32.5 us and 42.5 us and the hold phases that follow them. The OTA offset and the switch charge add the same constant to each held output, so the ratio is taken from the differences between the two cycles. The gain A is the change of out - vcm over that of vcm - x between the two transfer phases, x being the OTA's inverting input inside the cell. A ratio error of 0.1 % is about 0.1 mV here, so the deck uses Gear integration with reltol 1e-5, vntol 0.1 uV and chgtol 1e-18 (the default charge tolerance is 2 mV on 5 pF).

| Corner (sim ki89) | A | Held over transferred | Equation (4) | Error |
|---|---|---|---|---|
| tt | 103.24 | 0.99048 | 0.99050 | -0.0015 % |
| ss_cold | 100.38 | 0.99022 | 0.99023 | -0.0012 % |
| ff_hot | 102.81 | 0.99044 | 0.99046 | -0.0017 % |

The project row ki89_ratio holds the error within +-0.1 %. One run takes about 4 min on one thread.

## Integrator settling

Integrator 3 carries the largest capacitors, so its settling is judged from the closed-loop poles of its two connections. The settling bench holds the ki89 cell's phase pins at the rails, so the ng_switches devices of one phase are on at their real resistance, and swaps the levels between two AC runs. Every input branch reaches y through its own transmission gates (tgate), on to a source in the transfer phase and to vcm in the hold phase. The output carries the cell's 1.3 pF compensation capacitor, the 30 fF wire estimate and, through tgates, the branches of other integrators that sample it in that phase. The bias cell and the trim_load at code 1000 are included. The floating summing node and OTA input get 1e12 ohm DC paths for the operating point.

The small input is the integrator's own vcm pin, which reaches the output in both phases. The post script (empal/settling_post.py) fits a rational function to the response from 10 kHz to 3 GHz by vector fitting, raising the order until the fit is within 1e-5 of the response. Of the modes inside that band whose step weight reaches 1e-4, it takes the slowest, and settle_us is its time constant times ln(1e4) for the slower of the two phases. Poles below 10 kHz are not resolved by the data and are dropped, because the DC paths place the floating nodes' own modes there.

| Corner (sim settling) | Transfer tau | Hold tau | settle_us |
|---|---|---|---|
| tt | 9.4 ns | 208 ns | 1.92 |
| ss_cold | 17.4 ns | 165 ns | 1.52 |
| ff_hot | 11.0 ns | 173 ns | 1.59 |

The deck carries integrator 3 of the product ladder (ci3 = C_h = 56.4 Cu, its input branch c34 and the hold-phase load c43) on one .param line, and tests/test_settling_deck.py holds those values to cells/ladder.spice. The hold phase is the slower one, where y returns to vcm and C_h recharges. The ki89 cell therefore resets y through a ladder tgate beside the core's minimum y-to-vcm switch (see failures.md). These figures are from `signoff sim signoff/empal.toml settling --corner C` at commit 7498558, with the OTA, bias, trim_load and ng_switches extracted and the 1.3 pF compensation capacitor. With 1 pF the same runs at f6589c3 gave 1.90, 1.54 and 1.57 us, so the larger capacitor moves the slower mode by 2 % or less at the three corners. At the slow, hot crossing (`--corner ss_cold --at temp=85`) the deck gives 2.34 us, and with slow transistors and low passives (`signoff sim build/crossings/empal_crossings.toml settling --corner ss_passive_low`) 1.17 us, at the same commit.

## Bias

The constant-gm bias is a beta multiplier with K = 5, an nfet_01v8_lvt core matched to the input pair and an R_B of res_high_po units shared with the load, so gm R_L is a resistor ratio. Its start-up holds kick high through a weak 0.42/20 PMOS while the core is off, and kick turns on XMst_inject, which pulls vbp to vss so that the mirrors drive the core up. XMst_sense (LVT, 4/1) pulls kick down once the core passes about 0.50 V at ss, -40 C, 0.1 V under its operating point. An earlier injector from vbp to the core, with a 1/1 sense device that switched at the core's operating point, left 6 of 10 mismatch samples at ss_cold in a second state at about half the current (failures.md, "Bias held in a second state by its start-up device"). From a 10 us supply ramp with seven OTAs as load, the bias current settles within 5 % in 10.2 us at tt, 11.2 us at ss_cold and 8.6 us at ff_hot, and every one of 10 mismatch samples at each corner ends at the current of the DC solution (`signoff sim signoff/empal.toml startup --corner C --samples 10` at commit a911554, row bias_state_mismatch).

## Integrator switches

The ci-to-x gate (3/0.15 n-LVT with 2/0.35 p-LVT) sets the hold-phase loop's resistance, and the ci-to-y gate (6.3/0.15 with 6.1/0.35 of the standard threshold) is sized so that its charge on C_int cancels that of ci-to-x. The y-to-vcm and reset gates stay at minimum size. The ci-to-y gate is of the standard threshold because the leakage of a gate that wide in LVT, off in the hold phase, slowed integrator 3's hold settling at ff_hot (failures.md). With zero input the switch_charge bench gives an output offset of -0.09 mV at tt, -1.79 mV at ss_cold and +1.56 mV at ff_hot through the product ladder's charge equations (`signoff sim signoff/empal.toml switch_charge --corner tt,ss_cold,ff_hot`, commit e50a79f).

## Output timing

vout is the output of integrator 5, a Ki-89 cell, and it is a sampled output. It moves after both clock edges: in phase 2 (clk low) it takes its new value, and in phase 1 it is held, with the kick of the switches at the edge. The filter bench (`benches/filter.sp`, a 1 kHz tone of 0.1 V peak at the input on the extracted core, 5 pF load) saves clk beside vout, and `empal/filter_post.py` (`output_window`) reads every whole period after the tone starts. In each phase the final value is vout 10 ns before the next clock edge. The glitch is the largest distance of vout from that final value inside the phase, so the figure of phase 2 includes the signal's own step, up to 3.1 mV a period for the 50 mV peak output of that tone. The valid time is the time after clk falls from which vout stays within 1 mV of its final value in phase 2. Trapezoidal integration rings by about 1 mV peak to peak on alternate time points, so that time is read from the means of neighbouring points.

| Corner | Glitch in phase 2 (mV) | Glitch in phase 1 (mV) | Valid after clk falls, largest (us) | Median (us) |
|---|---|---|---|---|
| tt | 25.7 | 40.0 | 0.368 | 0.24 |
| ss_cold | 33.3 | 42.5 | 0.360 | 0.28 |
| ff_hot | 28.1 | 18.9 | 0.339 | 0.26 |

These are from the filter runs of `signoff run signoff/empal.toml` in the CI run of commit 44f90d6 on a clean clone, read by `output_window`. At 9b03f8a the same figures were the same within 0.1 mV and 1 ns except the phase-1 glitch at tt (18.0 mV) and ss_cold (40.6 mV); the cause of that change was not traced. Phase 2 lasts about 5 us, so vout is valid within 1 mV for the last 4.6 us of it or more at every corner; a sampler on vout should take it in the second half of phase 2; the filter bench reads it where the internal phase p2 ends. The datasheet's pin table gives the same figures from the run that builds it, with a plot of two clock periods of vout at each corner.

## Calibration

| Figure (cal bench at tt, CI run of 44f90d6) | Value |
|---|---|
| cycles from reset release to cal_done | 17 |
| chosen code | 6 |
| filter OTA gain at that code | 98.58 |
| replica chord gain over the step | 98.54 |
| replica small-signal gain | 98.42 |

The StrongARM is strobed from the end of p2 to the end of p2d, about 3 ns, while the preamp output still holds the comparison, and its SR latch holds the decision until the next strobe. trim_search samples that latch on the falling clock edge. The benches that run the comparator hold the time step to 0.1 ns across the strobe, because longer steps let the regenerating latch land on the wrong side.

With the code forced, the comparator decides "low" three times out of three at 0000 and "high" three times at 1111, with the preamp output at -410 mV and +425 mV before the strobe (sim cal_forced tt). With rst_n released at the end of a 10 us supply ramp the search picks the same code in 17 cycles (sim cal_ramp tt). The start-up rule is that rst_n stays low until vdd is inside 1.7 to 1.9 V with the clock running. With rst_n held low to the end of a 1 ms ramp, the search picks the codes of the cal bench at the three corners. Released halfway up a 300 us ramp, it picks code 8 at tt and 14 at ss_cold (sim cal_slow_ramp at commit 2ca758e, doc/corners.md, "Start-up with a slow supply").

At ss_cold the search picks code 7, and the replica's chord gain (100.77) differs from its small-signal gain (99.04) by 1.7 %, more than the 0.5 % of the plan. At ff_hot it picks code 7, with 100.30 against 100.69 (cal at each corner in the CI run of 44f90d6).

### Restart during the search

The cal_restart bench pulses rst_n low for 5 us in the second comparison, from 125 us (its autozero phase) to 130 us (its step phase), with the supply and references steady. The search restarts from that release, and the filter OTA is then read at the chosen code as in cal_ramp. After that reading the deck resets once more and runs a search without a pulse, whose code the stretch row cal_code_restart compares. The d_cosim model of trim_search cannot be run twice in one ngspice session, nor loaded twice in one deck (Icarus answers that the VVP simulation has already run), so the search without a pulse follows in the same transient rather than in a second analysis. The deck shares its bias, phases, calibrator, search logic and filter OTA with cal_ramp through benches/cal_search.inc.

| Corner (CI run of 03e7365) | Cycles from the last release | Code | Code without the pulse | OTA gain |
|---|---|---|---|---|
| tt | 17 | 7 | 7 | 100.26 |
| ss_cold | 17 | 8 | 8 | 101.03 |
| ff_hot | 17 | 7 | 7 | 99.49 |

The OTA gain is read from the crossing times of a slow input ramp, as in cal_ramp, and cal_ramp reads the same gains at each corner (CI run of 03e7365). Before the two benches took their breakpoint sources from benches/time_steps.inc with a set cycle count, the reading at tt was 100.26 in cal_restart and 99.49 in cal_ramp at the same code (sim cal_restart tt and sim cal_ramp tt at a3910d4). That 0.8 % came mostly from the reading itself, which took the input at crossing times passed on through `$&` with six significant digits (1 ns near 180 us, against 0.13 us between the crossings). cal, cal_ramp, cal_restart and cal_slow_ramp now read the input at the crossings with FIND ... WHEN, and cal_ramp gives 100.21 at tt where it gave 100.26 (sim cal_ramp tt at b769f7f with this change). One run takes 2.3 min on one thread.
