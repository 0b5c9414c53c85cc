* ==============================================================================
* pce_body.spice              Efficiency bench body, drive to report
* ==============================================================================
* The including deck reads its matching network and places its bridge as
* Xcore between RFP, RFN and VDD. After this body it reads the part of its
* bridge (benches/pce_gates.spice or pce_gates_2s.spice), which sets the start
* values of the bridge's nodes and prints their figures.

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
* Cubics in pin_dbm, fitted to steady states of this bench into 100 kOhm from
* -25 to 0 dBm: ln(VDD) midway between the corners, the mean of G1 and G3 at
* tt (never above VDD), and the mean of G2 and G4 at tt as a share of VDD.
* G5 and G6 start at VDD up to 0.25 V, under the level at which D5 and D6
* hold them.
* Every corner's rail lies within 15 % of the fit, except at ss below -20 dBm.
* Outside the fitted range the end values hold, and VDD scales with the root
* of rload. start_shift moves every start at once.
.param start_shift = 0
.param pin_level   = {pin_dbm}
.param pin_fit     = {max(-25, min(0, pin_level))}
.param vdd_est     = {sqrt(rload/1e5)*exp(1.343 + pin_fit*(4.185e-2 + pin_fit*(-3.191e-3 - 1.360e-5*pin_fit)))}
.param gn_est      = {min(vdd_est, 0.2134 + pin_fit*(4.311e-2 + pin_fit*(4.555e-3 + 1.076e-4*pin_fit)))}
.param gp_est      = {vdd_est*(0.9735 + pin_fit*(-3.235e-2 + pin_fit*(-5.146e-3 - 1.230e-4*pin_fit)))}
.param vdd_start   = {vdd_est + start_shift}
.param gn_start    = {gn_est + start_shift}
.param gp_start    = {gp_est + start_shift}
.param gw_start    = {start_shift + min(vdd_est, 0.25)}

* Settling time and measuring window, each a whole number of RF cycles
.param settle_cycles = 2000
.param window_cycles = 866
.param tsettle   = {settle_cycles/f0}
.param twindow   = {window_cycles/f0}
.param tstop     = {tsettle + twindow}
.param tsave     = {max(0, tsettle - 1/f0)}
.param step_max  = {1/(60*f0)}

.csparam tsettle   = {tsettle}
.csparam twindow   = {twindow}
.csparam tstop     = {tstop}
.csparam tsave     = {tsave}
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
* Load
* ------------------------------------------------------------------------------
Cload    VDD 0 {cload}
Rload    VDD 0 {rload}

.save v(RFP) v(RFN) v(VDD) i(Vprobe_p) i(Vprobe_n) l.xdrive.lcoil_p#branch l.xdrive.lcoil_n#branch
.options method=trap

* ------------------------------------------------------------------------------
* Settling run
* ------------------------------------------------------------------------------
* Every gate node has a bleed resistor, so the slowest mode decays with a time
* constant of at most about 500 RF cycles. The gate means and their movement
* over the window are printed, so a run that has not settled shows. Storing
* starts one RF cycle ahead of the window, so that no measure begins before the
* first stored point.
.control
tran $&step_max $&tstop $&tsave $&step_max
let tc   = tsettle
let td   = tstop
let tmid = 0.5*(tc + td)
* ------------------------------------------------------------------------------
* Figures over the window
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
echo "vout_v = $&vout_v"
echo "pin_uw = $&pin_uw"
echo "match_loss_uw = $&match_loss_uw"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "drift_pct = $&drift_pct"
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
