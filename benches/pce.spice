GALUX rectifier core efficiency at 433 MHz into 100 kOhm
* ==============================================================================
* pce.spice                   Rectifier core efficiency bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Drive and load
* ------------------------------------------------------------------------------
.include $ROOT/benches/rf_drive.spice
.param pin_dbm   = -15
.param rload     = 100k
.param cload     = 10p

* ------------------------------------------------------------------------------
* Start values
* ------------------------------------------------------------------------------
* VDD starts where 30 % of the available power would hold it across the load,
* and the gate nodes at the levels that their bleed resistors give at low power.
* Neither depends on the corner. start_shift moves every start at once.
.param start_shift = 0
.param pin_level   = {pin_dbm}
.param pavail      = {1e-3*pwr(10, pin_level/10)}
.param vdd_est     = {sqrt(0.3*pavail*rload)}
.param vdd_start   = {vdd_est + start_shift}
.param gn_start    = {vdd_est + start_shift}
.param gp_start    = {vdd_est/2 + start_shift}
.param gw_start    = {start_shift}

* Settling time and measuring windows, each a whole number of RF cycles
.param settle_cycles = 6000
.param window_cycles = 866
.param tsettle   = {settle_cycles/f0}
.param twindow   = {window_cycles/f0}
.param tstop     = {tsettle + 2*twindow}
.param step_max  = {1/(60*f0)}

.csparam tsettle   = {tsettle}
.csparam twindow   = {twindow}
.csparam tstop     = {tstop}
.csparam step_max  = {step_max}
.csparam rcoil     = {rcoil}
.csparam rload     = {rload}
.csparam f0        = {f0}

* ------------------------------------------------------------------------------
* Source, matching network and pin current probes
* ------------------------------------------------------------------------------
Xdrive   pin_p  pin_n  rf_drive
Vprobe_p pin_p  RFP    0
Vprobe_n pin_n  RFN    0

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------
.include $ROOT/cells/rectifier_core.spice
Xcore    RFP RFN VDD 0 rectifier_core
Cload    VDD 0 {cload}
Rload    VDD 0 {rload}

.ic v(VDD)={vdd_start}
+   v(xcore.g1)={gn_start} v(xcore.g3)={gn_start}
+   v(xcore.g2)={gp_start} v(xcore.g4)={gp_start}
+   v(xcore.g5)={gw_start} v(xcore.g6)={gw_start}

.save v(RFP) v(RFN) v(VDD) i(Vprobe_p) i(Vprobe_n) l.xdrive.lcoil_p#branch l.xdrive.lcoil_n#branch
+   v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)
.options method=trap

* ------------------------------------------------------------------------------
* Settling run
* ------------------------------------------------------------------------------
* Every gate node has a bleed resistor, so the slowest mode settles within a
* few microseconds at any power. The windows' node means are printed, so a run
* that has not settled shows.
.control
tran $&step_max $&tstop 0 $&step_max
let tb = tsettle
let tc = tsettle + twindow
let td = tstop
let node_n = 0.5*(v(xcore.g1) + v(xcore.g3))
let node_p = 0.5*(v(xcore.g2) + v(xcore.g4))
let node_w = 0.5*(v(xcore.g5) + v(xcore.g6))
meas tran gn_b avg node_n from=$&tb to=$&tc
meas tran gn_c avg node_n from=$&tc to=$&td
meas tran gp_b avg node_p from=$&tb to=$&tc
meas tran gp_c avg node_p from=$&tc to=$&td
meas tran gw_b avg node_w from=$&tb to=$&tc
meas tran gw_c avg node_w from=$&tc to=$&td
let move_gn = 1e3*(gn_c - gn_b)
let move_gp = 1e3*(gp_c - gp_b)
let move_gw = 1e3*(gw_c - gw_b)
echo "gate means: gn $&gn_c gp $&gp_c gw $&gw_c V, moved $&move_gn $&move_gp $&move_gw mV in the last window"

* ------------------------------------------------------------------------------
* Figures over the last window
* ------------------------------------------------------------------------------
let tmid = 0.5*(tc + td)
meas tran vout_v     avg v(VDD) from=$&tc to=$&td
meas tran vout_early avg v(VDD) from=$&tc to=$&tmid
meas tran vout_late  avg v(VDD) from=$&tmid to=$&td
let drift_pct = 100*2*(vout_late - vout_early)/vout_v

* power into the load, the pins and the coil resistors
let p_load = v(VDD)*v(VDD)/rload
let p_pins = v(RFP)*i(Vprobe_p) + v(RFN)*i(Vprobe_n)
let p_coil = rcoil*(l.xdrive.lcoil_p#branch^2 + l.xdrive.lcoil_n#branch^2)
meas tran load_w avg p_load from=$&tc to=$&td
meas tran pins_w avg p_pins from=$&tc to=$&td
meas tran coil_w avg p_coil from=$&tc to=$&td
let pce_value     = 100*load_w/pins_w
let pin_uw        = 1e6*pins_w
let match_loss_uw = 1e6*coil_w

* differential input admittance at the fundamental
let phase_c = cos(2*pi*f0*time)
let phase_s = sin(2*pi*f0*time)
let v_diff  = v(RFP) - v(RFN)
let i_diff  = 0.5*(i(Vprobe_p) - i(Vprobe_n))
let v_cos   = v_diff*phase_c
let v_sin   = v_diff*phase_s
let i_cos   = i_diff*phase_c
let i_sin   = i_diff*phase_s
meas tran vc avg v_cos from=$&tc to=$&td
meas tran vs avg v_sin from=$&tc to=$&td
meas tran ic avg i_cos from=$&tc to=$&td
meas tran is avg i_sin from=$&tc to=$&td
let v_sq     = vc*vc + vs*vs
let cin_ff   = 1e15*(ic*vs - is*vc)/v_sq/(2*pi*f0)
let rin_kohm = 1e-3*v_sq/(ic*vc + is*vs)

* PMOS gate level, the dual-mode state
meas tran g2_v avg node_p from=$&tc to=$&td

* ------------------------------------------------------------------------------
* Oxide stress over the last window
* ------------------------------------------------------------------------------
* Gate against source, drain and body of M1 to M6, and the gates of D1 to D8.
* Every diode gate sits on a node listed here (G1 to G6 or VSS).
let g1 = v(xcore.g1)
let g2 = v(xcore.g2)
let g3 = v(xcore.g3)
let g4 = v(xcore.g4)
let g5 = v(xcore.g5)
let g6 = v(xcore.g6)
let rp = v(RFP)
let rn = v(RFN)
let vr = v(VDD)
.include $ROOT/benches/oxide_pairs.spice
let oxide_max_v = 0
let pair = 0
while pair < ox_count
  meas tran ox_peak max ox_$&pair from=$&tc to=$&td
  if ox_peak > oxide_max_v
    let oxide_max_v = ox_peak
  end
  let pair = pair + 1
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
echo "vout_v = $&vout_v"
echo "pin_uw = $&pin_uw"
echo "match_loss_uw = $&match_loss_uw"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "g2_v = $&g2_v"
echo "drift_pct = $&drift_pct"
echo "oxide_max_v = $&oxide_max_v"
if pins_w < 1e-9
  echo "Error: no RF power reaches the pins"
else
  if abs(drift_pct) > 0.5
    echo "Error: VDD drifts $&drift_pct % over the measuring window"
  else
    echo "pce_pct = $&pce_value"
  end
end
.endc
.end
