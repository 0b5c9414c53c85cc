* ==============================================================================
* fx_bridge.spice             Plain FX bridge, the core's comparison
* ==============================================================================
* The core's four bridge devices with each gate on the opposite pin, and no
* coupling, bias or nested rectifier. The gate nets carry the core's names
* through 1 Ohm ties, so the efficiency bench's starts, probes and oxide pairs
* read the same nodes. G5 and G6 stand on the opposite pins, so every pair
* that they enter is a gate against a pin or VSS of this bridge.

.subckt fx_bridge RFP RFN VDD VSS
XM1  RFP  G1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
XM2  VDD  G2   RFP  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
XM3  RFN  G3   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
XM4  VDD  G4   RFN  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58

* Gate ties
Rtie1 G1   RFN  1
Rtie2 G2   RFN  1
Rtie5 G5   RFN  1
Rtie3 G3   RFP  1
Rtie4 G4   RFP  1
Rtie6 G6   RFP  1
.ends fx_bridge
