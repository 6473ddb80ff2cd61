* ------------------------------------------------------------------------------
* window.inc  --  time-step window after every clk edge
* ------------------------------------------------------------------------------
* Newton fails on a time step that spans clkgen's switching after a clk edge,
* and ngspice does not recover from the cut step. These sources put a
* breakpoint every 10 ns over the first 110 ns after each rising and falling
* clk edge, sized from the phase edges at the slow corner (the last inner
* phase rises about 90 ns after the edge at ss, 1.08 V, 70 C). clkgen's
* interlock nodes still move near the window's end at ss, 1.08 V, 0 C, where
* one run stopped 70 ns after an edge (doc/notes_chain.md, section 3). Every
* breakpoint restarts the integration with a short step. The sources drive
* only their own resistors and connect to no node of the macro. The first
* clk edge is at first, and the edges follow every half clk period. A fourth
* source keeps the steps within 100 ns over the first 100 us, where the
* supplies ramp, en rises and the bias starts.

.subckt step_window params: first=0 half=78.125u
vwin1 win1 0 pulse(0 1 {first}       10n 10n 10n {half})
vwin2 win2 0 pulse(0 1 {first + 40n} 10n 10n 10n {half})
vwin3 win3 0 pulse(0 1 {first + 80n} 10n 10n 10n {half})
vwin4 win4 0 pulse(0 1 0 100n 100n 100n 400n 250)
rwin1 win1 0 1meg
rwin2 win2 0 1meg
rwin3 win3 0 1meg
rwin4 win4 0 1meg
.ends
