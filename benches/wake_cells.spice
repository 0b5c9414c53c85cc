GALUX wake-up from -10 dBm onset, sequencer as kit cells
* ==============================================================================
* wake_cells.spice            Wake deck with the transistor sequencer
* ==============================================================================
* The cross-check of the co-simulated sequencer, outside sign-off, about five
* times the cost of wake.spice.

.include $ROOT/build/sequencer.spice
.include $ROOT/benches/wake_macro.spice
