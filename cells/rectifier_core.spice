* ==============================================================================
* rectifier_core.spice        Dual-mode nested FX rectifier bridge
* ==============================================================================
* Half B mirrors half A device for device, with RFP and RFN swapped. Every MIM
* bottom plate (c1) is on the gate side.
*
* Every gate node has a poly bleed, so its DC level is defined at any input
* power and settles within a few microseconds. At the lowest power the bleeds
* set G1 at VDD, G2 at the opposite pin's mean and G5 at G1, so M5 conducts
* on its pin's trough and pulls G2 under that mean, the forward mode. With
* rising power D1 lowers G1, and with it G5, D5 holds G5 low, and D7 lifts G2
* above the mean against reverse conduction, the reverse mode. At typical the
* two cross near -19 dBm.
*
* The drawn core is layout/rectifier_core.tcl. Its wiring and plate loads come
* from extraction, so this netlist carries none.

.subckt rectifier_core RFP RFN VDD VSS

* ------------------------------------------------------------------------------
* Half A, RFP
* ------------------------------------------------------------------------------
* Bridge
XM1  RFP  G1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ sets the RFP trough at -15 dBm
XM2  VDD  G2   RFP  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ conducts on the RFP peak

* NMOS gate coupling and bias
XC1  RFN  G1   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                      $ about 0.75 of the pin swing on G1
XD1  G1   G1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ starts lowering G1 near -18 dBm
XD3  VSS  VSS  G1   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ return from VSS
XRG1 G1   VDD  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084                                           $ 8 MOhm, G1 at VDD at low power

* PMOS gate coupling and nested rectifier
XC2  RFN  G2   sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                                      $ large against G2's load, for most of the pin swing
XM5  G2   G5   RFP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, low-power pull-down of G2
XD7  G2   G2   RFP  VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 $ narrow to keep G2's load low, lifts G2 from about -19 dBm
XRG2 G2   RFN  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=406                                            $ 3 MOhm to the opposite pin's mean
XC5  RFN  G5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                      $ smallest coupling into M5
XC7  VSS  G5   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                      $ divides the G5 swing to about a tenth
XD5  G5   G5   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ wide, so G5 is held low and M5 gives way to D7
XRG5 G5   G1   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084                                           $ 8 MOhm from G1, so G5 falls with G1

* ------------------------------------------------------------------------------
* Half B, RFN
* ------------------------------------------------------------------------------
* Bridge
XM3  RFN  G3   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ mirrors M1
XM4  VDD  G4   RFN  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ mirrors M2

* NMOS gate coupling and bias
XC3  RFP  G3   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                      $ mirrors C1
XD2  G3   G3   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ mirrors D1
XD4  VSS  VSS  G3   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirrors D3
XRG3 G3   VDD  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084                                           $ mirrors RG1

* PMOS gate coupling and nested rectifier
XC4  RFP  G4   sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                                      $ mirrors C2
XM6  G4   G6   RFN  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirrors M5
XD8  G4   G4   RFN  VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 $ mirrors D7
XRG4 G4   RFP  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=406                                            $ mirrors RG2
XC6  RFP  G6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                      $ mirrors C5
XC8  VSS  G6   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                      $ mirrors C7
XD6  G6   G6   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ mirrors D5
XRG6 G6   G3   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084                                           $ mirrors RG5

.ends rectifier_core
