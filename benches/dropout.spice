GALUX drop-out, RF lost after reset release
* ==============================================================================
* dropout.spice               Whole macro, RF switched off after release
* ==============================================================================

.param pin_dbm  = -10
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n
* The RF goes at 8.5 us, after the 8 us that the wake row allows for the
* release, and the run ends 5 us later.
.param t_rf_off = 8.5u
.param t_edge   = 20n
.param t_stop   = 13.5u

.include $ROOT/cells/galux.spice
.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/rf_drive.spice

.csparam t_rf_off = {t_rf_off}
.csparam t_stop   = {t_stop}
.csparam rf_level = {pin_dbm}

* ------------------------------------------------------------------------------
* Gated RF source and matching network
* ------------------------------------------------------------------------------
* The network is rf_drive's, with the sine scaled by an envelope that falls
* linearly to zero over t_edge, about nine RF cycles, from t_rf_off.
.param vsource = {sqrt(8*rsource*1e-3*pwr(10, pin_dbm/10))}
Venv    env    0      pwl(0 1 {t_rf_off} 1 {t_rf_off + t_edge} 0)
Brf     src_p  src_n  v = {vsource}*v(env)*sin(2*pi*{f0}*time)
Rsrc_p  src_p  net_p  {rsource/2}
Rsrc_n  src_n  net_n  {rsource/2}
Rfloat  src_n  0      1g
Lcoil_p net_p  coil_p {lmatch}
Rcoil_p coil_p rfp    {rcoil}
Lcoil_n net_n  coil_n {lmatch}
Rcoil_n coil_n rfn    {rcoil}
Cshunt  rfp    rfn    {cshunt}

* ------------------------------------------------------------------------------
* Macro, storage and MCU load
* ------------------------------------------------------------------------------
Xdut rfp rfn vdd 0 vmcu clk pd rst_n pgood galux
Cstore vdd  0 {c_store}
Cmcu   vmcu 0 {c_mcu}
Rmcu   vmcu 0 {r_mcu}

* ------------------------------------------------------------------------------
* Always-on domain drivers
* ------------------------------------------------------------------------------
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Rpd    pd_in 0 1k
Xpd    pd_in  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_1

.save v(vdd) v(vmcu) v(rst_n) v(pgood) v(xdut.sw_on) v(env)
.options method=gear

.control
tran 40p $&t_stop 0 40p uic

* ------------------------------------------------------------------------------
* Logic levels against the rail
* ------------------------------------------------------------------------------
let rail_on = v(vdd) gt 0.5
let sw_hi   = rail_on*(v(xdut.sw_on) gt 0.5*v(vdd))
let rst_hi  = rail_on*(v(rst_n) gt 0.5*v(vdd))
let pg_hi   = rail_on*(v(pgood) gt 0.5*v(vdd))
let points  = length(time)
let t_next  = time[1,points-1]
let after   = t_next gt t_rf_off

* Edges before and after the RF is switched off
let rst_rise = (rst_hi[1,points-1] gt rst_hi[0,points-2])*(1 - after)
let rst_fall = (rst_hi[0,points-2] gt rst_hi[1,points-1])*after
let sw_fall  = (sw_hi[0,points-2] gt sw_hi[1,points-1])*after
let pg_fall  = (pg_hi[0,points-2] gt pg_hi[1,points-1])*after
let releases     = mean(rst_rise)*length(rst_rise)
let reset_falls  = mean(rst_fall)*length(rst_fall)
let switch_opens = mean(sw_fall)*length(sw_fall)
let pg_falls     = mean(pg_fall)*length(pg_fall)

meas tran vdd_at_rf_off_v find v(vdd) at=$&t_rf_off

echo "rf_dbm = $&rf_level"
echo "releases_before_off = $&releases"
echo "vdd_at_rf_off_v = $&vdd_at_rf_off_v"

* ------------------------------------------------------------------------------
* Figures at the RST_N falling edge
* ------------------------------------------------------------------------------
* Each edge is looked for in the edge vectors first and only then timed by
* meas, because a failed meas would void the run without saying why.
let t_off_us = 1e6*t_rf_off
if releases = 0
  echo "Error: RST_N was not released before the RF was switched off at $&t_off_us us"
else
  if reset_falls = 0
    echo "Error: RST_N did not fall before the end of the run"
  else
    let rst_level = v(rst_n) - 0.5*v(vdd)
    meas tran t_reset when rst_level=0 fall=1 td=$&t_rf_off
    meas tran vdd_at_reset_v  find v(vdd)  at=$&t_reset
    meas tran vmcu_at_reset_v find v(vmcu) at=$&t_reset
    let off_to_reset_us = 1e6*(t_reset - t_rf_off)
    let fall_v_per_us   = (vdd_at_rf_off_v - vdd_at_reset_v)/off_to_reset_us
    echo "vdd_at_reset_v = $&vdd_at_reset_v"
    echo "off_to_reset_us = $&off_to_reset_us"
    echo "vmcu_at_reset_v = $&vmcu_at_reset_v"
    echo "fall_v_per_us = $&fall_v_per_us"
  end
  if pg_falls > 0
    let pg_level = v(pgood) - 0.5*v(vdd)
    meas tran t_pg_fall when pg_level=0 fall=1 td=$&t_rf_off
    meas tran vdd_at_pg_fall_v find v(vdd) at=$&t_pg_fall
    let off_to_pg_fall_us = 1e6*(t_pg_fall - t_rf_off)
    echo "off_to_pg_fall_us = $&off_to_pg_fall_us"
    echo "vdd_at_pg_fall_v = $&vdd_at_pg_fall_v"
  else
    echo "PGOOD did not fall after the RF was switched off."
  end
  let switch_opened = switch_opens gt 0
  echo "switch_opened = $&switch_opened"
  if switch_opens > 0
    let sw_level = v(xdut.sw_on) - 0.5*v(vdd)
    meas tran t_sw_open when sw_level=0 fall=1 td=$&t_rf_off
    let off_to_open_us = 1e6*(t_sw_open - t_rf_off)
    echo "off_to_open_us = $&off_to_open_us"
  end
end
.endc
.end
