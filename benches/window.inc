* ------------------------------------------------------------------------------
* window.inc  --  time-step window after every clk edge
* ------------------------------------------------------------------------------
* The kit's MOS model has no Newton limiting, so a step across a switching
* gate of clkgen can throw the iterate to NaN, from which ngspice does not
* recover. Keep steps short for 112 ns after each clk edge, where the level
* shifters and phase gates switch, and over the first 100 us. A change of
* clkgen's timing needs this window to follow it. count is the number of clk
* edges (rising edges for chop_window) that a window covers from first, for a
* deck whose clk stops or whose chop stops flipping; 0 covers every edge.

.subckt step_window params: first=0 half=78.125u count=0
vfine1  fine1  0 pulse(0 1 {first + 0n}   1n 1n 1n {half} {count})
vfine2  fine2  0 pulse(0 1 {first + 4n}   1n 1n 1n {half} {count})
vfine3  fine3  0 pulse(0 1 {first + 8n}   1n 1n 1n {half} {count})
vfine4  fine4  0 pulse(0 1 {first + 12n}  1n 1n 1n {half} {count})
vfine5  fine5  0 pulse(0 1 {first + 16n}  1n 1n 1n {half} {count})
vfine6  fine6  0 pulse(0 1 {first + 20n}  1n 1n 1n {half} {count})
vfine7  fine7  0 pulse(0 1 {first + 24n}  1n 1n 1n {half} {count})
vfine8  fine8  0 pulse(0 1 {first + 28n}  1n 1n 1n {half} {count})
vphase1 phase1 0 pulse(0 1 {first + 32n} 4n 4n 4n {half} {count})
vphase2 phase2 0 pulse(0 1 {first + 48n} 4n 4n 4n {half} {count})
vphase3 phase3 0 pulse(0 1 {first + 64n} 4n 4n 4n {half} {count})
vphase4 phase4 0 pulse(0 1 {first + 80n} 4n 4n 4n {half} {count})
vphase5 phase5 0 pulse(0 1 {first + 96n} 4n 4n 4n {half} {count})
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
.subckt chop_window params: first=0 half=78.125u count=0
vflip1  flip1  0 pulse(0 1 {first + 4n}   0.5n 0.5n 0.5n {2 * half} {count})
vflip2  flip2  0 pulse(0 1 {first + 6n}   0.5n 0.5n 0.5n {2 * half} {count})
vflip3  flip3  0 pulse(0 1 {first + 8n}   0.5n 0.5n 0.5n {2 * half} {count})
vflip4  flip4  0 pulse(0 1 {first + 10n}  0.5n 0.5n 0.5n {2 * half} {count})
vflip5  flip5  0 pulse(0 1 {first + 12n}  0.5n 0.5n 0.5n {2 * half} {count})
vflip6  flip6  0 pulse(0 1 {first + 14n}  0.5n 0.5n 0.5n {2 * half} {count})
vflip7  flip7  0 pulse(0 1 {first + 16n}  0.5n 0.5n 0.5n {2 * half} {count})
vflip8  flip8  0 pulse(0 1 {first + 18n}  0.5n 0.5n 0.5n {2 * half} {count})
rflip1  flip1  0 1meg
rflip2  flip2  0 1meg
rflip3  flip3  0 1meg
rflip4  flip4  0 1meg
rflip5  flip5  0 1meg
rflip6  flip6  0 1meg
rflip7  flip7  0 1meg
rflip8  flip8  0 1meg
.ends
