# Search logic

trim_search (`rtl/trim_search.sv`) waits nine clock cycles for the bias, then sets the four trim bits MSB first, one comparison of two cycles each, and raises cal_done and run on the 17th rising edge after rst_n rises. A trial bit is kept when the comparator says the replica gain is not above the divider threshold (high low), so the search ends on the largest code whose gain does not exceed the threshold, or on 0000 when every code exceeds it. The StrongARM is strobed at the end of phase 2, just after the rising edge, and its SR latch holds the decision until the next strobe. trim_search registers high on the falling edge and acts on it at the following rising edge.

## Search sequence

Edges are counted from the release of rst_n, so an edge at which rst_n is still low does not count. The bits b3 to b0 are those of the final code.

| Rising edge | State after it | trim after it | enable | cal_done, run | Action |
|---|---|---|---|---|---|
| before the first | WAIT | 0000 | 0 | 0 | |
| 1 to 8 | WAIT | 0000 | 1 | 0 | bias settling |
| 9 | COMPARE | 1000 | 1 | 0 | first trial |
| 10 | DECIDE | 1000 | 1 | 0 | strobe on 1000, registered at the next falling edge |
| 11 | COMPARE | b3 100 | 1 | 0 | bit 3 decided, next trial |
| 13 | COMPARE | b3 b2 10 | 1 | 0 | bit 2 decided |
| 15 | COMPARE | b3 b2 b1 1 | 1 | 0 | bit 1 decided |
| 17 | DONE | b3 b2 b1 b0 | 0 | 1 | bit 0 decided, search ends |
| 18 on | DONE | b3 b2 b1 b0 | 0 | 1 | nothing changes |

Edges 12, 14 and 16 are like edge 10: the state moves to DECIDE and no output changes. The bench checks every row of this table, 1 ps after every rising edge, in every search it runs.

## Self-checking bench

`rtl/tb/trim_search_tb.sv` drives trim_search with a behavioural replica and comparator. The replica gain is 78 + 3.3 c for code c (78.0 to 127.5, steps of 4.2 % at code 0 and 2.7 % at code 15), so the design threshold of 102 falls between codes 7 and 8 as it does for the typical part. At each rising edge the comparator takes the trim held over the cycle that just ended. If enable was high over that cycle, its output settles to "gain above the threshold" a set decision time after the edge. From 1 ns after the edge until then it shows the opposite value, the worst a resolving StrongARM can do. While enable is low its output is a random bit (fixed seed).

Each case below runs one search at each of 49 thresholds: just below (by 0.01), at and just above the gain of every code, and 102. That covers thresholds below code 0 and above code 15, and a gain equal to the threshold, which does not count as high. The expected code is found by scanning the 16 gains, independently of the search order.

| Case | Clock high, low (us) | Decision after the rising edge | Why |
|---|---|---|---|
| nominal | 5, 5 | 5 ns | normal operation |
| fast comparator | 5, 5 | 3 ns | shortest StrongARM delay |
| slow comparator | 5, 5 | 7 ns | longest StrongARM delay |
| short high phase | 4.5, 5.5 | 7 ns | shortest legal high and longest low time |
| long high phase | 5.5, 4.5 | 7 ns | longest legal high and shortest low time |
| late decision | 5, 5 | 4999.9 ns | decision settles 0.1 ns before the falling edge and must be taken |
| late decision, short high | 4.5, 5.5 | 4499.9 ns | the same at the shortest high time |
| late flip | 5, 5 | 5 ns | the latch turns to the wrong value 0.1 ns after the falling edge, which must not be taken |
| release before an edge | 5, 5 | 5 ns | rst_n rises 1 ns before a rising edge, which is then edge 1 |
| release after an edge | 5, 5 | 5 ns | rst_n rises 1 ns after a rising edge, which does not count |

We take a 10 us period with high and low times of 4.5 to 5.5 us as the legal clock. Each phase has to leave the integrators their 4 us settling time plus the nonoverlapping gaps, so a shorter phase is not a legal clock for the filter even though the logic would still work.

Eight more cases pulse rst_n low in a search (the comparator as in the nominal case). The outputs must return to their reset values at once (checked 1 ps after rst_n falls), stay there through any edge while rst_n is low, and the restarted search must end with the expected code on the 17th edge after the last release.

| Pulse | Falls | Width |
|---|---|---|
| in the wait | 7.5 us after edge 4 | 5 us |
| across comparison 1 to 4 (four cases) | in the step phase, 7.5 us after edge 9, 11, 13 or 15 | 5 us, across the strobe edge |
| before the second decision | 100 ns before edge 13 | 20 ns, released before that edge |
| across the last decision | 10 ns before edge 17 | 20 ns, released after that edge |
| after cal_done | 2.5 us after edge 19 | 5 us |

