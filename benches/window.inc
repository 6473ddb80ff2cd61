* ------------------------------------------------------------------------------
* window.inc  --  time-step window after every clk edge
* ------------------------------------------------------------------------------
* The kit's MOS model has no Newton limiting, so a step across a switching
* gate of clkgen can throw the iterate to NaN, from which ngspice does not
* recover. Keep steps short for 112 ns after each clk edge, where the level
* shifters and phase gates switch, and over the first 100 us. A change of
* clkgen's timing needs this window to follow it.

.subckt step_window params: first=0 half=78.125u
vfine1  fine1  0 pulse(0 1 {first + 0n}   1n 1n 1n {half})
vfine2  fine2  0 pulse(0 1 {first + 4n}   1n 1n 1n {half})
vfine3  fine3  0 pulse(0 1 {first + 8n}   1n 1n 1n {half})
vfine4  fine4  0 pulse(0 1 {first + 12n}  1n 1n 1n {half})
vfine5  fine5  0 pulse(0 1 {first + 16n}  1n 1n 1n {half})
vfine6  fine6  0 pulse(0 1 {first + 20n}  1n 1n 1n {half})
vfine7  fine7  0 pulse(0 1 {first + 24n}  1n 1n 1n {half})
vfine8  fine8  0 pulse(0 1 {first + 28n}  1n 1n 1n {half})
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
rfine5  fine5  0 1meg
rfine6  fine6  0 1meg
rfine7  fine7  0 1meg
rfine8  fine8  0 1meg
rphase1 phase1 0 1meg
rphase2 phase2 0 1meg
rphase3 phase3 0 1meg
rphase4 phase4 0 1meg
rphase5 phase5 0 1meg
rstart  start  0 1meg
.ends

* Where chop toggles, the sequencer's outputs flip chop's level shifter, the
* chop latch and the ch and chb drivers from about 10 to 20 ns after each
* rising clk edge, so those decks keep steps shorter still there. Decks that
* hold chop still, or flip it later, leave this part out.
.subckt chop_window params: first=0 half=78.125u
vflip1  flip1  0 pulse(0 1 {first + 4n}   0.5n 0.5n 0.5n {2 * half})
vflip2  flip2  0 pulse(0 1 {first + 6n}   0.5n 0.5n 0.5n {2 * half})
vflip3  flip3  0 pulse(0 1 {first + 8n}   0.5n 0.5n 0.5n {2 * half})
vflip4  flip4  0 pulse(0 1 {first + 10n}  0.5n 0.5n 0.5n {2 * half})
vflip5  flip5  0 pulse(0 1 {first + 12n}  0.5n 0.5n 0.5n {2 * half})
vflip6  flip6  0 pulse(0 1 {first + 14n}  0.5n 0.5n 0.5n {2 * half})
vflip7  flip7  0 pulse(0 1 {first + 16n}  0.5n 0.5n 0.5n {2 * half})
vflip8  flip8  0 pulse(0 1 {first + 18n}  0.5n 0.5n 0.5n {2 * half})
rflip1  flip1  0 1meg
rflip2  flip2  0 1meg
rflip3  flip3  0 1meg
rflip4  flip4  0 1meg
rflip5  flip5  0 1meg
rflip6  flip6  0 1meg
rflip7  flip7  0 1meg
rflip8  flip8  0 1meg
.ends
