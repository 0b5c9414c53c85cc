* ==============================================================================
* galux_blocks.spice          GALUX blocks beside the rectifier core
* ==============================================================================
* Instance lines read inside the top levels cells/galux.spice and
* cells/galux_2s.spice, which differ only in their rectifier core.

* Rail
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
