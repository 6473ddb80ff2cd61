honpile wake-up at 10 uV, then 20 uV
* ------------------------------------------------------------------------------
* chain_small.sp  --  honpile wake-up at 10 uV, then 20 uV
* ------------------------------------------------------------------------------

* A small input shows whether a settling reset error or the alternating
* preamplifier offset keeps the output out of its 1% band after ready.
.param tstep_in = 31m
.param high = 10u
.param low = 20u

.include $ROOT/benches/chain.inc

.end
