honpile wake-up at 500 uV, then 100 uV
* ------------------------------------------------------------------------------
* chain.sp  --  honpile wake-up at 500 uV, then 100 uV
* ------------------------------------------------------------------------------

.param tstep_in = 31m
.param tstop = 56m
.param high = 500u
.param low = 100u

* en rises at 50 us
ven en 0 pwl(0 0 50u 0 50.01u {vddd})

.include $ROOT/benches/chain.inc

.end
