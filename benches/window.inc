* ------------------------------------------------------------------------------
* window.inc  --  time-step window after every clk edge
* ------------------------------------------------------------------------------
* The kit's MOS models carry no limiting of the Newton update, so a step that
* spans a switching gate of clkgen can throw the iterate far outside the
* supplies. Across the flip of a cross-coupled level shifter the iterate ran to
* kilovolts and then to NaN, from which ngspice does not recover (Chain design
* notes, section 3). These sources put a breakpoint every 2 ns over the first
* 32 ns after each rising and falling clk edge, where clk and the sequencer's
* outputs ramp and the level shifters flip, and every 10 ns up to 110 ns, where
* the phases follow (the last inner phase rises about 90 ns after the edge at
* ss, 1.08 V, 70 C). Every breakpoint restarts the integration with a step of a
* tenth of the breakpoint spacing. The sources drive only their own resistors
* and connect to no node of the macro. The first clk edge is at first, and the
* edges follow every half clk period. The last source keeps the steps within
* 100 ns over the first 100 us, where the supplies ramp, en rises and the bias
* starts.

.subckt step_window params: first=0 half=78.125u
vfine1 fine1 0 pulse(0 1 {first}       2n 2n 2n {half})
vfine2 fine2 0 pulse(0 1 {first + 8n}  2n 2n 2n {half})
vfine3 fine3 0 pulse(0 1 {first + 16n} 2n 2n 2n {half})
vfine4 fine4 0 pulse(0 1 {first + 24n} 2n 2n 2n {half})
vwin2  win2  0 pulse(0 1 {first + 40n} 10n 10n 10n {half})
vwin3  win3  0 pulse(0 1 {first + 80n} 10n 10n 10n {half})
vwin4  win4  0 pulse(0 1 0 100n 100n 100n 400n 250)
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg
rwin2  win2  0 1meg
rwin3  win3  0 1meg
rwin4  win4  0 1meg
.ends
