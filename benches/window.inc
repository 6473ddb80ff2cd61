* ------------------------------------------------------------------------------
* window.inc  --  time-step window after every clk edge
* ------------------------------------------------------------------------------
* The kit's MOS model takes no limiting of the Newton update, so a step that
* spans a switching gate of clkgen throws the iterate far outside the
* supplies, and once it reaches NaN ngspice cannot recover (Chain design
* notes, section 3). These sources put a breakpoint every 2 ns over the first
* 32 ns after each rising and falling clk edge, where clk and the sequencer's
* outputs ramp and the level shifters flip, and every 4 ns up to 112 ns, where
* the phase gates follow (the last inner phase rises about 90 ns after the
* edge at ss, 1.08 V, 70 C). After each breakpoint ngspice starts again with a
* tenth of the spacing, so no step there is much longer than the spacing. The
* sources drive only their own resistors and connect to no node of the macro.
* The first clk edge is at first, and the edges follow every half clk period.
* The last source keeps the steps within 100 ns over the first 100 us, where
* the supplies ramp, en rises and the bias starts.

.subckt step_window params: first=0 half=78.125u
vfine1  fine1  0 pulse(0 1 {first}       2n 2n 2n {half})
vfine2  fine2  0 pulse(0 1 {first + 8n}  2n 2n 2n {half})
vfine3  fine3  0 pulse(0 1 {first + 16n} 2n 2n 2n {half})
vfine4  fine4  0 pulse(0 1 {first + 24n} 2n 2n 2n {half})
vphase1 phase1 0 pulse(0 1 {first + 32n} 4n 4n 4n {half})
vphase2 phase2 0 pulse(0 1 {first + 48n} 4n 4n 4n {half})
vphase3 phase3 0 pulse(0 1 {first + 64n} 4n 4n 4n {half})
vphase4 phase4 0 pulse(0 1 {first + 80n} 4n 4n 4n {half})
vphase5 phase5 0 pulse(0 1 {first + 96n} 4n 4n 4n {half})
vstart  start  0 pulse(0 1 0 100n 100n 100n 400n 250)
rfine1  fine1  0 1meg
rfine2  fine2  0 1meg
rfine3  fine3  0 1meg
rfine4  fine4  0 1meg
rphase1 phase1 0 1meg
rphase2 phase2 0 1meg
rphase3 phase3 0 1meg
rphase4 phase4 0 1meg
rphase5 phase5 0 1meg
rstart  start  0 1meg
.ends
