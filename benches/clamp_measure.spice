* ==============================================================================
* clamp_measure.spice         Rail peak, oxide stress and settling at 0 dBm
* ==============================================================================
* Control lines, included inside the .control block of the clamp deck after
* its 6 us transient, and by the known-answer tests of tests/cases/clamp_measure.

.include $ROOT/benches/clamp_rail.spice

* Oxide stress over the rectifier's devices, whole run
.include $ROOT/benches/oxide_macro.spice
