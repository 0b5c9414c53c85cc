* ==============================================================================
* pce_gates_2s.spice          Efficiency bench, the two-stage core's nodes
* ==============================================================================
* Read after benches/pce_body.spice by benches/pce_2s.spice, whose Xcore is
* cells/rectifier_core_2s.spice: the lower stage's gate nodes G1 to G6 on the
* pins and VSS to VM, the upper stage's G1U to G6U on RFPU and RFNU and VM to
* VDD. Sets their start values and prints the stage figures, the dual-mode
* state of each stage and the oxide stress of every device over the window.

* ------------------------------------------------------------------------------
* Start values
* ------------------------------------------------------------------------------
* The rail from the single core's fit scaled by rail_2s, VM at half of it, and
* each stage's gates at the single core's fitted shares of its own rail.
.param rail_2s     = 1.2
.param vdd_2s      = {rail_2s*vdd_est}
.param stage_share = {vdd_2s/(2*vdd_est)}
.ic v(VDD)={start_shift + vdd_2s} v(xcore.vm)={start_shift + 0.5*vdd_2s}
+   v(xcore.g1)={start_shift + stage_share*gn_est} v(xcore.g3)={start_shift + stage_share*gn_est}
+   v(xcore.g2)={start_shift + stage_share*gp_est} v(xcore.g4)={start_shift + stage_share*gp_est}
+   v(xcore.g5)={start_shift + min(0.5*vdd_2s, 0.25)} v(xcore.g6)={start_shift + min(0.5*vdd_2s, 0.25)}
+   v(xcore.g1u)={start_shift + 0.5*vdd_2s + stage_share*gn_est}
+   v(xcore.g3u)={start_shift + 0.5*vdd_2s + stage_share*gn_est}
+   v(xcore.g2u)={start_shift + 0.5*vdd_2s + stage_share*gp_est}
+   v(xcore.g4u)={start_shift + 0.5*vdd_2s + stage_share*gp_est}
+   v(xcore.g5u)={start_shift + 0.5*vdd_2s + min(0.5*vdd_2s, 0.25)}
+   v(xcore.g6u)={start_shift + 0.5*vdd_2s + min(0.5*vdd_2s, 0.25)}

.save v(xcore.vm) v(xcore.rfpu) v(xcore.rfnu)
+   v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)
+   v(xcore.g1u) v(xcore.g2u) v(xcore.g3u) v(xcore.g4u) v(xcore.g5u) v(xcore.g6u)

.control
* ------------------------------------------------------------------------------
* Gate means over both stages, each against its stage's lower rail
* ------------------------------------------------------------------------------
let vm = v(xcore.vm)
let node_n = 0.25*(v(xcore.g1) + v(xcore.g3) + v(xcore.g1u) + v(xcore.g3u) - 2*vm)
let node_p = 0.25*(v(xcore.g2) + v(xcore.g4) + v(xcore.g2u) + v(xcore.g4u) - 2*vm)
let node_w = 0.25*(v(xcore.g5) + v(xcore.g6) + v(xcore.g5u) + v(xcore.g6u) - 2*vm)
.include $ROOT/benches/pce_gate_means.spice

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* The mid rail, and the upper stage's pin swing over the lower one's at the
* fundamental, the share that the feed capacitors pass.
meas tran vm_v avg vm from=$&tc to=$&td
let lower_share = vm_v/vout_v
let vu_diff = v(xcore.rfpu) - v(xcore.rfnu)
let vu_cos  = vu_diff*phase_c
let vu_sin  = vu_diff*phase_s
meas tran vuc avg vu_cos from=$&tc to=$&td
meas tran vus avg vu_sin from=$&tc to=$&td
let feed_share = sqrt((vuc*vuc + vus*vus)/v_sq)

* Each PMOS gate against the mean of the pin that drives it, as in the
* single core; a positive figure is the low-power mode.
meas tran rfn_mean  avg v(RFN) from=$&tc to=$&td
meas tran rfnu_mean avg v(xcore.rfnu) from=$&tc to=$&td
meas tran g2_mean   avg v(xcore.g2) from=$&tc to=$&td
meas tran g2u_mean  avg v(xcore.g2u) from=$&tc to=$&td
let g2_below_mv  = 1e3*(rfn_mean - g2_mean)
let g2u_below_mv = 1e3*(rfnu_mean - g2u_mean)

* ------------------------------------------------------------------------------
* Oxide stress over the window
* ------------------------------------------------------------------------------
* Every device's gate against its own source, drain and body, a stage at a
* time: the lower stage between VSS and VM, the upper between VM and VDD.
let oxide_max_v = 0
let g1 = v(xcore.g1)
let g2 = v(xcore.g2)
let g3 = v(xcore.g3)
let g4 = v(xcore.g4)
let g5 = v(xcore.g5)
let g6 = v(xcore.g6)
let rp = v(RFP)
let rn = v(RFN)
let vr = vm
let vlo = 0
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_window.spice
let oxide_lower_v = oxide_max_v
let g1 = v(xcore.g1u)
let g2 = v(xcore.g2u)
let g3 = v(xcore.g3u)
let g4 = v(xcore.g4u)
let g5 = v(xcore.g5u)
let g6 = v(xcore.g6u)
let rp = v(xcore.rfpu)
let rn = v(xcore.rfnu)
let vr = v(VDD)
let vlo = vm
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_window.spice

echo "vm_v = $&vm_v"
echo "lower_share = $&lower_share"
echo "feed_share = $&feed_share"
echo "g2_below_mv = $&g2_below_mv"
echo "g2u_below_mv = $&g2u_below_mv"
echo "oxide_lower_v = $&oxide_lower_v"
echo "oxide_max_v = $&oxide_max_v"
.endc
