* stability_filter.sp  --  phase margins of the filter and post-amplifier OTAs
.include $ROOT/benches/stability/filter.inc
.end
