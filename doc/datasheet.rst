===============
GALUX Datasheet
===============

1. Description
==============

GALUX is a 433 MHz RF energy-harvesting power front end for a batteryless
SKY130 microcontroller (MCU). A single-stage fully cross-coupled rectifier with
dual-mode nested feedback charges an external storage capacitor on the rail
VDD from differential RF. A shunt clamp limits the rail, a power-good detector
with hysteresis watches it, and a sequencer in sky130_fd_sc_hd cells closes a
PMOS load switch onto the MCU supply VMCU and then releases the MCU's reset.
A SystemVerilog real-number model of the macro, fitted at each corner, comes
with it for system and logic simulation. A two-stage nested mode of the
rectifier (section 4.7) trades the single core's range at high input for a
lower sensitivity and half the stress on each device.

The rectifier core is drawn (``layout/rectifier_core.tcl``), and every figure
of the core below comes from its extracted netlist; the other blocks are
simulated as their schematics. In the whole-macro decks (wake, clamp, weak
RF, drop-out) the sequencer is its synthesised gate netlist run as logic in
Icarus inside ngspice, received and driven by kit cells on the rail; in the
early and idle decks it is the same netlist as kit transistor cells. Unless
a section names another run, the figures come from the CI run of ``make
test`` on commit 8631562 on two cores, which ran ``signoff run`` on
``signoff/galux.toml`` and on ``signoff/rectifier_core.toml``. That commit
holds the core with the low-power mode of its nested rectifier. Later
commits change documents, records and plot scripts, and the model's solver
for the pin amplitude (commit ce3f6bb); the eight-core CI runs of commits
3ece14a and ce3f6bb gave the same figure on every row. The two-core CI run
of commit 770df82, which adds the two-stage mode (section 4.7) and
``signoff/rectifier_core_2s.toml``, gave the same figure again on every row
of the single-stage core.

2. Pins
=======

The pins are listed below. Every digital pin is in the VDD domain.

========  =========  ==========================================================
Pin       Direction  Function
========  =========  ==========================================================
RFP, RFN  input      Differential RF from the matching network
VDD       inout      Rectified rail and storage capacitor
VSS       ground     Ground and substrate
VMCU      output     MCU supply behind the switch, at most 0.2 of storage C
CLK       input      4 MHz clock from the always-on domain
PD        input      Power-down request, active high
RST_N     output     MCU reset, active low
PGOOD     output     Power-good status
========  =========  ==========================================================

3. Operating conditions
=======================

The macro is specified under the conditions below.

=================================  ==============================================
Condition                          Value
=================================  ==============================================
Rail VDD                           1.0 V to 1.8 V
Temperature                        0 C to 70 C
RF frequency                       433 MHz, differential, 50 Ohm source
Storage capacitance on VDD         47 pF or more
Capacitance on VMCU                at most 0.2 of the storage capacitance
MCU load in the benches            100 kOhm
=================================  ==============================================

The capacitance on VMCU shares the storage charge when the switch closes. In a
hand run of the switch bench at tt with 47 pF of storage at 1.5 V fed by
15 uA, the rail fell to 1.398 V with 10 pF on VMCU, 1.299 V with 15 pF and
1.217 V with 20 pF and 1.088 V with 30 pF. With 30 pF the rail falls through
the static falling threshold of power-good (about 1.15 V at tt), power-good
drops and the wake-up sequence repeats. The limit of 0.2 keeps the lowest
rail near 1.4 V at tt. The wake and clamp benches load VMCU with 9.4 pF.

The matching network of the benches is a series inductor of 297.6 nH in each
leg, with a Q of 40 at 433 MHz, and a shunt capacitor of 156.8 fF across the
pins. It was tuned once by ``make match`` at tt and -13.5 dBm on the
extracted core and is held fixed.

4. Characteristics
==================

4.1 PCE against input power
---------------------------

