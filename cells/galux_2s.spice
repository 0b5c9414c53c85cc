* ==============================================================================
* galux_2s.spice              GALUX macro top level, two-stage core
* ==============================================================================
* The two-stage mode's top level, read only by its own decks. The sequencer's
* cell netlist is included by the decks beside this file.

.subckt galux_2s RFP RFN VDD VSS VMCU CLK PD RST_N PGOOD
Xrect   RFP RFN VDD VSS            rectifier_core_2s
.include $ROOT/cells/galux_blocks.spice
.ends galux_2s
