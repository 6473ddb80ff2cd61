honpile wake-up at 10 uV
* ------------------------------------------------------------------------------
* chain_small.sp  --  honpile wake-up at 10 uV
* ------------------------------------------------------------------------------

* A small input shows whether a settling reset error or the alternating
* preamplifier offset keeps the output out of its 1% band after ready. The
* run ends after 200 clk periods, past ready (176 clk periods after enable),
* with the last 16 clk periods for the final value; the chain bench takes
* the gain from its step, so this run has none.
.param tstop = 31.25m
.param tstep_in = 1
.param high = 10u
.param low = 10u

.include $ROOT/benches/chain.inc

.end
