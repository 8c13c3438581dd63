# Crossings and mismatch

The three signoff corners pair slow transistors with cold, high passives and a low supply, and fast transistors with hot, low passives and a high supply. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI. The tables of the OTA, bias, settling, comparator and integrator sections below are from the drawn cells extracted, at commit 9b03f8a (the bias section at a911554), with the OTA, bias, trim_load and ng_switches extracted (1.3 pF compensation capacitor, resized tail and bias). The first runs of each block were made on the schematic, and the failures they found are kept in the text.

| Crossing | Command suffix | Transistors | Passives | Supply | Temperature |
|---|---|---|---|---|---|
| slow, hot | `--corner ss_cold --at temp=85` | ss | high | 1.7 V | 85 C |
| fast, cold | `--corner ff_hot --at temp=-40` | ff | low | 1.9 V | -40 C |
| fast, hot, low supply | `--corner ff_hot --at vdd=1.7 --at vcm=0.85` | ff | low | 1.7 V | 85 C |
| slow transistors, low passives | `--corner ss_passive_low` | ss | low | 1.7 V | -40 C |
| fast transistors, high passives | `--corner ff_passive_high` | ff | high | 1.9 V | 85 C |

`--at` sets the supply, the temperature and deck parameters but not the resistor and capacitor corners. The last two crossings are therefore extra corners of a configuration that `make crossings` writes to build/crossings/empal_crossings.toml (empal/crossings.py), so their commands start with `signoff sim build/crossings/empal_crossings.toml` instead of `signoff sim signoff/empal.toml`. At 1.7 V vcm is set to 0.85 V, and vref to 1.1 V where the deck uses it.

Two cases failed in the first runs, and both are mended. Integrator 3 missed its settling budget with slow transistors and low passives, which the ki89 reset gate mended (rerun below). The comparator lost its 'high' decisions at the slow, hot crossing, which the shorter strobe mended (rerun below, kept as the project row cal_sign_high_hot). Every other row holds at every crossing.

## OTA and trim_load

`signoff sim CONFIG stability SUFFIX`, the six integrators' own hold and transfer loops opened at the OTA gate (row ota_phase_margin, 60 deg or more; the project asks 62 deg or more at every crossing, as the project rows ota_phase_margin_cold and core_phase_margin_cold do at ff_hot, -40 C). `make crossings` writes both crossing configurations. These runs are of signoff/empal.toml with the drawn cells extracted, at commit e50a79f (ci-to-x 3/0.15 with 2/0.35, ci-to-y of the standard threshold). The two passive crossings were rerun on a fresh clone of commit 320156e (same circuit) for both configurations: empal and empal_core give the same 61.2 deg (ss, low passives) and 73.3 deg (ff, high passives; 73.7 deg at -40 C), lowest in integrator 3's transfer loop. The three other crossings were not rerun for empal_core.

| Crossing | Lowest margin | Loop | Unity gain | Result |
|---|---|---|---|---|
| slow, hot | 87.2 deg | integrator 6, hold | 6.3 MHz | pass |
| fast, cold | 72.2 deg | integrator 3, transfer | 15.0 MHz | pass |
| fast, hot, 1.7 V | 72.0 deg | integrator 3, transfer | 12.0 MHz | pass |
| ss, low passives, -40 C, 1.7 V | 61.2 deg | integrator 3, transfer | 14.4 MHz | 60 deg met, 62 deg missed |
| ff, high passives, 85 C, 1.9 V | 73.3 deg | integrator 3, transfer | 8.3 MHz | pass |

At the slow, hot crossing the untrimmed code 1000 leaves a loop gain of only 8 to 26 dB at 1 kHz, and every loop crosses unity with more than 87 deg. With slow transistors and low passives the constant-gm bias gives the highest gm against the lowest capacitors, and integrator 3's transfer loop keeps 61.2 deg, which meets the locked 60 deg and misses the project's 62 deg by 0.8 deg. The standard-threshold ci-to-y gate is 9.1 kohm at vcm there. An LVT device in that gate gave 73.1 or 68.2 deg but put integrator_settling over 4 us at ff_hot (failures.md, "Phase margin of integrator 3's transfer loop at 1.7 V"), so the miss stands in signoff/pending. The same loop had 64.8 deg at ss_cold.

