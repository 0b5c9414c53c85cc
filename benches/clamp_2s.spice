GALUX two-stage mode, rail and oxide stress at 0 dBm with the switch open
* ==============================================================================
* clamp_2s.spice              Whole macro on the two-stage core at 0 dBm
* ==============================================================================

.include $ROOT/cells/galux_2s.spice
.include $ROOT/benches/match_2s.spice
Xdut   rfp rfn vdd 0 vmcu clk pd rst_n pgood galux_2s

.save v(xdut.xrect.vm) v(xdut.xrect.rfpu) v(xdut.xrect.rfnu)
.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)
.save v(xdut.xrect.g1u) v(xdut.xrect.g2u) v(xdut.xrect.g3u)
.save v(xdut.xrect.g4u) v(xdut.xrect.g5u) v(xdut.xrect.g6u)

.include $ROOT/benches/clamp_body.spice

.control
tran 40p 6u 0 40p uic

.include $ROOT/benches/clamp_rail.spice
.include $ROOT/benches/oxide_macro_2s.spice
.endc
