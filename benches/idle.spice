GALUX idle current of detector, clamp and sequencer
* ==============================================================================
* idle.spice                  Quiescent current, released and powered down
* ==============================================================================

.param t_clock = 250n

.include $ROOT/cells/galux.spice
.include $ROOT/build/sequencer.spice

* ------------------------------------------------------------------------------
* Rail, one ammeter a block
* ------------------------------------------------------------------------------
Vrail   rail_src 0 pwl(0 0 1u {vdd})
Rrail   rail_src vdd 10
Cstore  vdd 0 47p
Vpgood  vdd vdd_pgood  0
Vclamp  vdd vdd_clamp  0
Vseq    vdd vdd_seq    0
Vswitch vdd vdd_switch 0

Xpgood  vdd_pgood 0 pg check pgood_det
Xclamp  vdd_clamp 0 clamp
Xseq    clk pg pd sw_on rst_n check vdd_seq 0 sequencer
Xhold   vdd_seq 0 pg rst_n reset_hold
Xswitch vdd_switch vmcu sw_on 0 load_switch
Rmcu    vmcu 0 100k
Cmcu    vmcu 0 9.4p

* ------------------------------------------------------------------------------
* Clock and PD from a separate always-on supply
* ------------------------------------------------------------------------------
* These buffers charge the sequencer's input pins from their own supply, so
* that current is the driving domain's and is not counted here.
Vaon    aon 0 pwl(0 0 1u {vdd})
Vclock  clk_src 0 pulse(0 {vdd} 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock  clk_src clk_in 1k
Xclock  clk_in 0 0 aon aon clk sky130_fd_sc_hd__buf_1
Vpd     pd_src 0 pwl(0 0 8.5u 0 8.502u {vdd})
Rpd     pd_src pd_in 1k
Xpd     pd_in 0 0 aon aon pd sky130_fd_sc_hd__buf_1

.save v(vdd) v(rst_n) v(sw_on) i(vpgood) i(vclamp) i(vseq)
* trtol=1 holds the truncation error near the flip-flops' internal edges. At
* the default of 7 a 0.5 ns step let the reset synchroniser's first stage set
* and clear on every gated clock edge at ff and 70 C, and reset was never
* released.
.options method=gear trtol=1

.control
tran 0.5n 12u 0 0.5n

.include $ROOT/benches/idle_measure.spice
.endc
