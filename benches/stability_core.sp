honpile preamplifier stability
.include $ROOT/benches/stability/core.inc
.end
