honpile loop stability
* ------------------------------------------------------------------------------
* stability.sp  --  phase margins of every honpile feedback loop
* ------------------------------------------------------------------------------

.include $ROOT/benches/stability/core.inc
.include $ROOT/benches/stability/filter.inc

.end
