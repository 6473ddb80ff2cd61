honpile wake-up at 500 uV, then 100 uV
* ------------------------------------------------------------------------------
* chain.sp  --  honpile wake-up at 500 uV, then 100 uV
* ------------------------------------------------------------------------------

.param tstep_in = 31m
.param tstop = 56m
.param high = 500u
.param low = 100u

.include $ROOT/benches/chain.inc

.end
