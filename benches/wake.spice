GALUX wake-up from -10 dBm onset
* ==============================================================================
* wake.spice                  Whole macro, RF onset to reset release
* ==============================================================================

.param pin_dbm  = -10
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

.include $ROOT/cells/galux.spice
.include $ROOT/build/sequencer.spice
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
* The MCU's always-on domain sits on the rail, so its clock and PD drivers
* are kit buffers on VDD and swing only as far as the rail has risen.
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Rpd    pd_in 0 1k
Xpd    pd_in  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_1

.save v(vdd) v(vmcu) v(rst_n) v(pgood)
.options method=gear

.control
tran 40p 10u 0 40p uic

* Logic levels against the rail
let pg_high    = v(pgood) - 0.7*v(vdd)
let rst_high   = v(rst_n) - 0.7*v(vdd)
meas tran pg_time      when pg_high=0  rise=1
meas tran release_time when rst_high=0 rise=1
let pg_us      = pg_time*1e6
let release_us = release_time*1e6

* Reset assertions after release
let rst_on  = v(rst_n) gt 0.3*v(vdd)
let points  = length(rst_on)
let before  = rst_on[0,points-2]
let after   = rst_on[1,points-1]
let late    = time[1,points-1] gt release_time
let falls   = (before gt after) and late
let relapses = mean(falls)*length(falls)

meas tran vmcu_v avg v(vmcu) from=9u to=10u
meas tran vdd_end_v avg v(vdd) from=9u to=10u

echo "pg_us = $&pg_us"
echo "release_us = $&release_us"
echo "relapses = $&relapses"
.endc
