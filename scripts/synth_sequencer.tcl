# ==============================================================================
# synth_sequencer.tcl         Sequencer synthesis to sky130_fd_sc_hd cells
# ==============================================================================
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

# Kit cells as black boxes, the clock gate among them
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Generic synthesis
synth -top sequencer -flatten

# Mapping
# The low-power cells carry extra supply pins that the SPICE writer does not
# connect, so they are kept out of both mappers.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Reports and netlists
tee -o build/sequencer_stat.txt stat -liberty $liberty
write_json build/sequencer.json
write_verilog -noattr build/sequencer_synth.v
