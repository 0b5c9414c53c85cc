* ==============================================================================
* galux.spice                 GALUX macro top level
* ==============================================================================
* The sequencer's cell netlist is built from rtl/sequencer.sv into
* build/sequencer.spice and included by the decks beside this file.

.subckt galux RFP RFN VDD VSS VMCU CLK PD RST_N PGOOD
Xrect   RFP RFN VDD VSS            rectifier_core
.include $ROOT/cells/galux_blocks.spice
.ends galux