Besides the table checks, every search must raise cal_done exactly once and end on the expected code, and six more edges with a random comparator output follow cal_done. An output change at any instant other than a rising edge or the assertion of rst_n is a failure. The bench prints each failure with its case, threshold, edge and time, and then `failures = N`. The 882 searches take about 3 s.

Before the bench was committed, hand-made changes of the RTL were run against it in a scratch copy: high registered on the rising edge, the kept bit inverted, the last bit's decision inverted, eight wait cycles, enable left high, run left low, a synchronous reset and a DONE state that restarts. Each gave thousands of failures. Removing the reset of the decision register gives none, because that register is loaded again five microseconds before its first use.

rst_n is asynchronous to clk in the system. At the first edge after the release only enable and counter[0] change, so a release too close to an edge can at worst start the count one edge later (18 edges from that edge to cal_done).

## Reset test

`rtl/tb/trim_search_reset_tb.sv` runs three copies of trim_search and of the d_cosim wrapper trim_search_cosim side by side. rst_n is asserted at 100 ns and released at 42.5 us. The comparator output is unknown until the first strobe with enable high, and again once enable falls.

| Scenario | clk at the start | high at the start | rst_n at the start |
|---|---|---|---|
| 0 | unknown, low from 2 us | unknown | unknown |
| 1 | low, running | low | unknown |
| 2 | unknown until 20 us, then high | unknown | unknown |

trim, enable, cal_done, run and the wrapper's out vector are sampled every 50 ns and 1 ps after every clock edge, from the assertion of rst_n to 30 cycles after the release (21,199 samples). Each output that is X or Z at a sample counts once in `unknown_outputs`.

`bash rtl/tb/run.sh` compiles both benches into `build/logic/` and runs them. It fails when a bench does not compile, stops with an error or does not print its figure exactly once. `signoff sim signoff/empal.toml logic --corner tt` at commit c8a1bce printed `failures = 0` and `unknown_outputs = 0` in 3.2 s.

The planted fault `tests/faults/decision_sense_inverted.patch` registers the inverse of high, so the search ends on 1111 or 0000. Applied to a copy of the project, it gives `failures = 13622` and `unknown_outputs = 0`.

## Flow

`bash flow/run.sh` runs the stock OpenROAD flow of the kit ($FLOW_HOME, platform sky130hd) from `flow/config.mk` to the routed and filled design, with all outputs under `build/flow/`. The script then times the routed netlist (`6_final.v` with the flow's `6_final.spef`) in OpenSTA at the slow and at the fast corner, one Liberty file at a time, with cell and net delays derated by 0.95 (early) and 1.05 (late). It prints the worse slack of the two corners for setup and for hold, and the detailed router's DRC count from `5_2_route.json`. The flow's own `make lvs` fails as installed and is not run.

| Setting | Value |
|---|---|
| synthesis front end | slang (SYNTH_HDL_FRONTEND) |
| corners | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CORE_UTILIZATION | 30 % |
| NUM_CORES | 2 |
| clock | clk, 10 us, 0.25 ns uncertainty |
| high | input delay 3 to 7 ns after the rising edge |
| rst_n | input delay 0 to 1 us after the rising edge |
| outputs | output delay 0 to 1 us, 20 fF load |
| input drivers | sky130_fd_sc_hd__inv_2 |

Both Liberty corners lie outside the 1.7 to 1.9 V supply, at -40 C, where the clock-to-output delay of sky130_fd_sc_hd__dfrtp_1 is longest (ss) and shortest (ff). The rst_n budget is set for the flow's recovery and removal paths. In the system rst_n is asynchronous (see above).

Figures of `signoff sim signoff/empal.toml flow --corner tt` at commit c8a1bce:

| Corner | Setup slack (ns) | Worst setup path | Hold slack (ns) | Worst hold path |
|---|---|---|---|---|
| slow | 3997.795 | rst_n recovery at the decision register (falling edge) | 0.873 | counter[1] to itself |
| fast | 3999.006 | the same | 0.103 | counter[1] to itself |

The flow row figures are setup_slack_ns = 3997.795, hold_slack_ns = 0.103 and route_violations = 0 (the router's DRC count was 19, 23 and 12 after its first three iterations and 0 after the fourth). The setup slack is set by the 1 us port budgets. The longest register-to-register path, from the decision register to trim[2], takes about 3 ns at the slow corner.

Yosys maps the design to 797 um2 at tt. After placement, repair and clock tree there are 119 cells of 1137 um2 (18 registers, 42 logic cells, 4 clock buffers, 25 port and repair buffers of which 14 are hold delay cells, and 30 taps) in a core of 2500 um2 (45 % utilization) and a die of 2867 um2. The flow took 168 s and the whole command 172 s of wall time (210 s of CPU) on the shared machine.
