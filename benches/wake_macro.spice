* ==============================================================================
* wake_macro.spice            Whole macro from RF onset, single-stage core
* ==============================================================================
* Included by wake.spice (sequencer as co-simulated logic) and by
* wake_cells.spice (sequencer as kit cells), each after its sequencer.

.include $ROOT/cells/galux.spice
.include $ROOT/benches/match.spice
Xdut rfp rfn vdd 0 vmcu clk pd rst_n pgood galux

.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)

.include $ROOT/benches/wake_body.spice

.control
.include $ROOT/benches/oxide_macro.spice
.endc
