* Time-step breakpoints for the benches that run the comparator on the 100 kHz
* clock. The including deck sets bp_start, the first rising clock edge to cover,
* and bp_cycles, the clock periods covered. Included by filter, cal, cal_forced,
* cal_ramp, cal_slow_ramp and cal_restart.

* BREAKPOINTS ACROSS THE PHASE EDGES
* These sources only place breakpoints 2 ns apart through the 46 ns after
* every clock edge. With longer steps across the phase edges, ngspice left the
* comparator's latches on the wrong side after rejected steps, and the whole
* filter without them chose codes 12 and 14 for 7 at tt.
vstep1 step1 0 pulse(0 1m {bp_start} 2n 2n 2n 5u {2*bp_cycles})
vstep2 step2 0 pulse(0 1m {bp_start+8n} 2n 2n 2n 5u {2*bp_cycles})
vstep3 step3 0 pulse(0 1m {bp_start+16n} 2n 2n 2n 5u {2*bp_cycles})
vstep4 step4 0 pulse(0 1m {bp_start+24n} 2n 2n 2n 5u {2*bp_cycles})
vstep5 step5 0 pulse(0 1m {bp_start+32n} 2n 2n 2n 5u {2*bp_cycles})
vstep6 step6 0 pulse(0 1m {bp_start+40n} 2n 2n 2n 5u {2*bp_cycles})

* DECISION WINDOW
* Breakpoints 0.1 ns apart from 2.6 to 6.8 ns after each rising clock edge,
* across the strobe. With the longer steps that the 2 ns breakpoints allow,
* the StrongARM jumped to the wrong side while it regenerated, and the search
* took wrong bits (code 10 for 7 at tt).
vwindow1 window1 0 pulse(0 1m {bp_start+2.6n} 100p 100p 100p 10u {bp_cycles})
vwindow2 window2 0 pulse(0 1m {bp_start+2.9n} 100p 100p 100p 10u {bp_cycles})
vwindow3 window3 0 pulse(0 1m {bp_start+3.2n} 100p 100p 100p 10u {bp_cycles})
vwindow4 window4 0 pulse(0 1m {bp_start+3.5n} 100p 100p 100p 10u {bp_cycles})
vwindow5 window5 0 pulse(0 1m {bp_start+3.8n} 100p 100p 100p 10u {bp_cycles})
vwindow6 window6 0 pulse(0 1m {bp_start+4.1n} 100p 100p 100p 10u {bp_cycles})
vwindow7 window7 0 pulse(0 1m {bp_start+4.4n} 100p 100p 100p 10u {bp_cycles})
vwindow8 window8 0 pulse(0 1m {bp_start+4.7n} 100p 100p 100p 10u {bp_cycles})
vwindow9 window9 0 pulse(0 1m {bp_start+5.0n} 100p 100p 100p 10u {bp_cycles})
vwindow10 window10 0 pulse(0 1m {bp_start+5.3n} 100p 100p 100p 10u {bp_cycles})
vwindow11 window11 0 pulse(0 1m {bp_start+5.6n} 100p 100p 100p 10u {bp_cycles})
vwindow12 window12 0 pulse(0 1m {bp_start+5.9n} 100p 100p 100p 10u {bp_cycles})
vwindow13 window13 0 pulse(0 1m {bp_start+6.2n} 100p 100p 100p 10u {bp_cycles})
vwindow14 window14 0 pulse(0 1m {bp_start+6.5n} 100p 100p 100p 10u {bp_cycles})
