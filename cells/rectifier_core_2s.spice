* ==============================================================================
* rectifier_core_2s.spice     Two-stage dual-mode nested FX rectifier core
* ==============================================================================
* Two stages of cells/rectifier_core.spice, in series for the DC path and in
* parallel for the RF: the lower stage rectifies the pins RFP and RFN from VSS
* onto the mid rail VM, the upper stage rectifies RFPU and RFNU from VM onto
* VDD. CF1 and CF2 feed the upper stage's pins from RFP and RFN, so each stage
* carries about half of the rail, and the two inputs in parallel take about a
* quarter of the single core's resistance, which the matching network turns
* into a larger share of the available power.
*
* Each stage works at about half the rail and 10 uA at -16 dBm, so it is
* sized for that point, not the single core's 1 V: a longer PMOS against the
* reverse leakage at ff, and a narrower D1 and D7, so the NMOS gates stay high
* and the PMOS gates low at the smaller swing of each stage.
*
* The upper stage's gate coupling capacitors are fed from RFP and RFN
* themselves, not from RFPU and RFNU, so the gates see the whole pin swing and
* the feed capacitors carry only the bridge's own load.
*
* Wells. The substrate is VSS. The upper stage's NMOS, and the bodies of its
* bleed resistors, sit in an isolated p-well in a deep n-well, their body on
* their own source VM: with the body on VSS they would carry the whole rail
* between gate and body and lose their threshold to the body effect. The deep
* n-well joins the upper stage's PMOS n-wells on VDD, so the p-well to deep
* n-well junction sees VDD - VM and the deep n-well to substrate junction
* VDD, both reverse biased while VDD stays above VM. The lower stage's n-wells
* sit on VM. Neither junction has a diode in this netlist or the extraction;
* the wake_2s deck prints their lowest reverse bias.
*
* Node names: the lower stage keeps the single core's G1 to G6, the upper
* stage's are G1U to G6U.
*
* The drawn core is layout/rectifier_core_2s.tcl. Its wiring and plate loads
* come from extraction, so this netlist carries none.

.subckt rectifier_core_2s RFP RFN VDD VSS

* ------------------------------------------------------------------------------
* Feed capacitors of the upper stage
* ------------------------------------------------------------------------------
* 20 x 20 um, about 0.8 pF against about 30 fF on each upper pin: 0.96 of the
* pin swing at typical. Bottom plates on RFP and RFN, whose substrate load the
* matching network takes up.
XCF1 RFPU RFP  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   $ upper stage's RFP feed
XCF2 RFNU RFN  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   $ upper stage's RFN feed

* ==============================================================================
* Lower stage, VSS to VM
* ==============================================================================
* Half A, RFP
XM1  RFP  G1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ as in the single core
XM2  VM   G2   RFP  VM   sky130_fd_pr__pfet_01v8_lvt w=9    l=0.4  $ 0.4 um: half the ff reverse leakage of 0.35 um, for 2 % at ss
XC1  RFN  G1   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ about 0.75 of the pin swing on G1
XD1  G1   G1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  $ narrow, so G1 stays near VM at the stage's smaller swing
XD3  VSS  VSS  G1   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 $ return from VSS
XRG1 G1   VM   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ 8 MOhm, G1 at the stage's top at low power
XC2  RFN  G2   sky130_fd_pr__cap_mim_m3_1 w=9 l=9                  $ most of the pin swing on G2
XM5  G2   G5   RFP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    $ weak, low-power pull-down of G2
XD7  G2   G2   RFP  VM   sky130_fd_pr__pfet_01v8     w=6    l=0.5  $ narrower than the single core's 8 um: lifts G2 later
XRG2 G2   RFN  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=406        $ 3 MOhm to the opposite pin's mean
XC5  RFN  G5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                  $ smallest coupling into M5
XC7  VSS  G5   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ divides the G5 swing to about a tenth
XD5  G5   G5   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ holds G5 low at high power, so M5 gives way to D7
XRG5 G5   G1   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ 8 MOhm from G1, so G5 falls with G1

