GALUX two-stage mode, wake-up from -10 dBm onset
* ==============================================================================
* wake_2s.spice               Whole macro on the two-stage core
* ==============================================================================
* The wake deck of the two-stage mode: its own top level and network, the
* sequencer as co-simulated logic.

.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/cells/galux_2s.spice
.include $ROOT/benches/match_2s.spice
Xdut rfp rfn vdd 0 vmcu clk pd rst_n pgood galux_2s

.save v(xdut.xrect.vm) v(xdut.xrect.rfpu) v(xdut.xrect.rfnu)
.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)
.save v(xdut.xrect.g1u) v(xdut.xrect.g2u) v(xdut.xrect.g3u)
.save v(xdut.xrect.g4u) v(xdut.xrect.g5u) v(xdut.xrect.g6u)

.include $ROOT/benches/wake_body.spice

.control
.include $ROOT/benches/oxide_macro_2s.spice
.endc
