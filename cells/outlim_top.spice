* OUTLIM top cell with its blocks, for the top cell's LVS

.include rectifier.spice
.include limiter.spice
.include pg_divider.spice
.include pg_comparator.spice
.include pg_switch.spice
.include pin_diodes.spice
.include outlim.spice
