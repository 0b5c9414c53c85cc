GALUX rectifier core efficiency at 433 MHz into 100 kOhm
* ==============================================================================
* pce.spice                   Rectifier core efficiency bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Network and core
* ------------------------------------------------------------------------------
.include $ROOT/benches/match.spice
.include $ROOT/cells/rectifier_core.spice
Xcore    RFP RFN VDD 0 rectifier_core

.include $ROOT/benches/pce_body.spice
.include $ROOT/benches/pce_gates.spice
.end
