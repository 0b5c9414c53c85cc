* ==============================================================================
* sequencer_logic.spice       Sequencer gate netlist as co-simulated logic
* ==============================================================================
* Defines the sequencer subcircuit with the ports of build/sequencer.spice, so
* a deck includes one or the other. The gate netlist runs in Icarus inside the
* d_cosim code model (build/sequencer.vvp, made by make sequencer). Kit cells
* on the rail receive the inputs and drive the outputs, so every analog node
* still sees a kit cell's input or output stage and no bridge drives one.

.subckt sequencer CLK PG PD SW_ON RST_N CHECK VDD VSS

* ------------------------------------------------------------------------------
* Receivers on the rail
* ------------------------------------------------------------------------------
Xclk_rx  CLK VSS VSS VDD VDD clk_rx  sky130_fd_sc_hd__buf_1
Xpg_rx   PG  VSS VSS VDD VDD pg_rx   sky130_fd_sc_hd__buf_1
Xpd_rx   PD  VSS VSS VDD VDD pd_rx   sky130_fd_sc_hd__buf_1

* A single threshold, since an undefined band turns every slow clock edge
* into an unknown. 0.5 V lies inside both receiver levels over the 1.0 to
* 1.8 V rail; below it PG reads low and the logic is held in reset.
Ainputs  [clk_rx pg_rx pd_rx] [clk_d pg_d pd_d] receiver
.model receiver adc_bridge(in_low=0.5 in_high=0.5)

* ------------------------------------------------------------------------------
* Gate netlist
* ------------------------------------------------------------------------------
Alogic   [clk_d pg_d pd_d] [sw_d rst_d check_d] null gates
.model gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* ------------------------------------------------------------------------------
* Drivers on the rail
* ------------------------------------------------------------------------------
* The bridge's high level is the top of the rail range, which every driver
* reads as high whatever its own rail. 1 kOhm between a bridge and its
* driver, as on the decks' clock source: without it runs stopped on a
* timestep of 5e-23 s a few nanoseconds after a CHECK edge.
Aoutputs [sw_d rst_d check_d] [sw_br rst_br check_br] driver
.model driver dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=0.5n t_fall=0.5n)
Rsw_br    sw_br    sw_tx    1k
Rrst_br   rst_br   rst_tx   1k
Rcheck_br check_br check_tx 1k
Xsw_tx    sw_tx    VSS VSS VDD VDD SW_ON sky130_fd_sc_hd__buf_1
Xrst_tx   rst_tx   VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_1
Xcheck_tx check_tx VSS VSS VDD VDD CHECK sky130_fd_sc_hd__buf_1
.ends sequencer
