GALUX two-stage rectifier core efficiency at 433 MHz into 100 kOhm
* ==============================================================================
* pce_2s.spice                Two-stage core efficiency bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Network and core
* ------------------------------------------------------------------------------
* The two-stage core's own network, tuned on it at typical by make match
* STAGES=2; the single core's benches/match.spice is not read here.
.include $ROOT/benches/match_2s.spice
.include $ROOT/cells/rectifier_core_2s.spice
Xcore    RFP RFN VDD 0 rectifier_core_2s

.include $ROOT/benches/pce_body.spice
.include $ROOT/benches/pce_gates_2s.spice
.end
