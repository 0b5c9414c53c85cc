* ==============================================================================
* clamp.spice                 Shunt clamp on the storage rail
* ==============================================================================

* ------------------------------------------------------------------------------
* Sense half: diode into the tap resistor
* ------------------------------------------------------------------------------
.subckt clamp_sense VDD VSS TAP

* one long diode, since a second diode adds its process shift to the knee
* Three narrow copies rather than one wide device keep the narrow-width
* threshold of the knee while tripling the current that charges the shunt gate,
* which cut the 0 dBm start-up overshoot at ss from 133 mV to 30 mV.
XP1  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3  TAP TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2.5 MOhm holds each diode near 60 nA
XR1  TAP MID VSS sky130_fd_pr__res_xhigh_po w=0.35 l=166.7
XR2  MID VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=166.7

* wire loads
CW1  TAP VSS 2f
CW2  MID VSS 2f
.ends clamp_sense

* ------------------------------------------------------------------------------
* Shunt half
* ------------------------------------------------------------------------------
.subckt clamp_shunt VDD VSS GATE

* 70 um stays in weak inversion at 1.5 V, so idle is 0.7 uA and ss/0 C reaches 0.25 mA under 1.9 V
XN1  VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58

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
