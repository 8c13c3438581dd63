# Crossings and mismatch

The three signoff corners pair slow transistors with cold, high passives and a low supply, and fast transistors with hot, low passives and a high supply. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI. Every figure is from the schematic.

| Crossing | Command suffix | Transistors | Passives | Supply | Temperature |
|---|---|---|---|---|---|
| slow, hot | `--corner ss_cold --at temp=85` | ss | high | 1.7 V | 85 C |
| fast, cold | `--corner ff_hot --at temp=-40` | ff | low | 1.9 V | -40 C |
| fast, hot, low supply | `--corner ff_hot --at vdd=1.7 --at vcm=0.85` | ff | low | 1.7 V | 85 C |
| slow transistors, low passives | `--corner ss_passive_low` | ss | low | 1.7 V | -40 C |
| fast transistors, high passives | `--corner ff_passive_high` | ff | high | 1.9 V | 85 C |

`--at` sets the supply, the temperature and deck parameters but not the resistor and capacitor corners. The last two crossings are therefore extra corners of a configuration that `make crossings` writes to build/crossings/empal_crossings.toml (empal/crossings.py), so their commands start with `signoff sim build/crossings/empal_crossings.toml` instead of `signoff sim signoff/empal.toml`. At 1.7 V vcm is set to 0.85 V, and vref to 1.1 V where the deck uses it.

Two cases failed. Integrator 3 missed its settling budget with slow transistors and low passives, which the ki89 reset gate mended (rerun below). The comparator loses its 'high' decisions at the slow, hot crossing, which stands in signoff/pending and as the project row cal_sign_high_hot. Every other row holds at every crossing.

## OTA and trim_load

`signoff sim CONFIG stability SUFFIX`, lightest load in unity feedback (row ota_phase_margin, 60 deg or more):

| Crossing | Phase margin | Unity gain | Result |
|---|---|---|---|
| slow, hot | 68.9 deg | 16.2 MHz | pass |
| fast, cold | 60.2 deg | 27.2 MHz | pass, 0.2 deg of margin |
| fast, hot, 1.7 V | 65.5 deg | 24.6 MHz | pass |
| ss, low passives | 62.5 deg | 27.0 MHz | pass |
| ff, high passives | 67.2 deg | 16.1 MHz | pass |

`signoff sim CONFIG ota_codes SUFFIX` (rows trim_monotonic and trim_step_max, 4.3 % or less):

| Crossing | Gain at codes 7 and 8 | Codes 0 to 15 | Largest step | Chord error | gm | Result |
|---|---|---|---|---|---|---|
| slow, hot | 98.5, 101.8 | 76.0 to 124.1 | 4.19 % | 0.14 % | 127.1 uS | pass |
| fast, cold | 101.9, 105.3 | 78.6 to 128.5 | 4.25 % | 0.07 % | 174.5 uS | pass |
| fast, hot, 1.7 V | 96.5, 99.7 | 74.4 to 121.6 | 4.22 % | 0.16 % | 155.7 uS | pass |
| ss, low passives | 94.8, 98.1 | 73.3 to 119.4 | 4.11 % | 0.13 % | 173.2 uS | pass |
| ff, high passives | 104.6, 108.0 | 80.6 to 131.8 | 4.25 % | 0.07 % | 126.4 uS | pass |

Every crossing is monotonic, and the search threshold of 102 lies inside the trim range at each of them. The gain at vcm +- 0.35 V stays within 2 % of the gain at vcm (0.981 at worst, fast, hot, 1.7 V). The gm at the slow, hot crossing and with high passives is 126 to 127 uS, a little under the 130 uS that the plan sets at ss_cold.

## Bias

`signoff sim CONFIG startup SUFFIX`, 10 us supply ramp with seven OTAs (row bias_startup, 20 us or less):

| Crossing | Settling to 5 % | Bias current | Result |
|---|---|---|---|
| slow, hot | 14.6 us | 25.8 uA | pass |
| fast, cold | 12.7 us | 26.5 uA | pass |
| fast, hot, 1.7 V | 13.5 us | 35.7 uA | pass |
| ss, low passives | 15.1 us | 27.7 uA | pass |
| ff, high passives | 12.8 us | 24.3 uA | pass |

## Integrator 3 settling

`signoff sim CONFIG settling SUFFIX` (row integrator_settling, 4 us or less), with the first ladder's capacitors:

| Crossing | Transfer tau | Hold tau | settle_us | Result |
|---|---|---|---|---|
| slow, hot | 74.3 ns | 416 ns | 3.83 | pass, 4 % of margin |
| fast, cold | 40.4 ns | 114 ns | 1.05 | pass |
| fast, hot, 1.7 V | 47.9 ns | 151 ns | 1.39 | pass |
| ss, low passives | 36.6 ns | 549 ns | 5.06 | fail |
| ff, high passives | 74.6 ns | 196 ns | 1.80 | pass |

As at ss_cold (6.56 us), the slow mode was the hold-phase y-to-vcm switch of ng_switches, whose resistance is set by the slow transistors at -40 C.

The two slow crossings were run again with the product ladder's capacitors (ci3 = C_h = 56.4 Cu) and the ki89 reset gate that fixed the hold phase (doc/failures.md). The other three crossings were not rerun.

