* ==============================================================================
* load_switch.spice           MCU supply switch with soft turn-on
* ==============================================================================

.subckt load_switch VDD VMCU SW_ON VSS

* Pass device
* 40 um keeps the drop near 20 mV at 18 uA at ss, 0 C and 1.0 V. L = 0.18 um is
* used instead of the minimum because it cuts the off leakage at ff, 70 C by
* about 400 times for a 35 % loss in drive.
Xpass   VMCU gate VDD VDD  sky130_fd_pr__pfet_01v8  w=40 l=0.18
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* Gate pull-up
Xup     gate SW_ON VDD VDD sky130_fd_pr__pfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Weak gate pull-down
* Four 0.42/8 um devices in series sink about 1 uA at 1.5 V. With the Miller
* capacitor below this sets the slew of VMCU, so the inrush that discharges the
* storage capacitor stays near the load's own current.
Xdn1    gate   SW_ON dn1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn2    dn1    SW_ON dn2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn3    dn2    SW_ON dn3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn4    dn3    SW_ON VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller capacitor, top plate on the gate
* About 0.29 pF. With 10 pF on VMCU the supply reaches 1.3 V about 0.7 us after
* SW_ON rises at tt, before the load check begins six cycles after SW_ON.
Xmiller gate VMCU sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Estimated wire loads
Cw_gate gate VSS 5f
Cw_dn   dn2  VSS 1f

.ends load_switch
