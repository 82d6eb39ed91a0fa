* converter fixture: core1 and the common part
.include $ROOT/spice/core1.spice
.include $ROOT/bench/fixture_common.spice
