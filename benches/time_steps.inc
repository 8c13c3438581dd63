* Time-step breakpoints for the benches that run the comparator with a 10 us clock
* whose first rising edge is at 2.5 us. Included by cal, cal_forced, cal_ramp and cal_restart.

* BREAKPOINTS ACROSS THE PHASE EDGES
* These sources only place breakpoints 2 ns apart through the 46 ns after
* every clock edge. With longer steps across the phase edges, ngspice left the
* comparator's latches on the wrong side after rejected steps.
vstep1 step1 0 pulse(0 1m 2.5u 2n 2n 2n 5u)
vstep2 step2 0 pulse(0 1m 2.508u 2n 2n 2n 5u)
vstep3 step3 0 pulse(0 1m 2.516u 2n 2n 2n 5u)
vstep4 step4 0 pulse(0 1m 2.524u 2n 2n 2n 5u)
vstep5 step5 0 pulse(0 1m 2.532u 2n 2n 2n 5u)
vstep6 step6 0 pulse(0 1m 2.540u 2n 2n 2n 5u)

* DECISION WINDOW
* Breakpoints 0.1 ns apart from 2.6 to 6.6 ns after each rising clock edge,
* across the strobe. With the longer steps that the 2 ns breakpoints allow,
* the StrongARM jumped to the wrong side while it regenerated, and the search
* took wrong bits (code 10 for 7 at tt).
vwindow window 0 pwl(0 0 2502.6n 0 2502.7n 1m 2502.8n 0 2502.9n 1m 2503.0n 0 2503.1n 1m 2503.2n 0
+ 2503.3n 1m 2503.4n 0 2503.5n 1m 2503.6n 0 2503.7n 1m 2503.8n 0 2503.9n 1m 2504.0n 0
+ 2504.1n 1m 2504.2n 0 2504.3n 1m 2504.4n 0 2504.5n 1m 2504.6n 0 2504.7n 1m 2504.8n 0
+ 2504.9n 1m 2505.0n 0 2505.1n 1m 2505.2n 0 2505.3n 1m 2505.4n 0 2505.5n 1m 2505.6n 0
+ 2505.7n 1m 2505.8n 0 2505.9n 1m 2506.0n 0 2506.1n 1m 2506.2n 0 2506.3n 1m 2506.4n 0
+ 2506.5n 1m 2506.6n 0 10u 0) r=0
