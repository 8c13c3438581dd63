Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete
cases through the plan and reported only faults they could show. Each finding below has the
failing case, its severity, the fix taken into the design, and the run or test that covers it.
A covering run that has not been made yet is marked *not run*, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 1
     - Calibration sign. A rising step on the replica's inverting input moves its output down
       while the reference step rises, so the preamplifier sees the same sign for every code
       and the search ends at 0000 or 1111.
     - blocks ota_gain
     - The divider's free plate falls from vref to vcm while the preamplifier's reference
       input rises from vcm to vref, so both steps rise and the comparison balances at the
       threshold.
     - ``benches/cal_forced.sp`` at tt: 0 of 3 decisions high at code 0000, 3 of 3 at 1111.
       The case with R_B moved by 10 % is *not run*.
   * - 2
     - Trim step and threshold. Binary series segments are linear in the code, so a wide
       range gives a 5.2 % step at code 0, and a divider nulling at exactly 100 lets the gain
       land a whole step low, near 91 with mismatch.
     - blocks ota_gain_mismatch
     - Trim range 0.78 to 1.28 of the mid-code gain (steps 4.3 % to 2.7 %), divider of
       1 Cu : 101 Cu nulling at A = 102, switch residual under a tenth of the LSB segment.
     - ``benches/ota_codes.sp`` at tt, ss_cold and ff_hot: monotonic, steps 2.6 to 4.2 %.
       The span is 0.771 to 1.261 of the code-7 gain, short of 0.78 to 1.28 (listed). Rows
       ota_gain and ota_gain_mismatch of the cal bench. The logic bench over every code is
       *not run*.
   * - 3
     - Calibration noise and charge. A 5 pF divider gives 1.15 % rms kT/C, 0.8 % switch
       charge and 2 % output coupling, and transient runs never show it.
     - blocks ota_gain in silicon
     - Divider of about 51 pF in equal 0.5 pF cells; replica output load under 0.8 pF.
     - .noise of the replica in its phase-2 connection is *not run*.
   * - 4
     - Headroom designed at the wrong corner. A constant-gm bias doubles every overdrive from
       ss_cold to the fast, hot, 1.7 V case, so at 85 C no output level keeps both stacks
       saturated.
     - blocks tone_error, thd, ota_gain at ff_hot
     - nfet_01v8_lvt input pair; output stack and tail sized for a saturation voltage of
       0.2 V or less in the fast, hot, 1.7 V case.
     - ``benches/ota_codes.sp`` over vcm +- 0.35 V at the three corners and at ff, 85 C,
       1.7 V: incremental gain at the swing ends within 1.9 % of the gain at vcm, every
       device 66 mV or more above saturation.
   * - 5
     - Settling at ss_cold. The heaviest load needs 4.7 us for 0.01 % against a 4 us budget,
       6.2 us with a 20 kohm switch.
     - costs margin
     - gm of 130 uS or more at ss_cold; transmission gates under 5 kohm at ss_cold.
     - ``benches/settling.sp`` takes the closed-loop poles of integrator 3 in both phases
       with its switches on at their real resistance (project row integrator_settling).
       With the product ladder's capacitors and the Ki-89 reset gate: 1.90 us at tt,
       1.54 us at ss_cold, 1.57 us at ff_hot (sim settling at each corner). The crossing
       runs in doc/corners.md were made before the gate, on the first ladder's values.
   * - 6
     - Chord gain. The replica measures the gain over a 0.25 V step while the filter uses the
       small-signal gain near vcm; they differ by about 2 % if the output resistance falls
       near the swing limit.
     - costs margin
     - Chord gain within 0.5 % of the small-signal gain at vcm.
     - ``benches/cal.sp`` prints both. At tt the replica's chord gain is 99.92 against a
       small-signal gain of 99.75 (0.17 %).
   * - 7
     - Tone length. A 268 Hz pole pair still holds several percent of transient after 2 ms,
       so the last period differs from the steady-state gain by up to 0.14 dB.
     - costs margin of the goal
     - The filter bench's reference runs the model's difference equations on the same input
       samples from the same start, with the same last-period fit.
     - filter bench post script (empal/filter_post.py) and tests/test_measure.py.
   * - 8
     - Offset margin. With 4 mV sigma per OTA the 30-sample 3 sigma estimate scatters past
       15 mV on 5 to 16 % of seeds.
     - costs margin
     - OTA input offset sigma of 3.5 mV or less.
     - ``empal/offset.py`` (row output_offset), 30 samples at tt with the core extracted:
       OTA offset sigma 2.39 mV, output_offset -0.031 to 0.116 mV as mean +- 3 sigma
       (doc/offset.md). With the product ladder only OTA 6 reaches vout, with a weight of
       -0.0099.
   * - 9
     - CI time. A deck whose step is tied to the 5 ns edges needs 500k points, about 25 min a
       corner, and 2-core machines double the total.
     - minor
     - The filter deck leaves the step to the sources' breakpoints and saves only the nodes
       it measures; planted faults aim at short benches.
     - one tt and one ss_cold filter run timed on one thread (README).
   * - 10
     - Load termination. The specification names the sixth integrator, while the reference
       ladder whose sizes and weights the specification requires terminates on the fifth.
     - deviation
     - The reference ladder is followed; the datasheet states the deviation.
     - tests/test_ladder.py reproduces the published weights from the rebuilt network.
   * - 11
     - Switch charge. GOC cancels the stored OTA offset but not the charge that opening
       switches leave on a summing node every cycle; an error of 0.25 mV at the fourth
       integrator's input gives about 16 mV at vout with a conventional weight of 62.71.
     - blocks output_offset
     - Switches on ci, x and y are small, with ci-y sized so that its charge offsets that of
       the others. Each integrator's residual charge is measured on transistors at every
       corner and carried through the ladder's charge equations.
     - ``benches/switch_charge.sp`` measures each integrator's charge a cycle with zero
       input, and its post script carries it through the charge equations. The project row
       switch_charge_offset gave 5.1 mV at tt, 4.2 mV at ss_cold and 6.0 mV at ff_hot on
       the reference ladder, and gives 0.04, -0.28 and 0.55 mV on the product ladder. The
       offset bench adds the tt figure to every mismatch sample (doc/offset.md).
   * - 12
     - Unsettled bias at calibration. If rst_n rises while the supply is still ramping, the
       first decisions are taken on a half-current replica and a high-gain part keeps a code
       that is too high.
     - blocks ota_gain at start-up
     - trim_search waits at least eight clock cycles after reset release before its first
       autozero; 40 cycles leave room.
     - ``benches/cal_ramp.sp`` releases rst_n at the end of a 10 us supply ramp. At tt it
       picks the same code 7 in 17 cycles, with a filter OTA gain of 100.3 (project rows
       ota_gain_ramp and cal_cycles_ramp).

