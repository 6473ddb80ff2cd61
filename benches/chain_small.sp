honpile wake-up at 10 uV through a loss of en
* ------------------------------------------------------------------------------
* chain_small.sp  --  honpile wake-up at 10 uV through a loss of en
* ------------------------------------------------------------------------------

* en drops for 20 us at 2.6 ms, just after the integrators are released, so
* the bias, the sequencer and every stage stop and start again. The run ends
* 199 clk periods after en returns, about 24 periods after ready, with the
* last 16 periods for the final value and no input step.
.param tstop    = 33.75m
.param tstep_in = 1
.param high     = 10u
.param low      = 10u

* en with its pulse
ven en 0 pwl(0 0 50u 0 50.01u {vddd} 2.6m {vddd} 2.60001m 0 2.62m 0 2.62001m {vddd})

.include $ROOT/benches/chain.inc

.end