The earlier unity-feedback bench, with the OTA's output loaded by its compensation plate alone, gave 72.1, 65.7, 70.2, 68.5 and 69.7 deg at these crossings and at ff with high passives (commit 9b03f8a), while integrator 4's hold loop through the 0.42/0.15 ci-to-x gate had 44.8 deg with slow transistors and low passives.

With the 1 pF capacitor and the first tail the schematic gave 60.2 deg at the fast, cold crossing, and the extracted cells 59.56 deg (empal) and 59.74 deg (empal_core), which the 1.3 pF capacitor mended (failures.md, "Phase margin with fast transistors at -40 C").

`signoff sim CONFIG ota_codes SUFFIX` (rows trim_monotonic and trim_step_max, 4.3 % or less, nominal run; the row ota_gain_sigma takes 30 samples at each point):

| Crossing | Gain at code 7, 30 samples | Codes 0 to 15, nominal | Largest step, nominal | Chord error, nominal | gm, 30 samples | Gain sigma at code 7 | Result |
|---|---|---|---|---|---|---|---|
| slow, hot | 98.4 to 102.0 | 77.1 to 126.0 | 4.20 % | 0.12 % | 127 to 131 uS | 0.76 % | pass |
| fast, cold | 101.3 to 106.4 | 79.8 to 130.5 | 4.25 % | 0.05 % | 174 to 182 uS | 1.06 % | pass |
| fast, hot, 1.7 V | 96.6 to 99.7 | 75.6 to 123.5 | 4.22 % | 0.16 % | 156 to 161 uS | 0.67 % | pass |
| ss, low passives | 95.8 to 100.5 | 75.6 to 123.2 | 4.11 % | 0.09 % | 175 to 183 uS | 1.01 % | pass |
| ff, high passives | 103.1 to 107.1 | 80.8 to 132.2 | 4.26 % | 0.06 % | 125 to 129 uS | 0.81 % | pass |

Every crossing is monotonic in its nominal run, and the search threshold of 102 lies inside the trim range at each. With slow transistors and low passives, 2 of the 30 samples read a small-signal gain near half the right one at a single code and exactly at vcm (sample 9 reads 54.7 at code 1010). The same operating point shifted by 2 mV either way reads 106.5 in both directions, so it is read as the transistor model's behaviour at a drain-source voltage of a few microvolts across the trim switches, not as the circuit's. It is noted in failures.md ("Trim load read at exactly vcm").

In the schematic runs the gain at vcm +- 0.35 V stayed within 2 % of the gain at vcm (0.981 at worst, fast, hot, 1.7 V); the extracted runs above were not read for it. The gm at the slow, hot crossing and with high passives is 125 to 131 uS over the samples, about the 130 uS that the plan sets at ss_cold.

## Bias