The rectifier core's figures from the pce bench are listed below, with 10 pF
and 100 kOhm on VDD and no clamp. Input power is the available power of the
50 Ohm source, and PCE is the load power over the power delivered to the RF
pins. They come from ``make sweep``, ``signoff sim`` runs on the extraction
of the drawn core on the tree of commit 8631562 (the bench records, section
14). Its -15 dBm rows are the CI run's (71.83, 78.50 and 62.26 % at tt, ss
and ff). G2 under RFN is mean(RFN) minus mean(G2): positive in the
low-power mode, negative once D7 lifts G2.

======  =========  ========  ========  ===========  ========  ==========  ===========
Corner  Pin (dBm)  VDD (V)   PCE (%)   Pins (uW)    G2 (V)    G2 under    Oxide (V)
                                                              RFN (mV)
======  =========  ========  ========  ===========  ========  ==========  ===========
tt      -25        0.238     48.3      1.18         0.07      6.4         0.52
tt      -20        0.575     68.1      4.86         0.30      -4.6        0.68
tt      -15        1.073     71.8      16.04        0.82      -259.3      1.40
tt      -12.5      1.485     77.7      28.35        1.37      -592.2      2.12
tt      -10        1.967     75.2      51.46        1.96      -921.5      2.89
tt      -5         2.646     41.1      170.41       2.52      -1142.7     3.69
ss      -25        0.125     24.1      0.65         0.01      3.5         0.52
ss      -20        0.576     74.9      4.42         0.30      0.5         0.70
ss      -15        1.086     78.5      15.03        0.78      -218.8      1.38
ss      -12.5      1.476     81.6      26.70        1.31      -538.0      2.06
ss      -10        1.965     81.4      47.47        1.95      -921.0      2.90
ss      -5         2.686     45.1      159.96       2.55      -1160.1     3.76
ff      -25        0.205     29.3      1.43         0.05      5.3         0.45
ff      -20        0.492     46.2      5.24         0.27      -11.5       0.62
ff      -15        1.007     62.3      16.30        0.83      -292.8      1.38
ff      -12.5      1.417     71.5      28.09        1.37      -615.8      2.08
ff      -10        1.860     66.8      51.78        1.85      -866.6      2.73
ff      -5         2.539     37.3      172.84       2.43      -1094.0     3.53
======  =========  ========  ========  ===========  ========  ==========  ===========

