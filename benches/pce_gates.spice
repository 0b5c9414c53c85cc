* ==============================================================================
* pce_gates.spice             Efficiency bench, the single-stage bridge's nodes
* ==============================================================================
* Read after benches/pce_body.spice by the decks whose Xcore is a single
* bridge with gate nodes G1 to G6 (the core and the plain FX bridge). Sets
* their start values and prints the gate means, the dual-mode state and the
* oxide stress over the window.

.ic v(VDD)={vdd_start}
+   v(xcore.g1)={gn_start} v(xcore.g3)={gn_start}
+   v(xcore.g2)={gp_start} v(xcore.g4)={gp_start}
+   v(xcore.g5)={gw_start} v(xcore.g6)={gw_start}

.save v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)

.control
* ------------------------------------------------------------------------------
* Gate means, so a run that has not settled shows
* ------------------------------------------------------------------------------
let node_n = 0.5*(v(xcore.g1) + v(xcore.g3))
let node_p = 0.5*(v(xcore.g2) + v(xcore.g4))
let node_w = 0.5*(v(xcore.g5) + v(xcore.g6))
.include $ROOT/benches/pce_gate_means.spice

* ------------------------------------------------------------------------------
* PMOS gate level, the dual-mode state
* ------------------------------------------------------------------------------
* The pins' common mode is set by the bridge, not by the source, so each PMOS
* gate is read against the mean of the pin that drives it. A positive figure
* is the low-power mode, the gate held under that mean.
meas tran g2_v avg node_p from=$&tc to=$&td
meas tran rfp_mean avg v(RFP) from=$&tc to=$&td
meas tran rfn_mean avg v(RFN) from=$&tc to=$&td
meas tran g2_mean avg v(xcore.g2) from=$&tc to=$&td
meas tran g4_mean avg v(xcore.g4) from=$&tc to=$&td
let g2_below_mv = 1e3*(rfn_mean - g2_mean)
let g4_below_mv = 1e3*(rfp_mean - g4_mean)

* ------------------------------------------------------------------------------
* Oxide stress over the window
* ------------------------------------------------------------------------------
* Gate against source, drain and body of M1 to M6, and the gates of D1 to D8.
* Every diode gate sits on a node listed here (G1 to G6 or VSS).
let oxide_max_v = 0
let g1 = v(xcore.g1)
let g2 = v(xcore.g2)
let g3 = v(xcore.g3)
let g4 = v(xcore.g4)
let g5 = v(xcore.g5)
let g6 = v(xcore.g6)
let rp = v(RFP)
let rn = v(RFN)
let vr = v(VDD)
let vlo = 0
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_window.spice

echo "g2_v = $&g2_v"
echo "g2_below_mv = $&g2_below_mv"
echo "g4_below_mv = $&g4_below_mv"
echo "oxide_max_v = $&oxide_max_v"
.endc
