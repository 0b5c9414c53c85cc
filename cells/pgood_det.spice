* ==============================================================================
* pgood_det.spice             Power-good detector with hysteresis and check
* ==============================================================================
.subckt pgood_det VDD VSS PG CHK

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The diode hangs from VDD, so REF sits one diode drop below the rail and the
* pair below compares that drop with the bottom of the divider.
* 12 um runs the diode near 40 nA in moderate inversion, where its drop falls
* about 1.05 mV/K instead of 1.35 mV/K at 4 um. Its gate couples REF to VDD
* while it is off, and 5 MOhm bleeds that charge before the threshold.
XPREF   REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRREF   REF VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680

* ------------------------------------------------------------------------------
* Divider with hysteresis segment
* ------------------------------------------------------------------------------
* 20 MOhm in all, about 60 nA at the thresholds
XRTOP1  VDD DT1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=653
XRTOP2  DT1 DT2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=653
XRTOP3  DT2 DT3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=653
XRTOP4  DT3 DIV VSS sky130_fd_pr__res_xhigh_po w=0.35 l=653
XRBOT   DIV HYS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=25
XRHYS   HYS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=157
* Shorting XRHYS while PG is high moves DIV from 0.065 to 0.0095 of VDD,
* which sets the hysteresis as a resistor ratio. The falling threshold sits
* about 90 mV under the check level, which leaves room for the rail's decay
* after the load check. XNCB below closes the short to VSS while CHK is low.
XNHYS   HYS PG NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The tail has its own bias, so the comparator is awake before REF comes up.
* 2 um long bias and tail devices cut the tail's mismatch, and with it the
* spread of the delay, to about half of that at 0.5 um.
XPBIAS  BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1    BIAS RB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XRB2    RB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
* tail, five copies of the bias current
XPT1    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT4    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT5    TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* One DIV unit against eight REF units on a 1:1 mirror gives the pair its
* weak-inversion offset of n*Vt*ln(8), the PTAT term that flattens the
* diode's drift. A 1:8 mirror did the same but its small diode set most of
* the mismatch, and its nine gates made it slow.
XPDV    OUT1 DIV TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF1   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF2   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF3   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF4   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF5   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF6   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF7   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRF8   MIR  REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror
XNM1    MIR  MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNM2    OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
* The pull-down is starved by a copy of the mirror current, taken through
* about 0.25 us of filter. On a fast first rise OUT1 runs high while REF and
* the mirror settle, so the pull-down must come on only after them. Once the
* mirror has settled the filter holds SG steady.
XNINV   PGB OUT1 STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNST    STARVE SG VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRSG    MIR SG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XCSG    SG VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* 0.2 um keeps the leakage at the high OUT1 level, about VDD - 0.37 V at ff,
* below the starved pull-down
XPINV   PGB OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strong pull-down, so PG follows VSS while VDD is below every threshold voltage
XNOUT   PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOUT   PG PGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Below about 0.5 V the next stage's gate couples PG toward VDD. 18 fF to VSS
* holds PG under 0.1 of VDD until XNOUT takes over.
XCPG    PG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ------------------------------------------------------------------------------
* Check level
* ------------------------------------------------------------------------------
* CHK high opens XNCB, so while PG is high XRCHK stands beside XRHYS and DIV
* rises to about 0.052 of VDD. PG then falls below a level between the two
* thresholds. HYS charges up from VSS with nothing stored on it, so the check
* never kicks DIV past its new level. A switch that joined a charged node to
* DIV tripped PG with the rail 40 mV above the check level.
XRCHK   NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=468.6
* Narrow, so the falling CHKB couples little into HYS. Its few kOhm beside
* 140 kOhm of XRBOT move the falling threshold by under 1 mV.
XNCB    NS CHKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um long inverter to keep its off leakage at pA
XPCI    CHKB CHK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCI    CHKB CHK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CW1     REF  VSS 3f
CW2     DIV  VSS 2f
CW3     TAIL VSS 2f
CW8     BIAS VSS 2f
CW4     MIR  VSS 1f
CW9     SG   VSS 1f
CW5     OUT1 VSS 1f
CW6     PGB  VSS 1f
CW7     PG   VSS 1f
CW10    NS   VSS 1f
CW11    CHKB VSS 1f
.ends pgood_det
