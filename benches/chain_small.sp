honpile wake-up at 10 uV through a loss of en
* ------------------------------------------------------------------------------
* chain_small.sp  --  honpile wake-up at 10 uV through a loss of en
* ------------------------------------------------------------------------------

* en drops for 20 us just after the integrators are released, so every
* stage stops and starts again; the final value takes the last 16 periods.
.param tstop    = 33.75m
.param tstep_in = 1
.param high     = 10u
.param low      = 10u

* en with its pulse
ven en 0 pwl(0 0 50u 0 50.01u {vddd} 2.6m {vddd} 2.60001m 0 2.62m 0 2.62001m {vddd})

.include $ROOT/benches/chain.inc

.end