| Crossing | Transfer tau | Hold tau | settle_us | Result |
|---|---|---|---|---|
| slow, hot | 13.8 ns | 256 ns | 2.36 | pass |
| ss, low passives | 14.4 ns | 111 ns | 1.03 | pass |

## Calibrator, preamp and StrongARM

`signoff sim CONFIG cal_forced SUFFIX`, code forced to 0000 and 1111, three comparisons each (rows cal_sign_low, at most 0, and cal_sign_high, at least 3). At 1.7 V vref is 1.1 V (`--at vref=1.1`).

| Crossing | Preamp out, 0000 | Preamp out, 1111 | High at 0000 | High at 1111 | Result |
|---|---|---|---|---|---|
| slow, hot | -420 mV | +388 mV | 0 | 0 | fail |
| fast, cold | -378 mV | +435 mV | 0 | 3 | pass |
| fast, hot, 1.7 V | -475 mV | +370 mV | 0 | 3 | pass |
| ss, low passives | -421 mV | +305 mV | 0 | 3 | pass |
| ff, high passives | -366 mV | +504 mV | 0 | 3 | pass |

At the slow, hot crossing the preamp output has the right sign before every strobe, and the StrongARM resolves it correctly within 0.3 ns of the strobe. About 14 ns later, near the start of phase 1, its latch flips to the other side while the strobe is still high, and the SR latch follows (a diagnostic copy of the deck that writes the comparator's nodes, at ss_cold with `--at temp=85`). With every decision "low" the search would keep every bit and end at code 1111. The case is kept as the project row cal_sign_high_hot (cal_forced at 85 C at each corner) and listed in signoff/pending; the cause inside the comparator is not found yet (see failures.md).

## Integrator switches and clock phases

`signoff sim CONFIG ki89 SUFFIX`, one Ki-89 integrator clocked by nonoverlap through its ng_switches and input tgates (row ki89_ratio, within +-0.1 %):

| Crossing | A | Held over transferred | Equation (4) | Error | Result |
|---|---|---|---|---|---|
| slow, hot | 101.65 | 0.99034 | 0.99035 | -0.0013 % | pass |
| fast, cold | 105.23 | 0.99066 | 0.99067 | -0.0016 % | pass |
| fast, hot, 1.7 V | 99.55 | 0.99013 | 0.99015 | -0.0018 % | pass |
| ss, low passives | 97.99 | 0.98998 | 0.99000 | -0.0017 % | pass |
| ff, high passives | 107.93 | 0.99089 | 0.99090 | -0.0012 % | pass |

## Calibration under mismatch

`signoff sim signoff/empal.toml cal --corner ss_cold --samples 10 -j 1` and the same with `--corner ff_hot` (rows ota_gain_mismatch, 92 to 108, and cal_cycles). Each sample draws mismatch between the replica and the filter OTA with the fixed seeds of the configuration. The nominal run of each corner is listed first.

| Run | ss_cold code | ss_cold chord / small-signal | ss_cold OTA gain | ff_hot code | ff_hot chord / small-signal | ff_hot OTA gain |
|---|---|---|---|---|---|---|
| nominal | 8 | 100.44 / 98.56 | 100.51 | 7 | 99.49 / 99.90 | 100.00 |
| sample 1 | 9 | 98.51 / 97.01 | 96.57 | 8 | 100.53 / 100.97 | 99.50 |
| sample 2 | 8 | 99.33 / 96.61 | 98.01 | 7 | 99.19 / 99.62 | 98.50 |
| sample 3 | 7 | 98.57 / 96.71 | 98.01 | 6 | 97.30 / 97.68 | 97.04 |
| sample 4 | 8 | 99.14 / 95.94 | 97.04 | 8 | 102.01 / 102.37 | 100.51 |
| sample 5 | 6 | 100.03 / 98.78 | 100.00 | 6 | 99.58 / 100.01 | 99.49 |
| sample 6 | 11 | 101.32 / 99.29 | 98.99 | 9 | 101.96 / 102.57 | 100.51 |
| sample 7 | 8 | 100.66 / 98.78 | 101.55 | 7 | 99.52 / 100.03 | 100.00 |
| sample 8 | 7 | 99.26 / 97.01 | 99.00 | 7 | 100.39 / 100.77 | 100.00 |
| sample 9 | 8 | 97.57 / 96.21 | 97.04 | 8 | 101.14 / 101.56 | 100.51 |
| sample 10 | 7 | 98.47 / 96.91 | 96.57 | 7 | 100.13 / 100.51 | 99.50 |

Every search ends in 17 cycles. At ss_cold the replica's chord gain lies 1.3 to 3.3 % above its small-signal gain in every sample, against 0.5 % in the plan, and the filter OTA's gain at the chosen code spans 96.57 to 101.55. At ff_hot the chord gain lies 0.35 to 0.6 % below the small-signal gain, and the filter OTA spans 97.04 to 100.51. Every sample of ota_gain is inside 92 to 108 at both corners, with 4.6 of margin at the low end, so the chord-gain difference at ss_cold does not move a sample outside the row. The difference itself is not explained yet. The whole-corner runs take 12.6 min and 12.3 min on one thread.
