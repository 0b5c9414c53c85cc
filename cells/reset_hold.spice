* ==============================================================================
* reset_hold.spice            RST_N clamp while power-good is low
* ==============================================================================
* Below about 0.7 V of VDD the sequencer's flip-flops do not hold their own
* reset, and RST_N drifts to about 0.6 of the rail. This clamp holds it low
* from about 0.4 V of VDD until PG rises. Low-threshold devices are used so
* that it acts before the kit cells do.

.subckt reset_hold VDD VSS PG RST_N

* PG inverter
XP1  PGB  PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1  PGB  PG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST_N clamp, stronger than the flip-flop's output pull-up at a low rail
XN2  RST_N PGB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Wire load
CW1  PGB  VSS  1f
.ends reset_hold
