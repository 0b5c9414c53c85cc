* ==============================================================================
* rectifier_core.spice        Dual-mode nested FX rectifier bridge
* ==============================================================================
* Half B mirrors half A device for device, with RFP and RFN swapped. Every MIM
* bottom plate (c1) is on the gate side.

.subckt rectifier_core RFP RFN VDD VSS

* ------------------------------------------------------------------------------
* Half A, RFP
* ------------------------------------------------------------------------------
* Bridge
XM1  RFP  G1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ sets the RFP trough at -15 dBm
XM2  VDD  G2   RFP  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ wide enough to hold the 0 dBm overshoot near 0.5 V

* NMOS gate coupling and bias
XC1  RFN  G1   sky130_fd_pr__cap_mim_m3_1 w=5   l=5                                                    $ about 0.6 of the pin swing on G1
XD1  VSS  VSS  G1   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ high threshold with back bias, holds G1 near 0.3 V
XD3  VSS  VSS  G1   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest lvt, return from VSS

* PMOS gate coupling and nested rectifier
XC2  RFN  G2   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                                  $ about 0.7 of the pin swing on G2
XM5  G2   G5   RFP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, low-power pull-down of G2
XD7  G2   G2   RFP  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long, so G2 tracks the RFP peak without loading it
XC5  RFN  G5   sky130_fd_pr__cap_mim_m3_1 w=2   l=2                                                    $ smallest coupling into M5
XC7  VSS  G5   sky130_fd_pr__cap_mim_m3_1 w=6   l=6                                                    $ divides the G5 swing to about a fifth
XD5  G5   G5   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, lowers G5

* ------------------------------------------------------------------------------
* Half B, RFN
* ------------------------------------------------------------------------------
* Bridge
XM3  RFN  G3   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ mirrors M1
XM4  VDD  G4   RFN  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ mirrors M2

* NMOS gate coupling and bias
XC3  RFP  G3   sky130_fd_pr__cap_mim_m3_1 w=5   l=5                                                    $ mirrors C1
XD2  VSS  VSS  G3   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors D1
XD4  VSS  VSS  G3   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors D3

* PMOS gate coupling and nested rectifier
XC4  RFP  G4   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                                  $ mirrors C2
XM6  G4   G6   RFN  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors M5
XD8  G4   G4   RFN  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors D7
XC6  RFP  G6   sky130_fd_pr__cap_mim_m3_1 w=2   l=2                                                    $ mirrors C5
XC8  VSS  G6   sky130_fd_pr__cap_mim_m3_1 w=6   l=6                                                    $ mirrors C7
XD6  G6   G6   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors D5

* ------------------------------------------------------------------------------
* Estimated parasitics
* ------------------------------------------------------------------------------
* MIM bottom plates to substrate, about 0.05 fF/um2 with fringe
Cbp_g1  G1   VSS  1.3f  $ C1
Cbp_g2  G2   VSS  1.1f  $ C2
Cbp_g3  G3   VSS  1.3f  $ C3
Cbp_g4  G4   VSS  1.1f  $ C4
Cbp_g5  G5   VSS  2.0f  $ C5 and C7
Cbp_g6  G6   VSS  2.0f  $ C6 and C8

* Wiring
Cw_g1   G1   VSS  2f    $ gate strap
Cw_g2   G2   VSS  2f    $ gate strap
Cw_g3   G3   VSS  2f    $ gate strap
Cw_g4   G4   VSS  2f    $ gate strap
Cw_g5   G5   VSS  1f    $ gate strap
Cw_g6   G6   VSS  1f    $ gate strap
Cw_rfp  RFP  VSS  5f    $ pin bus and pad route
Cw_rfn  RFN  VSS  5f    $ pin bus and pad route

.ends rectifier_core
