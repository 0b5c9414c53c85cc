* ==============================================================================
* galux.spice                 GALUX macro top level
* ==============================================================================
* The sequencer's cell netlist is built from rtl/sequencer.sv into
* build/sequencer.spice and included by the decks beside this file.

.subckt galux RFP RFN VDD VSS VMCU CLK PD RST_N PGOOD

* Rectifier and rail
Xrect   RFP RFN VDD VSS            rectifier_core
Xclamp  VDD VSS                    clamp

* Power-good and wake-up
Xpgood  VDD VSS PGOOD check        pgood_det
Xseq    CLK PGOOD PD sw_on RST_N check VDD VSS  sequencer
Xhold   VDD VSS PGOOD RST_N             reset_hold
Xswitch VDD VMCU sw_on VSS         load_switch

* Estimated wire loads
Cw_vdd    VDD   VSS  20f
Cw_pgood  PGOOD VSS  3f
Cw_sw_on  sw_on VSS  2f
Cw_check  check VSS  2f
Cw_vmcu   VMCU  VSS  10f

.ends galux
