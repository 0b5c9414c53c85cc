GALUX rectifier core efficiency at 433 MHz into 100 kOhm
* ==============================================================================
* pce.spice                   Rectifier core efficiency bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Drive and load
* ------------------------------------------------------------------------------
.param pin_dbm   = -15
.param pin_level = {pin_dbm}
.param f0        = 433e6
.param rsource   = 50
.param q_coil    = 40
.param rload     = 100k
.param cload     = 10p
.param pavail    = {1e-3*pwr(10, pin_level/10)}
.param vsource   = {sqrt(8*rsource*pavail)}

.include $ROOT/benches/match.spice
.param rcoil     = {2*3.14159265358979*f0*lmatch/q_coil}

* ------------------------------------------------------------------------------
* Start values
* ------------------------------------------------------------------------------
* Settled bias levels at typical against pin_dbm, fitted from earlier runs.
* start_shift moves every start at once.
.param start_shift = 0
.param shift_level = {start_shift}
.param vdd_est   = {max(0.15, 1.05 + 0.14*(pin_level + 15))}
.param gn_est    = {0.33}
.param gp_est    = {vdd_est - 0.2}
.param gw_est    = {-0.32 + 0.29*max(0, 1 + pin_level/12)}
.param vdd_start = {vdd_est + shift_level}
.param gn_start  = {gn_est + shift_level}
.param gp_start  = {gp_est + shift_level}
.param gw_start  = {gw_est + shift_level}

* Settling time and measuring windows, each a whole number of RF cycles
.param settle_cycles = 15000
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
* Source and matching network
* ------------------------------------------------------------------------------
* The source floats on 1 GOhm, so the inductors leave the pins' common mode to
* the bridge.
Vrf      src_p  src_n  sin(0 {vsource} {f0})
Rsrc_p   src_p  net_p  {rsource/2}
Rsrc_n   src_n  net_n  {rsource/2}
Rfloat   src_n  0      1g

Lcoil_p  net_p  coil_p {lmatch}
Rcoil_p  coil_p pin_p  {rcoil}
Lcoil_n  net_n  coil_n {lmatch}
Rcoil_n  coil_n pin_n  {rcoil}
Cshunt   pin_p  pin_n  {cshunt}

* Pin current probes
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

.save v(RFP) v(RFN) v(VDD) i(Vprobe_p) i(Vprobe_n) i(Lcoil_p) i(Lcoil_n)
+   v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)
.options method=trap

* ------------------------------------------------------------------------------
* Settling run
* ------------------------------------------------------------------------------
* The gate nodes and VDD settle together with time constants near 10 us at
* -15 dBm and a slow ring between them, which defeats a per-node extrapolation,
* so the run settles for settle_cycles before its two measuring windows. The
* windows' node means are printed, so a run that has not settled shows.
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
let p_coil = rcoil*(i(Lcoil_p)*i(Lcoil_p) + i(Lcoil_n)*i(Lcoil_n))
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
while pair < 15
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