`signoff sim CONFIG startup SUFFIX`, 10 us supply ramp with seven OTAs (row bias_startup, 20 us or less; the project row bias_state_mismatch takes 10 mismatch samples at each point and holds the branch current after start-up to 0.95 to 1.05 of the DC solution's):

| Crossing | Settling to 5 % | Bias current | State ratio, 10 samples | Result |
|---|---|---|---|---|
| slow, hot | 10.6 us | 25.8 uA | 1.000 | pass |
| fast, cold | 10.0 us | 26.6 uA | 1.000 | pass |
| fast, hot, 1.7 V | 9.6 us | 36.0 uA | 1.000 | pass |
| ss, low passives | 10.6 us | 28.2 uA | 1.000 | pass |
| ff, high passives | 10.0 us | 23.9 uA | 1.000 | pass |

These are from commit a911554, with the injector from vbp to vss and the 4/1 sense device (failures.md, "Bias held in a second state by its start-up device"). With the first start-up, at 9b03f8a, the nominal runs settled in 13.5 to 16.5 us at the same bias currents; they were not run under mismatch, where the first start-up held 6 of 10 samples at ss_cold in a second state.

## Integrator 3 settling

`signoff sim CONFIG settling SUFFIX` (row integrator_settling, 4 us or less), with the product ladder's capacitors (ci3 = C_h = 56.4 Cu) and the ki89 reset gate. The table is from the switches before the ci-to-x and ci-to-y gates were resized (commit 9b03f8a). On the resized switches the two passive crossings give 1.57 us (ss, low passives: transfer tau 29.3 ns, hold tau 170 ns) and 2.62 us (ff, high passives: 23.8 ns, 285 ns), from a fresh clone of commit 320156e; the other three crossings were not rerun. At the three corners the resized switches give 2.01, 2.50 and 1.64 us (commit e50a79f, failures.md, "Leakage of a wide ci-to-y gate in the hold phase").

| Crossing | Transfer tau | Hold tau | settle_us | Result |
|---|---|---|---|---|
| slow, hot | 27.8 ns | 249 ns | 2.29 | pass |
| fast, cold | 16.3 ns | 155 ns | 1.43 | pass |
| fast, hot, 1.7 V | 21.3 ns | 175 ns | 1.61 | pass |
| ss, low passives | 29.2 ns | 126 ns | 1.16 | pass |
| ff, high passives | 22.4 ns | 276 ns | 2.55 | pass |

The first runs, on the schematic with the first ladder's capacitors, missed the budget with slow transistors and low passives (5.06 us), because the hold-phase y-to-vcm switch of ng_switches was slow at -40 C. The ki89 reset gate mended it (failures.md).

## Calibrator, preamp and StrongARM

`signoff sim CONFIG cal_forced SUFFIX`, code forced to 0000 and 1111, three comparisons each (rows cal_sign_low, at most 0, and cal_sign_high, at least 3). At 1.7 V vref is 1.1 V (`--at vref=1.1`).

| Crossing | Preamp out, 0000 | Preamp out, 1111 | High at 0000 | High at 1111 | Result |
|---|---|---|---|---|---|
| slow, hot | -408 mV | +419 mV | 0 | 3 | pass |
| fast, cold | -363 mV | +459 mV | 0 | 3 | pass |
| fast, hot, 1.7 V | -466 mV | +408 mV | 0 | 3 | pass |
| ss, low passives | -405 mV | +365 mV | 0 | 3 | pass |
| ff, high passives | -359 mV | +504 mV | 0 | 3 | pass |

These runs have the comparator strobe that ends with p2d. They were made at 9b03f8a and repeated at 6a4e19b, after the bias start-up change, with the same decisions and the same preamp outputs to 1 mV. The first runs, with the strobe held through phase 1, gave 0 decisions 'high' at code 1111 at the slow, hot crossing, where the StrongARM resolved correctly and flipped about 14 ns later, inside the strobe (failures.md). The project row cal_sign_high_hot keeps that case at 85 C at each corner.

## Integrator switches and clock phases

`signoff sim CONFIG ki89 SUFFIX`, one Ki-89 integrator clocked by nonoverlap through its ng_switches and input tgates (row ki89_ratio, within +-0.1 %). The table is from the switches before the resize; on the resized switches the two passive crossings give -0.0064 % (ss, low passives, A = 101.11, 0.99024 against 0.99030) and -0.0051 % (ff, high passives, A = 108.26, 0.99088 against 0.99093), from a fresh clone of commit 320156e; the other three crossings were not rerun:

| Crossing | A | Held over transferred | Equation (4) | Error | Result |
|---|---|---|---|---|---|
| slow, hot | 103.18 | 0.99047 | 0.99049 | -0.0020 % | pass |
| fast, cold | 106.87 | 0.99079 | 0.99082 | -0.0024 % | pass |
| fast, hot, 1.7 V | 101.12 | 0.99028 | 0.99030 | -0.0025 % | pass |
| ss, low passives | 101.11 | 0.99028 | 0.99030 | -0.0026 % | pass |
| ff, high passives | 108.26 | 0.99091 | 0.99093 | -0.0020 % | pass |

## Error-and-noise model

`signoff sim CONFIG model SUFFIX -j 1` at commit d8ce11f (doc/model.md; rows ripple, atten_100, atten_10k, thd and the stretch row dynamic_range). The capacitors follow the kit's plates at each crossing's capacitor corner, and each figure is the worst over the search's code and its two neighbours.

| Crossing | Code | A | ca (fF/um2), dw (um) | Ripple (dB) | 100 Hz (dB) | 10 kHz (dB) | THD (dBc) | OTA noise (uV) | DR (dB) | 1 kHz gain (dB) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow, hot | 7 | 99.9 | 2.23, 0.245 | 0.338 | 30.08 | 28.49 | -98 | 204 | 58.0 | -5.957 | pass |
| fast, cold | 6 | 100.1 | 1.78, 0.055 | 0.303 | 29.59 | 28.86 | -114 | 186 | 58.8 | -5.955 | pass |
| fast, hot, 1.7 V | 8 | 101.3 | 1.78, 0.055 | 0.303 | 29.59 | 28.85 | -90 | 244 | 56.5 | -5.957 | pass |
| ss, low passives | 8 | 101.2 | 1.78, 0.055 | 0.303 | 29.59 | 28.85 | -108 | 192 | 58.6 | -5.956 | pass |
| ff, high passives | 6 | 101.4 | 2.23, 0.245 | 0.338 | 30.08 | 28.48 | -113 | 196 | 58.3 | -5.958 | pass |

The response follows the capacitor corner and hardly the transistors. High capacitors raise the ripple to 0.338 dB, as at ss_cold, and low ones lower the 100 Hz attenuation to 29.59 dB, as at ff_hot. The distortion rises most at the fast, hot crossing with the 1.7 V supply, where the OTA's output headroom is least, and stays 30 dB inside the row. The dynamic range misses the 60 dB stretch row at every crossing by 1.2 to 3.5 dB, because the OTAs' sampled noise sets 84 to 86 % of the output variance at each (doc/model.md).

Before the capacitors followed the kit and the noise its closed loops (commit db7a242, at the search's code alone), every crossing gave a ripple of 0.303 dB, 29.84 to 29.85 dB at 100 Hz, 28.68 to 28.69 dB at 10 kHz and a dynamic range of 49.0 to 50.9 dB.

## Calibration under mismatch

`signoff sim signoff/empal.toml cal --corner ss_cold --samples 10` and the same with `--corner ff_hot` (rows ota_gain_mismatch, 92 to 108, and cal_cycles), at commit a911554 with the OTA, bias and trim_load extracted (tail and bias resized for matching, start-up injector to vss) and the comparator strobe that ends with p2d. Each sample draws mismatch between the replica and the filter OTA with the fixed seeds of the configuration. The nominal run of each corner is listed first.

| Run | ss_cold code | ss_cold chord / small-signal | ss_cold OTA gain | ff_hot code | ff_hot chord / small-signal | ff_hot OTA gain |
|---|---|---|---|---|---|---|
| nominal | 7 | 100.77 / 99.04 | 100.71 | 7 | 100.30 / 100.69 | 100.36 |
| sample 1 | 7 | 99.08 / 97.66 | 100.08 | 7 | 99.16 / 99.53 | 99.95 |
| sample 2 | 7 | 98.90 / 97.06 | 100.69 | 7 | 99.43 / 99.82 | 100.53 |
| sample 3 | 7 | 99.70 / 98.00 | 100.75 | 7 | 99.59 / 99.71 | 100.31 |
| sample 4 | 7 | 99.85 / 98.94 | 99.16 | 7 | 99.75 / 100.18 | 99.50 |
| sample 5 | 7 | 100.47 / 99.07 | 99.91 | 7 | 100.14 / 100.54 | 99.92 |
| sample 6 | 6 | 99.75 / 97.00 | 101.46 | 6 | 98.16 / 98.49 | 99.28 |
| sample 7 | 8 | 101.70 / 100.51 | 102.23 | 8 | 102.19 / 102.54 | 102.70 |
| sample 8 | 7 | 101.00 / 99.95 | 101.79 | 7 | 100.52 / 101.00 | 101.09 |
| sample 9 | 7 | 99.92 / 97.18 | 99.97 | 7 | 99.88 / 100.21 | 100.06 |
| sample 10 | 6 | 98.94 / 97.47 | 97.73 | 7 | 101.29 / 101.71 | 100.67 |

Every search ends in 17 cycles. The filter OTA's gain at the chosen code spans 97.73 to 102.23 at ss_cold and 99.28 to 102.70 at ff_hot. At ss_cold the replica's chord gain lies 0.9 to 2.8 % above its small-signal gain, against 0.5 % in the plan, and at ff_hot 0.1 to 0.5 % below it. The difference is not explained yet; every sample is inside 92 to 108 at both corners.

Before the resize for matching, the same commands with the first tail and bias gave (doc/design_review.rst, finding 20) 97.04 to 103.14 at ss_cold and 98.99 to 101.55 at ff_hot. After the resize, with the first start-up, 6 of 10 samples at ss_cold chose code 1111 at 79.9 to 83.7, because the bias had settled in a second state (commit 1390a85; failures.md, "Bias held in a second state by its start-up device"). The tt run of 10 samples is the locked row ota_gain_mismatch, in CI.

Before the strobe was shortened, the same tt run on the extracted cells spread from 92.9 to 114.5, because the StrongARM flipped inside its strobe (failures.md).

## Overload recovery

The overload bench (`benches/overload.sp`) runs the whole filter on the extracted core through reset and calibration, as the filter bench does. From 260 us vin then carries 1 Vpp at 1 kHz for 0.5 ms, which is one positive half period, and at the zero crossing that ends it the amplitude drops to the 0.1 V tone, which runs for 2 ms. `empal/overload_post.py` reads vout 50 ns before the end of each phase 2 and compares it with the ladder at its design values with ideal amplifiers, fed from rest with the same input samples. We measure:

- the amplitude error against the ideal ladder over the first whole tone period after the burst and over the last one
- the recovery time, from the first output sample after the burst to the end of the first one-period window after which every window, moved one sample at a time, stays within 1 dB (or 0.1 dB) of the ideal ladder
- the peak distance of each integrator output from vcm, and the time it spends beyond vcm +- 0.35 V
- the supply current a clock period at a time, the trim code and whether cal_done stays asserted

One tone period (1000 us) is the shortest recovery time. The 2 ms of tone hold 199 samples after the burst, so 1990 us is the longest the run can report. The burst is the full-scale input of the ladder's scaling (doc/ladder.md) and has a large low-frequency content, so it also excites the slow pole pair near 268 Hz. Both records still carry that transient at the end of the run, which is why the last tone period has a mean of about 26 mV in the ideal ladder too.

The figures are from `make overload CORNER=tt`, `make overload CORNER=ss` (ss_cold) and `make overload CORNER=ff` (ff_hot) at commit e3112ad, three runs at once beside other jobs on the machine, each on one thread, taking 9.8, 10.9 and 10.0 min. The same runs at f48890c, before the ideal mean was printed, gave the same figures. The post script now prints offset_mv as the mean of vout less the ideal ladder's over the last period, as the filter bench does, and the ideal mean as ideal_mean_mv. The table gives both from the runs at e3112ad, which printed the two means, and the post script of commit 27e997c, rerun on the tt run folder of `make overload CORNER=tt` at bd399dd, gives -0.29 mV for the new offset_mv at tt.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_db_period_1: first period after the burst (dB) | +0.037 | -0.090 | +0.059 |
| error_db: last period (dB) | +0.073 | -0.008 | +0.091 |
| recovery_1db_us (us) | 1000 | 1000 | 1000 |
| recovery_0p1db_us (us) | 1000 | 1860 | 1210 |
| gain_1k_db: last period (dB) | -6.11 | -6.19 | -6.09 |
| vout_amplitude_mv: last period (mV) | 49.49 | 49.03 | 49.59 |
| mean of vout, last period (mV) | 25.94 | 25.73 | 26.24 |
| ideal_mean_mv: the same for the ideal ladder (mV) | 26.24 | 26.24 | 26.24 |
| offset_mv: the difference of the two (mV) | -0.30 | -0.51 | 0.00 |
| peak_o1_mv (mV) | 270.9 | 307.9 | 268.8 |
| peak_o2_mv (mV) | 135.3 | 148.4 | 136.9 |
| peak_o3_mv (mV) | 165.4 | 175.5 | 147.3 |
| peak_o4_mv (mV) | 208.8 | 222.2 | 214.8 |
| peak_o5_mv, vout (mV) | 182.6 | 180.3 | 182.2 |
| peak_o6_mv (mV) | 140.5 | 145.7 | 142.7 |
| outside_o1_us to outside_o6_us (us) | 0 | 0 | 0 |
| supply_before_ua: before the burst (uA) | 334.42 | 233.50 | 461.82 |
| supply_max_ua: largest clock-period mean after it (uA) | 334.44 | 233.50 | 461.85 |
| supply_last_ua: last tone period (uA) | 334.42 | 233.50 | 461.82 |
| power_mw: last tone period (mW) | 0.602 | 0.397 | 0.877 |
| trim_code | 7 | 8 | 7 |
| cal_done_held | 1 | 1 | 1 |

The filter recovers at every corner. The first period after the burst is already within 0.1 dB of the ideal ladder, and the 1 dB band holds from there on. At ss_cold and ff_hot later windows leave the 0.1 dB band again, which puts their 0.1 dB recovery times at 1.86 ms and 1.21 ms. At ss_cold that is only 0.13 ms before the longest time the run can report, so a longer tone would be needed to show that the error stays inside 0.1 dB.

No integrator output leaves vcm +- 0.35 V (the largest is integrator 1 at 308 mV at ss_cold), so the burst does not clip and these runs do not test recovery from clipping. A larger burst can be run with `make overload AMPLITUDE=...`. The supply current after the burst stays within 0.03 uA of its value before it, the trim codes are those of the cal bench at each corner, and cal_done stays asserted. The mean of vout over the last period is within 0.6 mV of the ideal ladder's, so the burst leaves no offset of its own.

### Clipping

A burst of 0.8 V amplitude at 4 kHz (`make overload CORNER=C AMPLITUDE=0.8 FREQ=4000`, two periods of burst and then the 0.1 V tone at 4 kHz) drives integrators 1 and 4 beyond vcm +- 0.5 V. These runs are of commit 06dbac4, made in the clone of its CI after the sign-off, with the drawn cells extracted. The runs of the switches before the resize (tt at commit b3f20c8, ss_cold at e231468) are beside them.

| Figure | tt | ss_cold | tt, before the resize | ss_cold, before the resize |
|---|---|---|---|---|
| peak_o1_mv, integrator 1 (mV) | 569.8 | 565.9 | 567.0 | 571.2 |
| peak_o4_mv, integrator 4 (mV) | 544.7 | 541.1 | 539.9 | 559.3 |
| peak_o5_mv, vout (mV) | 349.8 | 351.8 | 349.9 | 349.2 |
| outside_o1_us, outside_o4_us: time beyond vcm +- 0.5 V (us) | 233.8, 189.3 | 228.4, 188.9 | 238.7, 189.3 | 233.4, 188.8 |
| error_db_period_1: first tone period after the burst (dB) | +0.093 | +0.090 | +0.025 | +0.031 |
| error_db: last tone period (dB) | +0.094 | +0.099 | +0.049 | +0.146 |
| recovery_1db_us (us) | 250 | 250 | 250 | 250 |
| recovery_0p1db_us (us) | 1980 | 1960 | 520 | not recovered |

At both corners every tone period after the burst is within 0.17 dB of the ideal ladder, and the last one within 0.1 dB, so both runs count as recovered to 0.1 dB, after 1.98 and 1.96 ms: the error of the periods in between stays 0.08 to 0.17 dB. vout itself stays inside vcm +- 0.5 V.

### Supply rejection

`make psrr` runs the filter bench at tt with vin at vcm and a 10 mV, 1 kHz tone on vdd, the drawn cells extracted. In the clone of commit 06dbac4, after its CI, the last tone period of vout holds 211.6 uV at 1 kHz, a rejection of 33.5 dB from vdd to vout (row-less figure rejection_db, `build/psrr`). The run went at low priority beside the end of that CI, so its run time is not a measure of the deck.

## Start-up with a slow supply

rst_n must stay low until vdd is inside 1.7 to 1.9 V with the clock running. trim_search counts its nine-cycle wait from the release, so the wait covers the bias after a release at the end of the supply ramp, but not a reset that rises with the supply. A later low pulse on rst_n holds the filter in reset and restarts the search from its first bit, so it recalibrates the part (cal_restart, doc/blocks.md). The datasheet gives the rule with rst_n in its pin table.

The cal_slow_ramp bench (`benches/cal_slow_ramp.sp`) shows the rule. It ramps vdd from 0 to the corner's supply in 1 ms, with vcm, vref and the clock amplitude following the ramp and the clock running throughout, and releases rst_n at the end of the ramp. It shares the bias, phases, calibrator, search logic and filter OTA with cal_ramp through `benches/cal_search.inc`. The breakpoint sources of `benches/time_steps.inc` run from one clock period before the release to the end of the run, because the comparator is disabled while rst_n is low. The ramp adds about 10,400 time points to the 11,500 of cal_ramp, and about 2 min to its run time. The project rows ota_gain_slow_ramp (92 to 108) and cal_cycles_slow_ramp (40 cycles or less) judge its figures.

The runs below were made with `signoff sim signoff/empal.toml cal_slow_ramp --corner CORNER` at commit 2ca758e under `/usr/bin/time -v`, each ngspice run on one thread, with the OTA, bias and trim_load extracted. The tt run was the only one of ours on the machine, and the ss_cold and ff_hot runs ran together. One run of cal_ramp at tt takes 1.7 min on its own (`signoff sim signoff/empal.toml cal_ramp --corner tt` at commit f6589c3).

| Corner | Code | Filter OTA gain | Cycles from release to cal_done | Accepted time points | Run time (min) |
|---|---|---|---|---|---|
| tt | 7 | 100.30 | 17 | 21,930 | 3.5 |
| ss_cold | 8 | 100.80 | 17 | 21,897 | 3.8 |
| ff_hot | 7 | 99.63 | 17 | 22,661 | 3.7 |

Every corner picks the code of cal and cal_ramp, in 17 cycles, and the supply is at its final value in all four step phases.

In the CI run of 44f90d6, with the tail and bias resized for matching and the start-up injector to vss, the rows read code 6 and 98.75 at tt, code 7 and 100.93 at ss_cold and code 7 and 100.40 at ff_hot, each in 17 cycles, the codes that the cal bench chooses at those corners in the same run.

The bench reads the filter OTA's input at the two output crossings with FIND ... WHEN. cal, cal_ramp and cal_restart first took the crossing times and read the input at them through `$&`, which keeps six significant digits. That is 1 ns near 180 us against about 130 ns between the crossings, so their gain readings moved in steps of about 0.8 %, and at the 1.17 ms of this bench it would be 10 ns. They now read it as this bench does. With a 10 us ramp (`--at t_ramp=10u --at t_release=10u`, commit 2ca758e) this bench reads 100.21 at tt and 100.75 at ss_cold, where cal_ramp reads 100.26 and 101.03 at the same codes (commit f6589c3). A development copy of this bench with cal_ramp's reading gave 101.03 at ss_cold, so the difference comes from the reading alone.

### Release outside the rule

In the bench, a reset that rises with the supply is seen as released where the supply crosses the logic input's threshold, half the final supply. The same bench with a 300 us ramp and rst_n released at 150 us, where the supply crosses half its final value, therefore runs the wait and all four comparisons before the supply is up. The runs are `signoff sim signoff/empal.toml cal_slow_ramp --corner CORNER --at t_ramp=300u --at t_release=150u` at commit 2ca758e. The supply is read at the start of each step phase.

| Corner | Code | Filter OTA gain | Supply, bit 3 | Supply, bit 2 | Supply, bit 1 | Supply, bit 0 |
|---|---|---|---|---|---|---|
| tt | 8 | 103.57 | 1.425 V | 1.545 V | 1.665 V | 1.785 V |
| ss_cold | 14 | 120.28 | 1.346 V | 1.459 V | 1.573 V | 1.686 V |

A trial bit is kept when the comparator decides that the replica's gain is low. Against the codes that the same corners choose under the rule (7 at tt and 8 at ss_cold), the decisions that differ are bit 3 at tt, taken at 1.43 V, and bits 2 and 1 at ss_cold, taken at 1.46 and 1.57 V. At ss_cold the filter OTA ends at 120.28, outside the 92 to 108 of ota_gain. Both searches still end in 17 cycles, so cal_done alone does not show the fault. The two runs took 1.5 min each, side by side.

The same two runs at commit 6a4e19b, with the tail and bias resized for matching and the start-up injector to vss, pick code 8 at both corners, where the filter OTA reads 105.48 at tt and 104.50 at ss_cold, against codes 6 and 7 under the rule in the CI run of 44f90d6. The supply at the step phases is the same as above. Both gains now fall inside 92 to 108, but the codes still differ from those under the rule by one and two steps, so the case stays outside the rule: nothing in the IP guards a search on a rising supply.
