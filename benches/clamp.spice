GALUX rail and oxide stress at 0 dBm with the switch open
* ==============================================================================
* clamp.spice                 Whole macro at 0 dBm, PD held high
* ==============================================================================

.include $ROOT/cells/galux.spice
.include $ROOT/benches/match.spice
Xdut   rfp rfn vdd 0 vmcu clk pd rst_n pgood galux

.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)

.include $ROOT/benches/clamp_body.spice

.control
tran 40p 6u 0 40p uic

.include $ROOT/benches/clamp_measure.spice
.endc