Second round
------------

The plan was changed to the product ladder and read again (findings 13 to 22). Model figures
are from ``python3 -m empal.swing`` and ``python3 -m pytest -q tests``; transistor figures
name their bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 13
     - The reference ladder has one transmission zero at DC and attenuates 3.5 dB at 100 Hz
       against 26 dB.
     - blocks atten_100
     - Product ladder from the third-order 0.25 dB Chebyshev prototype, three zeros at DC
       (``empal/synthesis.py``, ``cells/ladder.spice``). The reference ladder is a test case
       in ``tests/cases/``.
     - ``tests/test_product_ladder.py``: 29.9 dB at 100 Hz, 28.7 dB at 10 kHz, 60.9 dB a
       decade below 100 Hz with ideal amplifiers. The model bench (rows atten_100, atten_10k)
       gives 29.84 and 28.69 dB at tt with the OTA from transistor runs (doc/model.md).
   * - 14
     - The right-direct form closes a capacitive loop between two phase-2 OTAs with a 10.7 us
       mode at ss_cold and ripples 0.87 dB at A = 92.
     - blocks tone_error, ripple
     - Two-phase leapfrog, every coupling switched between a phase-1 and a phase-2
       integrator.
     - ``tests/test_product_ladder.py`` at A = 92, 100 and 108: ripple 0.301 to 0.302 dB,
       28.7 dB or more at both points; 263.3 Cu against 280 Cu.
   * - 15
     - The load termination cannot damp the sixth integrator without losing a zero at DC.
     - deviation
     - Load termination on integrator 5, stated in ``doc/ladder.md``.
     - the ideal response tests above, and the deviations of ``doc/datasheet.md``.
   * - 16
     - The odd integrators were the Nagaraj-86 core with C_h = C_int, and nothing showed the
       reference's equation (4) on transistors.
     - blocks the integrator types
     - ``cells/ki89.spice`` at positions 1, 3 and 5.
     - ``benches/ki89.sp`` (project row ki89_ratio): -0.0015 %, -0.0012 % and -0.0017 %
       from equation (4) at tt, ss_cold and ff_hot, before the reset gate of finding 18.
       The CI run recorded in the README repeats it.
   * - 17
     - One whole-filter run took 25 min a corner on one thread.
     - costs CI time
     - Breakpoint sources only through the search, KLU, a 1 us step limit, input samples
       taken from the tone source, and trapezoidal integration with ``xtrtol=25``.
     - Accepted time points fell from 107,517 to 60,014 on the product ladder at tt
       (development copies of the filter deck), and the tone error moved from +0.041 to
       +0.042 dB. With trapezoidal integration they fell from 62,613 to 19,777 (sim filter
       tt, commit 7e04e49), and the tone error moved from +0.024 to +0.013 dB. Run times
       are in the README, the trials in ``doc/failures.md``.
   * - 18
     - Finding 5 had no covering run.
     - costs margin
     - Settling from the closed-loop poles of integrator 3. Its hold phase was held back by
       the minimum y-to-vcm switch (14.6 us at ss_cold), so the Ki-89 cell resets y through
       a ladder tgate as well.
     - ``benches/settling.sp`` (project row integrator_settling): 1.54 us at ss_cold.
   * - 19
     - The switch-charge offset estimate did not match the settled mean of vout.
     - blocks output_offset
     - The filter bench prints the settled mean of vout (offset_mv).
     - The filter bench's mean had kept the ideal ladder's own last-period mean of 2.98 mV,
       the ring of its 268 Hz pole pair. Less that, the filter gives -1.40, -1.72 and -1.24 mV
       at tt, ss_cold and ff_hot (sim filter at each corner, commit 7d4215a), within 1.44,
       1.44 and 1.78 mV of the switch-charge estimate of 0.04, -0.28 and 0.55 mV. The
       common -1.4 mV is not traced (doc/failures.md). The row output_offset comes from the
       offset bench (finding 8).
   * - 20
     - The replica's chord gain is 1.9 % above the filter OTA's small-signal gain at ss_cold.
     - costs margin of ota_gain
     - Shown with mismatch runs; the cause is not found.
     - ``sim cal ss_cold --samples 10`` and ``sim cal ff_hot --samples 10`` with the core
       extracted: chord gain 0.9 to 2.7 % above the small-signal gain at ss_cold, ota_gain
       97.04 to 103.14 and 98.99 to 101.55, every sample inside 92 to 108 (doc/corners.md).
   * - 21
     - Without the bias wait, the first autozero falls before the bias settles.
     - blocks ota_gain at start-up
     - The nine-cycle wait and the ramp bench stay. A reset pulse in mid-search restarts it.
     - ``benches/cal_ramp.sp`` and ``benches/cal_restart.sp``: the same code in 17 cycles of
       the last release at tt, ss_cold and ff_hot (rows ota_gain_restart, cal_cycles_restart).
   * - 22
     - The leapfrog still couples ripple to gain and capacitor matching.
     - costs margin of ripple
     - LDI termination fix and the A0 = 100 corrections.
     - ``tests/test_product_ladder.py`` at A = 92 to 108 (0.302 dB or less). The model
       bench draws the kit's MIM matching 100 times and the ripple stays at 0.303 dB at every
       corner and crossing (doc/model.md, doc/corners.md).
   * - 23
     - The README's main command ``make sim CORNER=ss TEMP=-40`` failed on a fresh clone:
       make exported TEMP to iverilog, which takes it as its temporary folder, and the
       filter's drawn cells needed ``make layout`` first.
     - blocks the main job
     - The sim target depends on the logic and on the extracted cells of the configuration
       (file targets, one extraction per new GDS), and passes CORNER and TEMP to the deck as
       signoff's corner and ``--at temp=`` without exporting them.
     - ``.ci/run`` runs ``make sim CORNER=ss TEMP=-40`` on its clean checkout beside the
       sign-off and fails unless it ends with the row tone_error met.
   * - 24
     - Phase margin at ff, -40 C on the extracted core: 59.56 deg (ota_phase_margin) and
       59.74 deg (core_phase_margin) against 60 deg, with the unity-gain frequency at
       26.3 MHz against the mirror node pole near 55 MHz.
     - blocks a locked row at an allowed crossing
     - The compensation capacitor of each integrator went from 1 pF to 1.3 pF, which lowers
       the unity-gain frequency by about 20 % and leaves the poles in place
       (``doc/blocks.md``, "Phase margin").
     - Project rows ota_phase_margin_cold and core_phase_margin_cold (62 deg at ff_hot,
       -40 C): 65.67 and 65.78 deg (``signoff sim ... stability --corner ff_hot`` in each
       configuration, commit 29a7306). Every crossing of ``doc/corners.md`` reruns on the
       extracted cells at 9b03f8a, 65.7 deg at worst; settling 2.55 us at worst.
   * - 25
     - The OTA gain at code 7 spread with sigma 2.45 % of its mean over 30 samples at tt,
       so about one part in eleven would hold a filter OTA outside 92 to 108.
     - costs yield of ota_gain
     - Sensitivity of the gain to every device group, weighted by the kit's mismatch: the
       bias chain and the tail at low overdrive set 91 % of the variance. Tail and vbn
       diode 16/4, bias core 16/8 and bias mirror strings of the 50/2 unit, redrawn in
       common centroid with dummies (``doc/blocks.md``, "Gain matching"; ``doc/layout.md``).
     - Project row ota_gain_sigma (30 samples at tt, 0.012 or less): 0.0087 (``signoff sim
       signoff/empal.toml ota_codes --corner tt``, commit 29a7306), 0.67 to 1.06 % at the
       five crossings. The cal bench's 10 samples at ss_cold and ff_hot are in
       ``doc/corners.md``, "Calibration under mismatch".
   * - 26
     - vout kicks at every clock edge and no document said when to sample it.
     - minor
     - The filter bench saves clk, and its post script reads the glitch in each phase and
       the time after clk falls from which vout stays within 1 mV of its value at the end
       of phase 2.
     - The filter runs of the CI run of commit 44f90d6 at the three corners: valid 0.37 us
       after clk falls at worst, glitches 19 to 43 mV (``doc/blocks.md``, "Output timing");
       the datasheet's pin table and its plot of two clock periods.
   * - 27
     - With rst_n rising with a 300 us supply ramp, the search ran before the supply was up
       and picked code 14 (120.28) at ss_cold and code 8 (103.57) at tt (commit 2ca758e).
     - blocks ota_gain at start-up when rst_n is not held
     - The start-up rule in the README and in the datasheet's pin table: rst_n stays low
       until vdd is inside 1.7 to 1.9 V with the clock running, and a later rst_n pulse
       recalibrates. A supply-ready condition inside the IP is not built.
     - ``benches/cal_slow_ramp.sp`` (1 ms ramp, rst_n released at its end), project rows
       ota_gain_slow_ramp and cal_cycles_slow_ramp at the three corners; the case outside
       the rule, with ``--at t_ramp=300u --at t_release=150u``, is recorded in
       ``doc/corners.md``, "Start-up with a slow supply": code 8 at tt and ss_cold at
       6a4e19b, against 6 and 7 under the rule.

