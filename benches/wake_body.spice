* ==============================================================================
* wake_body.spice             Whole macro from RF onset, drive and run
* ==============================================================================
* Read by benches/wake_macro.spice and benches/wake_2s.spice after their top
* level, network and Xdut. Drives the macro from -10 dBm onset, runs 10 us and
* prints the wake-up figures. The including deck adds its core's figures in a
* control block of its own, which runs after this one.

.param pin_dbm  = -10
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

.include $ROOT/benches/rf_drive.spice

* ------------------------------------------------------------------------------
* RF source and matching network
* ------------------------------------------------------------------------------
Xdrive rfp rfn rf_drive

* ------------------------------------------------------------------------------
* Storage and MCU load
* ------------------------------------------------------------------------------
Cstore vdd  0 {c_store}
Cmcu   vmcu 0 {c_mcu}
Rmcu   vmcu 0 {r_mcu}

* ------------------------------------------------------------------------------
* Always-on domain drivers
* ------------------------------------------------------------------------------
* The MCU's always-on domain sits on the rail, so its clock and PD drivers
* are kit buffers on VDD and swing only as far as the rail has risen.
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Rpd    pd_in 0 1k
Xpd    pd_in  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_1

.save v(vdd) v(vmcu) v(rst_n) v(pgood) v(rfp) v(rfn)
.options method=gear

.control
tran 40p 10u 0 40p uic

.include $ROOT/benches/wake_measure.spice
.endc
