GALUX plain FX bridge efficiency at 433 MHz into 100 kOhm
* ==============================================================================
* pce_fx.spice                Plain FX bridge efficiency bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Network and bridge
* ------------------------------------------------------------------------------
* The bridge's own network, tuned on it at typical by make match BRIDGE=fx
.include $ROOT/benches/fx_match.spice
.include $ROOT/benches/fx_bridge.spice
Xcore    RFP RFN VDD 0 fx_bridge

.include $ROOT/benches/pce_body.spice
.include $ROOT/benches/pce_gates.spice
.end
