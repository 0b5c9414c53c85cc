* ==============================================================================
* clamp.spice                 Shunt clamp on the storage rail
* ==============================================================================

* ------------------------------------------------------------------------------
* Sense half: diode into the tap resistor
* ------------------------------------------------------------------------------
.subckt clamp_sense VDD VSS TAP

* one diode level, since each level adds its process shift to the knee
* Six narrow copies keep the narrow-width threshold of the knee and charge the
* longer shunt gate fast enough to hold the 0 dBm start-up overshoot at ss to
* 27 mV. Longer diodes couple the rail's rise into the tap through their gate
* area and clamp the rail early during start-up.
XP1  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1.6 MOhm at tt sets the ss, 0 C knee at 1.895 V for 0.25 mA
XR1  TAP MID VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110.3
XR2  MID VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110.3

* wire loads
CW1  TAP VSS 2f
CW2  MID VSS 2f
.ends clamp_sense

* ------------------------------------------------------------------------------
* Shunt half
* ------------------------------------------------------------------------------
.subckt clamp_shunt VDD VSS GATE

* L = 0.25 um rather than the minimum, because the short device's threshold
* roll-off at ff and 70 C tripled its leakage at 1.5 V for the same ss knee.
XN1  VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 ad=20.3 as=20.3 pd=140.58 ps=140.58

* wire load
CW1  GATE VSS 5f
.ends clamp_shunt

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* The halves are separate subcircuits so that the stability bench can open the
* loop between the tap and the shunt gate.
.subckt clamp VDD VSS
XSENSE  VDD VSS TAP clamp_sense
XSHUNT  VDD VSS TAP clamp_shunt
.ends clamp
