GALUX PGOOD and RST_N while the rail rises, transistor sequencer
* ==============================================================================
* early.spice                 Housekeeping blocks on a rising rail, no RF
* ==============================================================================
* The sequencer is its kit cells here, because co-simulated logic drives its
* outputs through bridges that hold a defined low from the first step and so
* cannot show what the cells do on a low rail.

.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

* Thevenin source of the wake deck's rail: the same open-circuit level and
* about the same slope through the rising threshold at tt
.param v_open   = 1.7
.param r_source = 30k

.include $ROOT/cells/pgood_det.spice
.include $ROOT/cells/reset_hold.spice
.include $ROOT/cells/load_switch.spice
.include $ROOT/build/sequencer.spice

* ------------------------------------------------------------------------------
* Rail from 0 V
* ------------------------------------------------------------------------------
Vsource source 0 pwl(0 0 10n {v_open})
Rsource source vdd {r_source}
Cstore  vdd 0 {c_store}

* ------------------------------------------------------------------------------
* Housekeeping blocks and MCU load
* ------------------------------------------------------------------------------
Xpgood  vdd 0 pgood check pgood_det
Xseq    clk pgood pd sw_on rst_n check vdd 0 sequencer
Xhold   vdd 0 pgood rst_n reset_hold
Xswitch vdd vmcu sw_on 0 load_switch
Cmcu    vmcu 0 {c_mcu}
Rmcu    vmcu 0 {r_mcu}
Cw_pg   pgood 0 3f
Cw_sw   sw_on 0 2f
Cw_chk  check 0 2f

* ------------------------------------------------------------------------------
* Always-on domain drivers
* ------------------------------------------------------------------------------
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Rpd    pd_in 0 1k
Xpd    pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

.save v(vdd) v(pgood) v(rst_n) v(sw_on)
* trtol=1 as in the idle deck, which keeps the flip-flops' internal edges
* integrated at a 0.5 ns step
.options method=gear trtol=1

.control
tran 0.5n 4u 0 0.5n uic

.include $ROOT/benches/early_measure.spice
.endc
.end
