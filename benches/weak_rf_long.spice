GALUX wake-up near sensitivity, switch cycling and reset chatter
* ==============================================================================
* weak_rf_long.spice          Whole macro at weak RF for 40 us
* ==============================================================================

.param pin_dbm  = -12
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

.include $ROOT/cells/galux.spice
.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/match.spice
.include $ROOT/benches/rf_drive.spice

* ------------------------------------------------------------------------------
* RF source and matching network
* ------------------------------------------------------------------------------
Xdrive rfp rfn rf_drive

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

.save v(vdd) v(vmcu) v(rst_n) v(pgood) v(xdut.sw_on)
.options method=gear

.param t_stop = 40u
.csparam t_stop   = {t_stop}
.csparam rf_level = {pin_dbm}

.control
tran 40p $&t_stop 0 40p uic

.include $ROOT/benches/weak_rf_measure.spice
.endc
.end
