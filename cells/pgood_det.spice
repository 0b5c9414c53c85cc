* ==============================================================================
* pgood_det.spice             Power-good detector with hysteresis
* ==============================================================================
.subckt pgood_det VDD VSS PG

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The diode hangs from VDD, so REF sits one diode drop below the rail and the
* pair below compares that drop with the top part of the divider.
* long channel keeps the ss/ff spread of the drop near 15 mV
XPREF   REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 MOhm sets about 30 nA
XRREF1  REF RREF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XRREF2  RREF VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680

* ------------------------------------------------------------------------------
* Divider with hysteresis segment
* ------------------------------------------------------------------------------
* 20 MOhm in all, about 60 nA at the thresholds
XRTOP1  VDD DT1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=600
XRTOP2  DT1 DT2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=600
XRTOP3  DT2 DT3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=600
XRTOP4  DT3 DIV VSS sky130_fd_pr__res_xhigh_po w=0.35 l=600
XRBOT   DIV HYS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=285
XRHYS   HYS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
* Shorting XRHYS while PG is high moves DIV from 0.141 to 0.106 of VDD,
* which sets the hysteresis as a resistor ratio.
XNHYS   HYS PG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The tail has its own bias on a shorter diode, so the comparator is awake and
* reads below threshold from about 0.8 V, before REF comes up. Biased from REF
* it woke near 1.0 V and its settling pulsed PG high on a fast ramp.
XPBIAS  BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1    BIAS RB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XRB2    RB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
* tail, five copies of the bias current
XPT1    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT4    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT5    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Equal halves share the tail's gate coupling while it switches on. The 1:8
* mirror sets the pair's weak-inversion offset of n*Vt*ln(8), the PTAT term
* that flattens the diode's drift, and holds OUT1 low until the trip.
* 1 um^2 pair units keep the threshold sigma near 20 mV
XPDV1   OUT1 DIV TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDV2   OUT1 DIV TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDV3   OUT1 DIV TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDV4   OUT1 DIV TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF1   MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF2   MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF3   MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF4   MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Small mirror gates let MIR settle ahead of OUT1 on a fast rise. With 2 um
* long units OUT1 ran ahead and PG pulsed high between 0.9 V and 1.2 V.
XNM0    MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM1    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM2    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM3    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM4    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM5    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM6    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM7    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM8    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
* The pull-down is starved by a copy of the mirror current. While the mirror
* is still settling on a fast rail rise it stays off, so OUT1 cannot pulse PG.
XNINV   PGB OUT1 STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNST1   STARVE MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNST2   STARVE MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNST3   STARVE MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNST4   STARVE MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 um keeps the leakage at the high OUT1 level, about VDD - 0.37 V at ff,
* below the starved pull-down
XPINV   PGB OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strong pull-down, so PG follows VSS while VDD is below every threshold voltage
XNOUT   PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOUT   PG PGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CW1     REF  VSS 3f
CW2     DIV  VSS 2f
CW3     TAIL VSS 2f
CW8     BIAS VSS 2f
CW4     MIR  VSS 1f
CW5     OUT1 VSS 1f
CW6     PGB  VSS 1f
CW7     PG   VSS 1f
.ends pgood_det
