GALUX wake-up from -10 dBm onset
* ==============================================================================
* wake.spice                  Whole macro, RF onset to reset release
* ==============================================================================

.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/wake_macro.spice
