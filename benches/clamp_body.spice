* ==============================================================================
* clamp_body.spice            Whole macro at 0 dBm, drive and loads
* ==============================================================================
* Read by benches/clamp.spice and benches/clamp_2s.spice after their top
* level, network and Xdut, ahead of their own 6 us transient.

.param pin_dbm  = 0
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/rf_drive.spice

* ------------------------------------------------------------------------------
* RF source and loads
* ------------------------------------------------------------------------------
Xdrive rfp rfn rf_drive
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
.options method=gear
