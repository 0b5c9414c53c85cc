GALUX release near sensitivity over one switch cycle
* ==============================================================================
* weak_rf.spice               Whole macro at -14 dBm from a preset rail
* ==============================================================================
* The rail starts below power-good's thresholds, from an operating point with
* every other node settled to it, so the run spends its time on the switch
* cycle and the droop after the load test. The preset lies under the falling
* threshold at every corner because between the thresholds the operating
* point may find PG high, which the sequencer never sees rise, so its logic
* would stay unknown. The 40 us record from 0 V is benches/weak_rf_long.spice.

.param pin_dbm  = -14
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n
.param v_preset = 1.05

.include $ROOT/cells/galux.spice
.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/rf_drive.spice

* ------------------------------------------------------------------------------
* RF source, macro and loads
* ------------------------------------------------------------------------------
Xdrive rfp rfn rf_drive
Xdut   rfp rfn vdd 0 vmcu clk pd rst_n pgood galux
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

.ic v(vdd)={v_preset}
.save v(vdd) v(vmcu) v(rst_n) v(pgood) v(xdut.sw_on) v(xdut.check)
.options method=gear

.param t_stop = 10u
.csparam t_stop   = {t_stop}
.csparam rf_level = {pin_dbm}

.control
tran 40p $&t_stop 0 40p

.include $ROOT/benches/weak_rf_measure.spice
.endc
.end