Fourth round
------------

The landed work up to commit 01afe73 was read again as netlists, decks, model code, layout
and waveforms (findings 28 to 33). The covering runs below name their commit; the rows of
the final sign-off are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run or test
   * - 28
     - The stability benches closed the OTA with a wire or tied ci to out, so C_int, C_h
       and the ci-to-x switch were out of the loop. Integrator 4's hold loop, opened at the
       OTA gate with the extracted cells, gave 49.7 deg at ss_cold and 44.8 deg at ss with
       low passives, -40 C and 1.7 V, because the ci-to-x gate (0.42/0.15 n-LVT with
       0.42/0.35 p-LVT) was 42 kohm at vcm at ss_cold.
     - blocks ota_phase_margin (the row did not measure the loop the filter closes)
     - The ci-to-x gate is 3/0.15 n-LVT with 2/0.35 p-LVT, and the ci-to-y gate
       6.3/0.15 with 6.1/0.35 of the standard threshold, which balances its charge and
       keeps its hold-phase leakage out of the settling (``doc/failures.md``, "Leakage of a
       wide ci-to-y gate in the hold phase"); ng_switches is redrawn. Both stability benches
       open the six integrators' own hold and transfer loops (``benches/integrator_loops.inc``)
       at the OTA gate by double injection through a 0 V source in nagaraj86, and print the
       lowest margin with its loop.
     - ota_phase_margin and core_phase_margin from the rebuilt benches: 73.8, 64.8 and
       74.3 deg at tt, ss_cold and ff_hot, the lowest from integrator 3's transfer loop, and
       72.2 deg at ff_hot, -40 C (``signoff sim signoff/empal.toml stability --corner
       tt,ss_cold,ff_hot``, commit e50a79f); the crossings on the extracted cells are in
       ``doc/corners.md``, where integrator 3's transfer loop has 61.2 deg with slow
       transistors, low passives, -40 C and 1.7 V, short of the project's 62 deg
       (``signoff/pending``); an LVT device in the ci-to-y gate mends that margin but puts
       integrator_settling over 4 us at ff_hot (``doc/failures.md``); integrator_settling
       2.01, 2.50 and 1.64 us and the switch-charge offset -0.09, -1.79 and +1.56 mV at the
       same commit; the final CI's rows are in the README.
   * - 29
     - The offset's switch-charge share was a constant copied from an earlier switch_charge
       run, and its test checked the output against the same constant. The sigma left out
       the mismatch of the switches' own charge.
     - figure not from a simulation at its corner
     - ``benches/offset_charge.sp`` simulates the residual switch charge into node 6 at the
       chosen code and the row's corner, inside the offset command, and every mismatch
       sample draws its own switches, so the spread of output_offset holds the charge
       mismatch (``doc/offset.md``).
     - ``tests/test_offset.py`` feeds a known charge and checks vout = q / c65. The
       charge deck at commit 105126f: output_offset -0.169 to 0.065 mV at tt (4 samples),
       with the nominal charge of 0.0017, -0.141 and 0.220 fC a cycle at tt, ss_cold and
       ff_hot (``doc/offset.md``). The first whole CI of the resized switches lost 15 of the
       30 samples, whose two cycles disagreed at reltol 1e-5; the deck now runs with
       trtol=1 (``doc/failures.md``, "Charge deck cycles that disagree at reltol 1e-5").
   * - 30
     - The model took every capacitor ratio at its nominal value at every corner, and the
       plates were solved for a perimeter term that the kit's combined models do not have.
     - costs margin of ripple_stretch
     - Every plate in cells/ is sized from ca (w + dw)(l + dw) at tt. The model simulates a
       plate of every drawn side at the corner, fits ca and dw, and takes every capacitor
       from them (``doc/model.md``, "Capacitors"; ``doc/failures.md``, "Capacitor plates and
       the kit's MIM formula").
     - ``tests/test_model.py::test_plate_from_the_formula_is_the_kits`` holds one plate
       against the kit's value. Model rows at the three corners: ripple 0.303, 0.338 and
       0.303 dB, 100 Hz 29.84, 30.08 and 29.59 dB (``signoff sim signoff/empal.toml model
       --corner C`` at commit d8ce11f; the final CI's rows are in the README).
   * - 31
     - The OTA noise was weighted by one pole at the open-loop unity-gain frequency with a
       feedback factor of 1 up to 1 GHz, and no test checked it against a known answer.
     - the stretch figure and its stated cause were wrong
     - The density is weighted by each integrator's closed loop in each phase, with the
       simulated complex A(f) formed again for the phase's load and the feedback factor from
       the network (``doc/model.md``, "Noise").
     - ``tests/test_model.py``: test_ktc_of_one_branch and test_single_pole_amplifier_sample.
       dynamic_range 58.3, 60.2 and 56.5 dB at tt, ss_cold and ff_hot (commit d8ce11f),
       with its reason renewed in ``signoff/pending``.
   * - 32
     - The datasheet did not serve an integrator: power at tt and for vdd only, no pin
       currents, no vout load, input impedance, aliasing band, clipping level, views or
       area, pin names other than the netlist's, a Status word that named the schematic
       beside an extracted source, ``make help`` failing and no DRC in ``make layout``.
     - minor, several
     - The generator writes each of these from the runs (``empal/datasheet.py``); the model
       prints the passband change with a resistor on vout; ``make psrr``, ``make
       output_load`` and ``make overload ... FREQ=`` make the runs it reads; ``make help``
       lists the targets and ``make layout`` runs DRC, LVS and extraction through signoff.
     - ``tests/test_datasheet.py``; ``doc/datasheet.md`` written by ``make datasheet`` in the
       clone of the CI of commit 06dbac4 after its sign-off, with the supply rejection (33.5 dB
       at tt), the vout load steps (``signoff/pending`` for ff_hot) and the clipping runs at tt
       and ss_cold made there (``doc/corners.md``)
   * - 33
     - The settled mean of vout differed from the switch-charge estimate by a common
       -1.4 mV at every corner, not traced.
     - minor
     - Traced rather than mended. The switch charge released at each Ki-89 node after the
       reset, about -5 fC a cycle, has no weight at DC but rings through the ladder's slowest
       pole (time constant 204 cycles), so the last-period mean after 2 ms is not a settled
       offset (``doc/offset.md``; ``doc/failures.md``, "Unsettled mean of vout").
     - The filter at tt with ``--at tone_amp=0`` (``doc/failures.md``). The Gear run with
       reltol 1e-5 and chgtol 1e-18 was stopped after 3.7 h without an end, so the
       simulator's share is not measured by it.