Above -10 dBm the rail of the bare core passes the clamp's knee, so those
rows describe the core alone. At low input M5 holds G2 a few millivolts
under the mean of RFN, the forward mode, and from -21.5, -20.0 and
-22.2 dBm at tt, ss and ff D7 lifts it above that mean, the reverse mode
(the sweep record's mode crossing). The plot shows the sweep at the three
corners with the fitted model's curve beside it, and the two-stage mode's
sweep (section 4.7) dotted, with the rail of both against available power.

.. image:: plots/pce_sweep.png

From -15 to -10 dBm the rework of the low-power mode left every corner
within 2 points of PCE of the core before it, at equal available power, and
raised the rail by 1.8 to 67 mV. Above -10 dBm the bare core now gives
up to 9 points less, which the clamp hides in the macro. The ten-sample
mismatch runs at -15 dBm (the bench records, section 10) were made on the
core before the rework and were not repeated.

4.2 Against a plain FX bridge
-----------------------------

``make fx`` runs the core's schematic beside a plain FX bridge of the same
four bridge devices, each gate on the opposite pin, behind its own network,
and compares the two at equal power delivered to the pins (the bench
records, section 19). Both are schematics, the core behind the network
tuned on its extraction and the plain bridge behind the one that ``make
match BRIDGE=fx`` tuned on it. Their differences in points of PCE are listed
below.

======  ==========  ==========  ==========  ==========  ==========
Corner  0.5 uW      1.0 uW      1.5 uW      2.5 uW      5.0 uW
======  ==========  ==========  ==========  ==========  ==========
tt      +3.2        +2.9        +1.4        -5.6        +0.1
ss      -2.7        -3.5        -5.5        -5.6        -1.9
ff      +4.5        +1.9        -3.3        -11.1       -5.0
======  ==========  ==========  ==========  ==========  ==========

The core is ahead at the low end at tt and ff and behind above about
1.5 uW at every corner, most at ff. The aim of a core nowhere behind the plain
bridge from 0.5 to 5 uW is missed and listed (the design failures, section
1.12).

.. image:: plots/pce_fx.png

4.3 Sensitivity and dynamic range
---------------------------------

The sensitivity is the available power at which the rail reaches 1.0 V
across 100 kOhm, and the dynamic range the span of power delivered to the
pins over which PCE is at least 0.8 of its peak, as the reference paper
defines it (section III, equation 9). Both are read from the sweep by
linear interpolation in dB, and the model's from its own sweep at the same
corner (section 6).

======  =================  ==================  ==================  ==============
Corner  Sensitivity (dBm)  DR, sweep (dB)      DR, model (dB)      Peak PCE (%)
======  =================  ==================  ==================  ==============
tt      -15.62             15.69               14.87               77.7
ss      -15.75             14.36               12.96               81.6
ff      -15.06             7.80                7.56                71.5
======  =================  ==================  ==================  ==============

4.4 PCE against load
--------------------

The pce bench at -15 dBm and tt with other loads on VDD gave the figures
below, behind the network tuned for 100 kOhm (``make loads``, the bench
records, section 15).

==============  ========  ========  ===========
Load (kOhm)     VDD (V)   PCE (%)   Pins (uW)
==============  ========  ========  ===========
30              0.578     64.6      17.26
50              0.788     71.8      17.31
100             1.054     69.2      16.06
200             1.274     59.6      13.61
==============  ========  ========  ===========

.. image:: plots/pce_load.png

4.5 Drawn core
--------------

The drawn core, below, covers 96.25 um by 81.50 um, 7843.9 um2, against the
6.48e3 um2 of the reference paper's core and the 10000 um2 budget. The 8 MOhm
bleeds of G1, G3, G5 and G6 take most of it. Its extraction adds 175.7 fF of
wiring capacitance in all (CI run of commit 8631562); the differential input
capacitance reads 67.8 fF at -13.5 dBm and tt against the 0.4 pF budget.

.. image:: plots/rectifier_core.png

4.6 Rail and housekeeping
-------------------------

The rail and housekeeping figures are listed below.

====================================================  =======  =======  =======
Figure                                                tt       ss       ff
====================================================  =======  =======  =======
Highest rail from a 0 V start at 0 dBm, PD high (V)   1.829    1.883    1.736
Settled rail at 0 dBm (V)                             1.805    1.857    1.716
Clamp knee at 0.25 mA, clamp alone (V)                1.843    1.895    1.758
Clamp loop phase margin, worst of the sweep (deg)     78.5     78.9     79.0
Power-good rising threshold, 3 sigma high (V)         1.357    1.371    1.322
Power-good falling threshold, 3 sigma low (V)         1.069    1.052    1.055
Power-good hysteresis, 3 sigma low (mV)               120.5    122.9    117.5
Power-good falling delay, highest sample (us)         0.151    0.228    0.079
Check level with CHECK high, no mismatch (V)          1.241    1.246    1.208
Check level over the falling threshold, 3 sigma (mV)  120.1    135.6    103.2
Rising threshold over the check level, 3 sigma (mV)   33.1     34.3     31.6
CHECK to PG low, 20 mV under the check level (ns)     227.9    346.0    134.8
Load switch drop at 18 uA (mV)                        2.3      20.1     1.6
Load switch off leakage (nA)                          0.006    0.002    1.6
====================================================  =======  =======  =======

The rail and clamp figures come from the clamp and clampac benches, the
thresholds from the pgood bench with 30 mismatch samples, and the switch
figures from the switch bench at each corner's rail (1.5 V, 1.0 V and 1.8 V).
The power-good thresholds are read on 0.3 V/us ramps, so they include the
comparator's delay. The check level is the detector's falling threshold
while the sequencer holds CHECK high, read on a slow ramp; its margins are
taken against the fast-ramp falling threshold and the slow rising
threshold of the same sample, and the delay row is the 3 sigma high of
CHECK rising to PG falling with the rail 20 mV under the check level. Each
corner's temperature holds: 27 C at tt, 0 C at ss and 70 C at ff.

At 1.5 V and a 4 MHz clock the detector, the clamp and the sequencer draw
the currents below (idle bench), in whichever of its two states draws
more: released with the clock gated at tt and ss, powered down with the
switch open at ff.

==================  =======  =======  =======
Current (uA)        tt       ss       ff
==================  =======  =======  =======
Power-good          0.475    0.391    0.675
Clamp               0.648    0.281    4.513
Sequencer           0.160    0.248    0.296
Total               1.283    0.920    5.484
==================  =======  =======  =======

The specification's idle limit of 1.8 uA holds at tt. At ff and 70 C the
clamp's shunt leaks 4.5 uA, which a design that holds the clamp row at ss
and 0 C could not cut to the 2 uA aimed at (the design failures, section
2.5).

4.7 Two-stage mode
------------------

The two-stage core (``cells/rectifier_core_2s.spice``) puts two dual-mode
nested stages in series for the DC path and in parallel for the RF. The
lower stage rectifies RFP and RFN from VSS onto the mid rail VM, and the
upper stage rectifies RFPU and RFNU, fed from the pins through two 20 by
20 um MIM capacitors, from VM onto VDD. Each device then carries about half
of the rail, and the two inputs in parallel read about a third of the
single core's resistance, so the mode's own network
(``benches/match_2s.spice``, 171 nH a leg and 248 fF, tuned on the
extraction at -13.5 dBm and tt; 168 nH and 308 fF on the schematic) delivers
0.66 of the available power against 0.51. The upper stage's gate couplings
take RFP and RFN themselves, so the feed capacitors carry only the upper
bridge. Its NMOS and bleed resistors sit in an isolated p-well on VM inside
a deep n-well on VDD, which joins the upper PMOS n-wells; the lower stage's
n-wells are on VM.

The mode's rows run on its own decks (pce_2s, wake_2s, feed_2s) behind its
own network, on the extracted two-stage core. The figures below are from
the two-core CI run of commit 770df82, apart from the power at the pins, VM
and the tt and ss shares, which come from ``signoff sim`` runs of the same
benches on the tree of commit 4be166e that printed the same rows.

================================================  =======  =======  =======
Figure                                            tt       ss       ff
================================================  =======  =======  =======
Rail across 100 kOhm at -16 dBm (V)               1.069    1.004    1.004
PCE at -16 dBm (%)                                70.8     65.5     61.4
Power at the pins at -16 dBm (uW)                 16.14    15.40    16.42
VM over VDD at -16 dBm                            0.53     0.54     0.53
Upper stage's share of the pin swing, AC          0.926    0.943    0.908
Reset release from -10 dBm onset (us)             6.754    7.004    6.504
Reset assertions to 10 us                         0        0        0
Highest oxide, whole wake run (V)                 1.336    1.373    1.334
Highest D7/D8 drain over its n-well, wake (V)     0.392    0.472    0.400
Lowest p-well to deep n-well bias, wake (mV)      -54.0    -55.6    -49.3
================================================  =======  =======  =======

Every oxide figure of the mode is a device's gate against its own source,
drain and body; the single core's read the gates against VSS and VDD. The
highest oxide over the wake run is less than half of the single core's
2.44 to 2.64 V (section 7), because each stage sees about half of the rail.
The small-signal share of the feed capacitors is taken with the rail at the
corner's supply and the pins at half of it; ff holds the low MIM
capacitance.
At the crossings ss_hot and ff_cold the rail at -16 dBm reads 1.011 and
1.058 V (the bench records, section 25).

The sweeps of both modes (``make sweep`` and ``make sweep STAGES=2``, the
bench records, sections 14 and 23) compare them at equal available power
behind their own networks. The table below gives what decides between them.

==================================================  ===============  ===============  ===============
Figure, single stage / two stages                   tt               ss               ff
==================================================  ===============  ===============  ===============
1.0 V across 100 kOhm from (dBm available)          -15.6 / -16.5    -15.8 / -16.0    -15.1 / -16.1
Dynamic range, PCE over 0.8 of peak (dB)            15.7 / 14.6      14.4 / 13.4      7.8 / 12.4
Higher rail, single to / two stages from (dBm)      -20 / -17.5      -17.5 / -15      -22.5 / -20
Every oxide within 2.0 V, bare core, up to (dBm)    -12.9 / -9.0     -12.7 / -8.9     -12.8 / -8.9
==================================================  ===============  ===============  ===============

The single core is the choice for the weakest fields, below about -18 dBm
of available power, where each stage of the two-stage core sees too small a
swing to rectify well (9 % PCE at -25 dBm at tt against 48 %). The
two-stage mode reaches the 1.0 V rail 0.3 to 1.0 dB sooner, delivers the
higher rail from -17.5 dBm at tt up, keeps its PCE over a wider range at
ff, and leaves every oxide within the budget up to about -9 dBm instead of
-13 dBm. Both modes wake the MCU from -10 dBm within the 8 us of the wake
row.

The plot of section 4.1 holds both modes' sweeps.

At RF onset the lower stage charges VM faster than the upper stage passes
the charge on into the storage capacitor, so VM runs up to 56 mV above VDD
within the first 10 ns and stays above it for about 0.1 us. That forward
bias of the upper stage's p-well to deep n-well junction misses the wells_2s
row, which asks for none; three recorded attempts moved it to another
junction or cost the sensitivity row (the design failures, section 1.15).
Once VDD has risen, every well junction of the mode is reverse biased.

The two-stage core is drawn by ``layout/rectifier_core_2s.tcl`` from the
single core's procedures (``layout/core_draw.tcl``), each stage in two
mirrored halves and the upper stage turned over above the lower one, with
the feed capacitors between them. It covers 102.4 by 193.9 um, 19842 um2,
and its extraction adds 2145 fF, of which 1670 fF is the deep n-well's
junction capacitance to VSS and to VM, on the rails only.
``signoff/rectifier_core_2s.toml`` finds no DRC error and an LVS match of 58
devices and 4 ports.

.. image:: plots/rectifier_core_2s.png

5. Wake-up
==========

The wake bench starts every node at 0 V and switches on -10 dBm of RF with
47 pF of storage, 9.4 pF and 100 kOhm on VMCU, a 4 MHz clock and PD low. The
times below are from RF onset.

============================  =======  =======  =======
Figure                        tt       ss       ff
============================  =======  =======  =======
Power-good (us)               1.774    2.107    1.574
Reset release (us)            6.504    6.754    6.253
Reset assertions to 10 us     0        0        0
VMCU at 10 us (V)             1.651    1.698    1.548
Highest PGOOD before PG       0.085    0.139    0.043
Highest RST_N before PG       0.0006   0.0020   0.0004
============================  =======  =======  =======

The last two rows come from the early bench, which keeps the sequencer's
transistor cells: the detector, reset_hold, the sequencer and the switch on a
rail charged from 0 V through 30 kOhm into 47 pF, with no RF. They are
fractions of VDD, taken once VDD exceeds 0.5 V and up to 5 ns before
PGOOD's final edge crosses 0.2 of VDD, so the PGOOD row reads the foot of
that edge. Below 0.5 V of VDD the kit cells are not defined and RST_N may
follow the rail to about 0.14 V; the switch is open then. The recorded
cross-check of the co-simulated and the transistor sequencer in the wake
deck (``make crosscheck``, the bench records, section 18) gave release times
within 2 ns, VMCU at 10 us within 0.7 mV and the rail at release within
7.4 mV at every corner.

The sequencer closes the switch on the eighth clock edge after power-good,
counting its two synchroniser stages. From the fourteenth to the eighteenth
edge it raises CHECK, which narrows power-good's hysteresis to the check
level of section 4.6, so that a loaded rail still under that level drops
power-good and resets the sequencer with RST_N low. One cycle without the
check follows, and RST_N rises on the nineteenth edge, eleven edges
(2.75 us at 4 MHz) after the switch closed. A power-down request drops RST_N
on the first edge after its synchroniser and opens the switch one edge
later. Loss of power-good drops both at once.

Reset is therefore released 18 to 19 clock periods after power-good, the
fraction depending on where power-good falls in the clock cycle. At ss the
wake deck reads power-good at 2.107 us and the release at 6.754 us, 18.6
periods of 250 ns later. Run at ss with slower clocks, the deck released
reset at 7.284, 7.544 and 7.754 us with periods of 280, 290 and 310 ns, and
at 8.004 us with 320 ns, so the wake row holds at ss for a clock of
3.2 MHz or more, 19 % under the 4 MHz of the specification (``signoff sim``
of the wake bench at ss with ``t_clock`` set, extracted core, sequencer as
logic, on the tree of commit 4be166e).

.. image:: plots/wake_tt.png

The plot is from the wake deck at tt with a second control block that
writes the four nodes (``benches/wake_plot.spice``), run by ``make
plot_wake`` through ``signoff sim`` on the tree of commit 8631562 and drawn
by ``scripts/plot_wake.py`` (the bench records, section 8). Its figures
equal the CI run's wake deck at tt. It was not run by CI.

5.1 Weak RF
-----------

Near sensitivity the loaded rail settles under the check level once the
switch closes. Power-good then falls during the load check, the sequencer
resets with RST_N still low, and the switch cycles with reset held, so
reset is released once and held or not at all. The wake deck at steady
input power for 40 us (``make weak_rf``, the tt step on commit d676c2c and
the ss and ff step on commit 6d160d8, the bench records, section 16) gave
the counts below, with the same deck at -13 dBm at ss and ff run by hand on
commit 1f24680; the lowest VMCU is taken from the release to the end of the
run.

======  =========  ========  ============  ===============  =============  ==============
Corner  Pin (dBm)  Releases  Reassertions  Switch closures  Release (us)   Lowest VMCU (V)
======  =========  ========  ============  ===============  =============  ==============
tt      -11        1         0             1                6.75           1.591
tt      -12        1         0             1                7.00           1.476
tt      -13        1         0             1                7.25           1.333
tt      -14        0         0             9
tt      -15        0         0             8
tt      -16        0         0             6
tt      -17        0         0             0
tt      -18        0         0             0
ss      -12        1         0             1                7.50           1.485
ss      -13        1         0             1                7.75           1.329
ss      -14        0         0             8
ss      -16        0         0             5
ff      -12        1         0             1                6.75           1.383
ff      -13        1         0             1                7.25           1.241
ff      -14        0         0             9
ff      -16        0         0             0
======  =========  ========  ============  ===============  =============  ==============

No run released reset more than once or asserted it again. The lowest
input power at which reset is released lies between -14 and -13 dBm at tt,
ss and ff. At -17 dBm and below at tt, and at -16 dBm at ff, the rail does
not reach the rising threshold, and the switch does not close. The sign-off
rows weak_rf_held and weak_rf_once run one switch cycle at -14 dBm from a
rail preset under the falling threshold. On the core before its low-power
rework they gave no release at any corner. On the reworked core (CI run of
commit 8631562) reset is released once at 5.75 us and held to the end of
the 10 us run at tt and ss, with VMCU at 1.20 and 1.19 V, and at ff the
switch closes twice with reset held. The 40 us deck at -13 dBm on the
reworked core (``make weak_rf_m13``, the bench records, section 20) released
reset once at 7.25, 7.50 and 7.25 us at tt, ss and ff and held it, with the
rail over the second half of the run at 1.356, 1.341 and 1.293 V. At
-14 dBm the same deck released reset once and held it at tt and ss, with
VMCU at 1.19 V or more, and at ff the switch cycled nine times with reset
held (a hand run, the bench records, section 20). Lower input powers were
not run on the reworked core. The table above is from the core before the
rework.

5.2 Drop-out
------------

With RF switched off at 8.5 us, after release at -10 dBm, the rail falls on
the storage capacitor into the MCU's 100 kOhm until power-good drops, which
asserts reset and opens the switch at once (``make dropout`` on the tree of
commit 6d160d8, the bench records, section 17). The rail falls at 0.35 to
0.47 V/us, faster than the 0.3 V/us of the detector's delay budget, and
reset is asserted while VMCU is still above 1.09 V at every corner, so the
MCU is held in reset while its supply is valid. SW_ON opened with RST_N at
every corner.

======  ====================  ======================  ======================
Corner  RF off to RST_N (us)  VDD at RST_N fall (V)   VMCU at RST_N fall (V)
======  ====================  ======================  ======================
tt      1.33                  1.110                   1.108
ss      1.71                  1.096                   1.094
ff      0.97                  1.093                   1.092
======  ====================  ======================  ======================

6. Real-number model
====================

``model/galux_rnm.sv`` models the macro in SystemVerilog real numbers for
system and logic simulation. The rectifier is a source whose parameters
depend on the differential pin amplitude A. At a rail V its forward current
is (A - Vth - V)/Rs, at least zero, of which the reverse leakage Ileak flows
back, and the pins draw kappa*A times the forward current at the
fundamental, with the input capacitance Cin beside it. The matching network
is solved as a linear two-port at 433 MHz with the coils' Q of 40, the
storage and MCU capacitors are integrated in time, and the clamp (knee and
slope), detector (two thresholds) and switch (on-resistance) are threshold
and resistance models.

The model bench fits every parameter at each corner from transistor runs and
writes them to a file, which the model reads through ``+params=``. The core,
as the extraction of the drawn layout, is driven at ten amplitudes from 0.4
to 3.7 V, each into 100 kOhm and 50 kOhm. The clamp, detector and switch are
run as their schematics at DC and on slow ramps, and their idle currents at
1.5 V scale with the rail in the model; the sequencer's own current, about
0.1 uA, is left out. ``make model CORNER=tt`` repeats the fit at one corner.

The fitted parameters at 1.25 V of amplitude and the block levels are
listed below, from the model bench's runs in the CI run named in section 1.

=====================================  ==============  ==============  ==============
Parameter                              tt              ss              ff
=====================================  ==============  ==============  ==============
Effective threshold Vth (V)            0.107           0.090           0.118
Series resistance Rs (kOhm)            7.46            8.99            7.07
Reverse leakage Ileak (uA)             3.57            2.04            5.65
kappa                                  0.872           0.900           0.842
Input capacitance Cin (fF)             68.1            71.5            65.1
Clamp knee (V)                         1.706           1.765           1.602
Clamp slope (Ohm)                      681             651             771
Power-good rising, falling (V)         1.276, 1.151    1.283, 1.156    1.242, 1.118
Power-good check level (V)             1.241           1.246           1.208
Switch on-resistance (Ohm)             129             143             117
=====================================  ==============  ==============  ==============

The clamp's knee and slope are a straight line through its current from 20
to 250 uA, and the detector's thresholds are read on 0.01 V/us ramps, so
they differ from the datasheet's figures above, which include the
comparator's delay on 0.3 V/us ramps and 3 sigma of mismatch.

The model is compared with the transistors on the rail at -15 dBm into
100 kOhm, a point that is never a fit input. The figures below are from the
same runs.

======  ===================  ======================  ===========  ============  ==============
Corner  Model at -15 dBm     Transistors             Error (%)    DR (dB)       Peak PCE (%)
======  ===================  ======================  ===========  ============  ==============
tt      1.0752 V, 71.7 %     1.0733 V, 71.8 %        0.18         14.87         76.8
ss      1.0920 V, 78.4 %     1.0861 V, 78.5 %        0.54         12.96         81.7
ff      1.0034 V, 61.9 %     1.0074 V, 62.3 %        0.39         7.57          70.6
======  ===================  ======================  ===========  ============  ==============

The model's highest rail at 0 dBm with the switch open, set by the fitted
clamp, is 1.795, 1.849 and 1.700 V at tt, ss and ff. A project row holds it
to the clamp row's 1.95 V, so that a clamp whose knee has moved fails a
figure of the model.

The model's dynamic range is read only over the points of its sweep whose
pin amplitude lies between the fitted knots, -28 to -5 dBm available at tt
and ss and -26.5 to -5 dBm at ff. Below the first knot the model holds it,
so it does not predict the low-power roll-off there. The model has no noise,
no harmonics at the pins and no temperature of its own: each corner has its
own file. The logic bench uses the typical file, ``model/galux_tt.params``,
which ``make model CORNER=tt`` writes.

7. Limits of use
================

The rectifier's gate oxides see more than the design budget of 2.0 V from
about -13 dBm up. The highest available input power at which every oxide
of the bare core stays within 2.0 V, read from the sweep (section 4.1) by
linear interpolation, is listed below, with the oxide reading of the whole
macro at -10 dBm from RF onset (wake bench, the clamp and the load in
place) and at 0 dBm with the switch open (clamp bench), from the CI run of
commit 8631562.

======  ======================  ==================  ==================
Corner  Highest safe Pin (dBm)  Oxide at -10 dBm    Oxide at 0 dBm,
                                (V)                 clamped (V)
======  ======================  ==================  ==================
tt      -12.9                   2.58                3.00
ss      -12.7                   2.64                3.08
ff      -12.8                   2.44                2.85
======  ======================  ==================  ==================

The rework of the low-power mode raised the -10 dBm readings by 0.14 to
0.16 V and lowered the highest safe input from -12.5, -12.5 and -12.1 dBm,
because the larger PMOS gate coupling swings G2 further; at 0 dBm the
clamped readings fell by 0.26 to 0.32 V.

The two-stage mode halves that stress. Read the same way from its sweep
(``make sweep STAGES=2``, the bench records, section 23), its bare core
stays within 2.0 V up to -9.0, -8.9 and -8.9 dBm at tt, ss and ff. In the
macro its oxides reach 1.336, 1.373 and 1.334 V over the -10 dBm wake run
(section 4.7) and 2.120, 2.191 and 2.017 V at 0 dBm with the switch open
(``make oxide_0dbm``, the bench records, section 24), so the mode is safe
to about -9 dBm of input and 0.2 V over the budget at 0 dBm.

At 0 dBm the nested diodes' drains (G2 and G4) rise above their n-wells by
0.924, 0.961 and 0.864 V in the single core and 0.895, 0.940 and 0.825 V in
the two-stage core at tt, ss and ff, and over
the -10 dBm wake run by 0.753, 0.767 and 0.711 V in the single core and
0.392, 0.472 and 0.400 V in the two-stage core (CI run of commit 770df82):
a forward-biased junction into the well at every peak of the gate swing.

Above its safe power the single core works, with the rows of the
specification met, but its oxides are stressed beyond the budget. Three recorded attempts did not
bring the -10 dBm point of the bare core within 2.0 V, because its rail
reaches 1.86 to 1.95 V there (the design failures, section 1.10); in the
macro the load and the clamp hold the rail near 1.7 V and the oxides still
see 2.44 to 2.64 V. Both oxide rows stay open.

At ff and 70 C the clamp's knee falls to 1.758 V at 0.25 mA (clampac bench),
which is the top of the rail there. With the rail held at 1.8 V, the top of
its range, the clamp already conducts: 45.5 uA at ss and 0 C (idle bench,
crossing record).

The sequencer's flow times it at the kit's slowest Liberty, 1.28 V at ss and
-40 C, with 139.9 ns of setup slack in its 250 ns period. The kit has no
Liberty between 1.0 and 1.28 V, so the sequencer is not timed at the bottom
of the rail range, where power-good may still be high.
