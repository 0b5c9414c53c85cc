GALUX rail and oxide stress at 0 dBm with the switch open
* ==============================================================================
* clamp.spice                 Whole macro at 0 dBm, PD held high
* ==============================================================================

.param pin_dbm  = 0
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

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
* Always-on domain drivers, PD high
* ------------------------------------------------------------------------------
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Vpd    pd_src 0 1.8
Rpd    pd_src pd_in 1k
Xpd    pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

.save v(vdd) v(vmcu) v(rfp) v(rfn)
.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)
.options method=gear

.control
tran 40p 6u 0 40p uic

.include $ROOT/benches/clamp_measure.spice
.endc