* Half B, RFN, mirrors half A
XM3  RFN  G3   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ mirrors M1
XM4  VM   G4   RFN  VM   sky130_fd_pr__pfet_01v8_lvt w=9    l=0.4  $ mirrors M2
XC3  RFP  G3   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ mirrors C1
XD2  G3   G3   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  $ mirrors D1
XD4  VSS  VSS  G3   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 $ mirrors D3
XRG3 G3   VM   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ mirrors RG1
XC4  RFP  G4   sky130_fd_pr__cap_mim_m3_1 w=9 l=9                  $ mirrors C2
XM6  G4   G6   RFN  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    $ mirrors M5
XD8  G4   G4   RFN  VM   sky130_fd_pr__pfet_01v8     w=6    l=0.5  $ mirrors D7
XRG4 G4   RFP  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=406        $ mirrors RG2
XC6  RFP  G6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                  $ mirrors C5
XC8  VSS  G6   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ mirrors C7
XD6  G6   G6   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ mirrors D5
XRG6 G6   G3   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ mirrors RG5

* ==============================================================================
* Upper stage, VM to VDD, in the deep n-well
* ==============================================================================
* The lower stage's devices and sizes, its pins RFPU and RFNU, its rails VM
* and VDD, NMOS and resistor bodies on VM. The gate couplings C1U to C8U take
* RFP and RFN themselves; the bleeds RG2U and RG4U set each PMOS gate at the
* mean of the upper stage's own opposite pin.
* Half A, RFPU
XM1U  RFPU G1U  VM   VM   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ as M1
XM2U  VDD  G2U  RFPU VDD  sky130_fd_pr__pfet_01v8_lvt w=9    l=0.4  $ as M2
XC1U  RFN  G1U  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ as C1, from RFN itself
XD1U  G1U  G1U  VM   VM   sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  $ as D1
XD3U  VM   VM   G1U  VM   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 $ as D3
XRG1U G1U  VDD  VM   sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ as RG1
XC2U  RFN  G2U  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                  $ as C2, from RFN itself
XM5U  G2U  G5U  RFPU VM   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    $ as M5
XD7U  G2U  G2U  RFPU VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.5  $ as D7
XRG2U G2U  RFNU VM   sky130_fd_pr__res_xhigh_po w=0.35 l=406        $ as RG2, to the upper opposite pin
XC5U  RFN  G5U  sky130_fd_pr__cap_mim_m3_1 w=2 l=2                  $ as C5, from RFN itself
XC7U  VM   G5U  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ as C7, on the stage's low rail
XD5U  G5U  G5U  VM   VM   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ as D5
XRG5U G5U  G1U  VM   sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ as RG5

* Half B, RFNU, mirrors half A
XM3U  RFNU G3U  VM   VM   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ mirrors M1U
XM4U  VDD  G4U  RFNU VDD  sky130_fd_pr__pfet_01v8_lvt w=9    l=0.4  $ mirrors M2U
XC3U  RFP  G3U  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ mirrors C1U
XD2U  G3U  G3U  VM   VM   sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  $ mirrors D1U
XD4U  VM   VM   G3U  VM   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 $ mirrors D3U
XRG3U G3U  VDD  VM   sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ mirrors RG1U
XC4U  RFP  G4U  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                  $ mirrors C2U
XM6U  G4U  G6U  RFNU VM   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    $ mirrors M5U
XD8U  G4U  G4U  RFNU VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.5  $ mirrors D7U
XRG4U G4U  RFPU VM   sky130_fd_pr__res_xhigh_po w=0.35 l=406        $ mirrors RG2U
XC6U  RFP  G6U  sky130_fd_pr__cap_mim_m3_1 w=2 l=2                  $ mirrors C5U
XC8U  VM   G6U  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                  $ mirrors C7U
XD6U  G6U  G6U  VM   VM   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 $ mirrors D5U
XRG6U G6U  G3U  VM   sky130_fd_pr__res_xhigh_po w=0.35 l=1084       $ mirrors RG5U

.ends rectifier_core_2s
