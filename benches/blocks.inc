* -----------------------------------------------------------------------------
* blocks.inc    Every block file of holdwell
* -----------------------------------------------------------------------------
* signoff drops the copy of each cell that a configuration lists and supplies
* its own, schematic or extracted, so every deck includes all of them.

.include $ROOT/circuits/holdwell_core.spice
.include $ROOT/circuits/holdwell_clkgen.spice
.include $ROOT/circuits/holdwell_mux.spice
.include $ROOT/circuits/holdwell_buffer.spice
.include $ROOT/circuits/holdwell_bias.spice
.include $ROOT/circuits/holdwell.spice
