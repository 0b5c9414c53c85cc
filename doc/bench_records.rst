===================
GALUX Bench Records
===================

1. Scope
========

This record keeps the runs that are not part of ``signoff run``: hand runs
made while the blocks were designed, the start-offset case of the pce bench,
the run times of the benches, the model's fits and the recorded runs of the
make targets. Each entry says what was run and on which netlist.

2. Run times
============

Four CI runs, each in a fresh clone with ``shared`` beside it and
``CI=true bash .ci/run``, ended SIGNOFF OPEN for ``signoff/galux.toml`` and
SIGNOFF PASS for ``signoff/rectifier_core.toml``: commit 89934b0 on eight
cores, commit d676c2c on two (``taskset -c 0,1``), commit 260b1c1 on
eight and commit 8631562 on two. The first three commits hold the same
circuits and benches, and d676c2c and 260b1c1 gave the same figure on every
row; 8631562 holds the reworked core. d676c2c counts each fault's reruns
once in the log's total and starts the weak-RF runs before the short project
rows. The log gives the time of each bench run from the run folders' file
times, which is wall time: it exceeds the CPU time while more runs than
cores share the machine. The figures of 89934b0 below count each fault's
reruns once, as the later reader does; that run's own log printed 9482 s,
with each fault's whole rerun counted beside its runs.

=================================================  ====  ======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Bench                                              Runs  Budget  89934b0, 8  d676c2c, 2  260b1c1, 8  8631562, 2  ce3f6bb, 8  770df82, 2  a9dce00, 8  4e737c7, 8
=================================================  ====  ======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
wake                                               3     1200    1265        1521        1180        899         733         1059        765         1077
weak-RF row                                        3     1200    1245        1211        1139        715         675         637         711         816
clamp                                              3     750     837         838         767         452         466         458         470         586
pce, galux and the core's own configuration        10    2000    1088        1104        1146        653         653         731         721         803
pgood, nominal and 30 samples a corner             93    1400    823         815         732         456         455         453         467         705
model and its two faults' reruns                   9     1500    2334        3232        2129        2547        1504        2240        1603        1677
early, idle, switch, clampac, logic, flow, faults  19    950     777         765         637         1336        410         417         447         512
two-stage mode (pce_2s, wake_2s, feed_2s, core)    9     2700                                                                1569        1440        1616
total                                              149   11000   8369        9486        7730        7058        4896        7564        6624        7792
whole run                                                        1566        4052        1400        3291        902         3127        1152        1181
=================================================  ====  ======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

All figures are seconds. On eight cores the spec runs took 1034 s in
89934b0 and 899 s in 260b1c1, where the weak-RF runs start at once, and the
faults then took 512 and 481 s: signoff gives each of the four faults two
cores, so each model fault reruns its three corners in two rounds of about
250 s. The longest run of 260b1c1 was the wake run at tt, 396 s. The
two-core run used 7902 s of user CPU time; its wake runs took 413 to 556 s
and the model faults' reruns up to 507 s, because the two sign-off runs and
the four faults' reruns share the two cores. No run exceeded 600 s in any of
the three. The model bench, at 227 to 248 s a run in 260b1c1, runs nine
times, and its drive's long settling below 1 V of amplitude is most of it;
that settling is set by the core's bleeds. The 20 minutes aimed at on eight
cores are missed and listed.

Commit 8631562 holds the core with the low-power mode of its nested
rectifier, and its CI run on two cores (``taskset -c 0,1``) took 3291 s,
every bench's runs 7058 s, both less than d676c2c's. Its wake and weak-RF
runs are shorter because the core makes power-good sooner; the nested-well
fault's model reruns now run to their end at every corner, where they used
to stop on the -15 dBm point's drift check. The early-release fault's logic
run took 723 s of wall time, over the 600 s aimed at for a run, and the
clean logic bench 123 s. The eight-core run of commit 3ece14a, which changes
only documents, records and plot scripts, took 1298 s with its bench runs
at 6157 s, gave the same figure on every row, and its early-release logic
run still took 697 s, so the time is the bench's own and not the sharing of
cores. Before the low-power rework the logic bench took 26 s. The model's
iteration for the pin amplitude did not settle at a fifth of its steps with
the new typical parameters (the design failures, section 6.7); commit
ce3f6bb solves it by secant steps with a bisection fallback. Its eight-core
CI run took 902 s, inside the 20 minutes aimed at, with the bench runs at
4896 s, the longest run 247 s (wake at ff), the logic bench 13 s and the
early-release fault's logic run 9 s, and it gave the same figure on every
row as the run of 3ece14a. Its two-core run (``taskset -c 0,1``) took 2711 s, with the bench runs at 6492 s and the longest run, galux/faults/nested_well/run/model/tt, at 428 s.

Commit 770df82 adds the two-stage mode. Its two-core CI run (``taskset -c
0,1``, a fresh clone, ``CI=true``, an empty HOME) took 3127 s, with 149
bench runs at 7564 s; the earlier columns count 140 runs against a 9000 s
budget, which becomes 11000 s with the mode. The mode's row holds pce_2s
(three runs, 308 s), wake_2s (three, 961 s, 301 to 331 s each), feed_2s
(one, under 1 s) and signoff/rectifier_core_2s.toml's pce_2s run (297 s,
while it shared the two cores with the other two configurations) and its
LVS fault (3 s), 1569 s against the 2700 s allowed. The longest run was the
single core's wake at tt, 439 s, and none exceeded 600 s.

Its eight-core CI run, on commit a9dce00 (documents, records and the pending
list after 770df82), took 1152 s, inside the 20 minutes aimed at, with the
same 149 bench runs at 6624 s, the mode's at 1440 s, and its longest run
wake_2s at ff, 330 s. It gave the same figure as the two-core run on every
row.

The same code ran twice more on eight cores. Commit 5182294 (a note in the
design failures after a9dce00) took 1272 s, over the 20 minutes, with 7496 s
of bench runs, the mode's at 1715 s, and wake_2s at ff, 383 s, closing the
spec phase: the three wake_2s runs had started only after 494 s, behind the
weak-RF runs. Commit 4e737c7 puts the two-stage wake rows first among the
project rows, so those runs start before the weak-RF ones; it took 1181 s,
with 7792 s of bench runs, the mode's at 1616 s and the longest run
wake_2s at ss, 367 s. Commit 2f0c474, which moves a helper of the record
scripts into sweep_read.py and names a path in the Makefile, took 1248 s,
with 8277 s of bench runs, the mode's at 1754 s and the longest run wake_2s
at tt, 426 s. All three gave the same figure on every row. The eight-core
time thus lies within about 6 % either side of 20 minutes from run to run,
which signoff/pending lists as ci_time.

3. Start offsets of the pce bench
=================================

``make offsets`` ran the pce bench at -15 dBm and tt from the nominal starts
and with every start 0.2 V above and below, and once from VDD at 0 V with no
settling and 200-cycle windows. On commit a9e0654 the three efficiencies were
67.12, 69.65 and 67.31 %, 3.8 % of the PCE apart against the 1 % that the
case asks, because G5 and G6 had no DC path. With every gate node bled (the
design failures, section 1.7) the run on the tree of commit 24bbab6, with
the extracted core, gave the figures below.

=====================================  ==========================================
Starts                                 pce_pct (%)
=====================================  ==========================================
nominal                                69.1588
0.2 V above                            69.1588
0.2 V below                            69.1588
VDD at 0 V, no settling                refused, VDD drifts 45.15 %
=====================================  ==========================================

The three efficiencies agree to the printed digits, and the far start trips
the drift check as it must.

After the core's low-power rework (the design failures, section 1.12) the
case runs at three points side by side, each from the three starts, on the
extracted core of commit 8631562. The -25 dBm point at ss settles 12000
cycles; at 6000 its three starts still spread 1.3 % of the PCE, with the
rail drifting 0.2 to 0.3 % over the window.

=====================  ==============  ==============  ==============
Starts                 -15 dBm, tt     -25 dBm, ss     -20 dBm, ff
=====================  ==============  ==============  ==============
nominal                71.8309         24.0889         46.2155
0.2 V above            71.8310         24.0906         46.2183
0.2 V below            71.8312         24.0811         46.2146
=====================  ==============  ==============  ==============

The largest difference from the nominal start is 0.008 points, and the far
start at -15 dBm and tt is refused on 189.5 % drift.

4. Load switch closing onto VMCU capacitance
============================================

The table below is from hand runs of the charge-sharing case of the switch
bench (47 pF of storage at 1.5 V fed by 15 uA, SW_ON rising at 0.2 us,
100 kOhm on VMCU) with the VMCU capacitance changed by hand. It gives the
lowest rail.

==========  =======  =======  =======
VMCU (pF)   tt (V)   ss (V)   ff (V)
==========  =======  =======  =======
10          1.398
12          1.357
15          1.299    1.315    1.289
20          1.217    1.233    1.205
30          1.088
40          0.996
==========  =======  =======  =======

5. Oxide stress at 0 dBm with the rail held
===========================================

A hand copy of the pce bench at 0 dBm and tt, with the rail held at 1.9 V
through 10 Ohm in place of the clamp, read 2.87 V across an oxide. The gate of
M1 fell to -0.46 V while its drain peaked at 2.42 V, and G2 peaked at 2.71 V
while RFP fell to -0.12 V. The same copy with the coupling ratios cut to about
0.3 on the NMOS gates and 0.25 on the PMOS gates collapsed the rail to about
0.5 V, so that attempt was not kept.

6. Clamp start-up overshoot
===========================

The clamp bench was shortened to 1.5 us for these runs at ss, where the
overshoot peaks near 0.59 us. The sense diode's current was raised k times by
cutting the resistor to 1/k, with the diode either widened k times or repeated
k times.

==========================  =============  ==============
Sense diode                 Rail peak (V)  Settled (V)
==========================  =============  ==============
one, 0.42/12 um             1.983          1.850
one, 0.84/12 um             1.975          1.923
one, 1.68/12 um             1.973          1.954
one, 3.36/12 um             1.981          1.976
three of 0.42/12 um         1.880          1.850
four of 0.42/12 um          1.868          1.850
==========================  =============  ==============

The wider diodes raised the settled level through their threshold, so three
narrow copies were kept.

7. Sequencer on transistors
===========================

The sequencer's cell netlist was run by hand in ngspice at tt and 1.5 V, with
a 4 MHz clock and PG and PD driven through sky130_fd_sc_hd__buf_1 on a
separate supply and the load switch on SW_ON. The events are listed below.

===================  ==========  ===============================
Event                Time (us)   Clock edges
===================  ==========  ===============================
PG rises             0.625
SW_ON rises          2.502       8 after PG
RST_N rises          3.501       12 after PG
PD rises             6.125
RST_N falls          6.751       first edge after the synchroniser
SW_ON falls          7.002       one edge later
PD falls             10.125
SW_ON rises again    12.002      8 after PD falls
RST_N rises again    13.001      12 after PD falls
===================  ==========  ===============================

The sequencer drew 0.086 uA after release and 0.086 uA with PD held, against
0.532 uA while waiting with every flip-flop clocked.

8. Wake waveform at tt
======================

``make plot_wake`` ran the wake deck with a second control block that
writes VDD, VMCU, PGOOD and RST_N by wrdata (``benches/wake_plot.spice``)
through ``signoff sim`` at tt on the tree of commit 8631562 (the extracted
core behind the tuned network, the sequencer co-simulated as logic), and
``scripts/plot_wake.py`` drew the datasheet's plot from it. It printed
power-good at 1.774 us, reset release at 6.504 us and VMCU at 1.651 V at
10 us, as the CI run of that commit did.

- PGOOD peaks at 0.063 of VDD at 0.64 us (VDD 0.63 V) before its edge.
  RST_N stays below 0.0006 of VDD once VDD exceeds 0.5 V. Below 0.5 V of
  VDD, RST_N rises to about 0.11 V at 0.27 us, while the kit cells are not
  yet defined; the switch is open then, so the MCU is not supplied.
- VMCU follows the switch from about 4.0 us. VDD falls from 1.71 V to
  1.52 V at 4.39 us and recovers to 1.65 V by 6 us, and reset is released
  at 6.50 us with the rail at 1.65 V.

9. PCE of the extracted core against input power
================================================

``signoff sim signoff/galux.toml pce --corner tt,ss,ff --at pin_dbm=P`` ran
on the tree of commit 24bbab6, on the extraction of the drawn core behind the
network that ``make match`` tuned on it. Every run settled: no drift reached
the bench's 0.5 % bound. The plain FX bridge beside it is the same four
bridge devices with each gate tied to the opposite pin and all else removed,
behind its own network tuned at -13.5 dBm (L 208.45 nH, C 285.7 fF), in hand
runs on the schematic.

=======  ======  ========  =======  ===========  ===========  ======  =============
P (dBm)  Corner  VDD (V)   PCE (%)  Drift (%)    Oxide (V)    G2 (V)  Plain FX (%)
=======  ======  ========  =======  ===========  ===========  ======  =============
-25      tt      0.215     43.6     -0.011       0.51         0.10    23.3
-25      ss      0.061     11.4     0.471        0.49         0.01
-25      ff      0.220     33.7     -0.003       0.46         0.09    28.7
-22      tt      0.433     67.0     -0.002       0.60         0.24    70.7
-22      ss      0.290     44.5     -0.079       0.60         0.22    51.5
-22      ff      0.375     44.0     0.007        0.52         0.20    61.7
-20      tt      0.575     69.6     -0.002       0.74         0.32    74.6
-20      ss      0.513     66.1     0.002        0.76         0.32    78.1
-20      ff      0.480     43.8     0.073        0.64         0.27    55.9
-15      tt      1.054     69.2     -0.002       1.34         0.73    38.3
-15      ss      1.077     78.2     0.019        1.36         0.71
-15      ff      0.940     53.0     0.007        1.22         0.69
-12      tt      1.558     76.2     0.013        2.15         1.33    25.5
-12      ss      1.563     81.3     -0.001       2.16         1.29
-12      ff      1.460     67.4     0.000        2.03         1.29
-10      tt      1.953     74.4     0.000        2.71         1.81    19.9
-10      ss      1.943     79.0     0.000        2.71         1.77
-10      ff      1.859     68.8     0.000        2.59         1.78
=======  ======  ========  =======  ===========  ===========  ======  =============

These runs describe the core before its low-power rework; sections 14 and
19 hold the present core's figures. The differential input capacitance
reads 65 to 75 fF at every point, inside the 0.4 pF budget. From -15 dBm up
the dual-mode core is far ahead of the plain bridge. At -20 and -22 dBm it is 2 to 5 points behind at tt and 7 to 18
points behind at ss and ff, so the aim of a core nowhere behind the plain
bridge is missed there and listed. The oxide exceeds 2.0 V from -12 dBm up
(the design failures, section 1.10).

10. Mismatch of the core at -15 dBm
===================================

``make mismatch`` ran ten fixed-seed mismatch samples of the pce bench at
-15 dBm at tt and at ss, on the extraction of the drawn core. The generated
record below, with every sample, names the commit it ran on; a first run on
commit 24bbab6 gave the same figures. The spread is summarised here.

======  ========================  ========  ==========================  =========
Corner  PCE (%), least to most    sigma     VDD (V), least to most      sigma (V)
======  ========================  ========  ==========================  =========
tt      68.17 to 69.76            0.54      1.0478 to 1.0571            0.0032
ss      77.65 to 78.44            0.27      1.0731 to 1.0776            0.0016
======  ========================  ========  ==========================  =========

The PCE at 3 sigma below the mean is 67.4 % at tt, far above the 30 % of
the pce_m15 row.

.. include:: records/mismatch.rst

11. Crossings
=============

``make crossings`` ran each block's shortest bench at the crossings of the
specification's ranges. The generated record, failures included, is below.
Two findings stand out. At 1.8 V, ss and 0 C the clamp already conducts and
the idle total is 46.2 uA, and at 1.5 V, ss, 70 C with low passives it is
2.06 uA; the idle row is set at 1.5 V and typical only, and both are listed
as open. At 0 dBm the clamp bench reads 3.26 V across an oxide at ss_hot.

.. include:: records/crossings.rst

The record above predates the longer load check and the lower falling
threshold. After them the pgood bench with 10 mismatch samples and the idle
bench ran by hand through ``signoff sim benches/crossings.toml`` on the tree
of commit eb53a59, on the schematics with the sequencer as kit cells. At
ss_hot and ff_cold every power-good row held at 3 sigma of 10 samples: the
falling threshold at least 1.087 V, the hysteresis at least 114.3 mV, the
check margin at least 116.6 mV, the headroom at least 31.4 mV and the check
delay at most 266.4 ns. The idle bench released reset at ss_hot and ff_cold
at 1.5 V and at ss_cold_high at 1.8 V (released fraction at least 0.999),
and drew 2.07, 0.97 and 46.2 uA there, as the record above.

12. Halved time steps
=====================

The wake and clamp benches hold the sequencer's cells and run gear with a
40 ps maximum step. Copies of both decks with the step halved to 20 ps ran
through ``signoff sim`` at ff, the corner where the idle bench's 0.5 ns step
had corrupted the flip-flops, on the tree of commit 24bbab6.

=========================  ==========  ==========
Figure                     40 ps       20 ps
=========================  ==========  ==========
wake: power-good (us)      1.599       1.591
wake: release (us)         4.5015      4.5015
wake: VMCU (V)             1.5450      1.5447
wake: pg_early_frac        0.1116      0.1120
wake: rst_early_frac       0.00067     0.00067
clamp: rail_max_v          1.7354      1.7364
clamp: oxide_max_v         3.1062      3.1091
=========================  ==========  ==========


The 40 ps figures of the wake bench are from ``signoff sim`` on the same
tree and equal those of the CI run of commit 5b2989c; those of the clamp
bench are from that CI run. No figure moves by more than 0.5 %. The idle bench's halved step is in the design failures,
section 5.2.

13. Real-number model and its planted fault
===========================================

``make model CORNER=tt``, ``ss`` and ``ff`` ran the model bench through
``signoff sim`` on the tree of commit 7b6e2b0 with eleven simulations
sharing the 8 cores; each took 543 to 576 s. The bench fits the model on
the extraction of the drawn core and on the schematics of the clamp,
detector and switch, sweeps the fitted model from -28 to -5 dBm of
available power and runs the -15 dBm point of the pce bench apart. The
figures are below; the dynamic range is read on the power delivered to the
pins, over the sweep points whose pin amplitude lies between the end knots.

======  ============  ==============  ===================  =======================  ==========
Corner  DR (dB)       Peak PCE (%)    Model at -15 dBm     Transistors at -15 dBm   Error (%)
======  ============  ==============  ===================  =======================  ==========
tt      16.95         75.08           1.0564 V, 69.2 %     1.0538 V, 69.2 %         0.25
ss      12.59         80.39           1.0834 V, 78.3 %     1.0762 V, 78.2 %         0.67
ff      8.03          68.34           0.9405 V, 53.3 %     0.9402 V, 53.0 %         0.03
======  ============  ==============  ===================  =======================  ==========

The model then took its knots between the end knots by their open-circuit
rail and load-free pin power (the design failures, section 6.4). Its sweep
of the same parameter files moved the dynamic range by at most 0.02 dB and
the -15 dBm rail by at most 0.5 mV.

Candidates for the circuit fault were built as copies of the tree with the
schematic and the layout script patched together, the layout rebuilt, and
the model bench run through ``signoff sim``. The dynamic ranges below were
read again from each run's parameter file with the model of the present
tree, which takes only sweep points between the end knots. A range marked
"at least" ends at the top of the sweep with PCE still above 0.8 of its
peak.

=============================================  ========  ========  ========
Slip (half A; half B mirrors it)               tt (dB)   ss (dB)   ff (dB)
=============================================  ========  ========  ========
None, the clean core                           16.94     12.59     8.04
D7's n-well on RFP, not on VDD (kept)          6.54      6.02      7.68
M5 and D7 returned to VSS (DR-8)               8.48      7.93      9.61
D7 made low-threshold                          9.6                 at least 8.60
M5 and D7 returned to VDD                                          at least 6.44
M5 and D7 returned to the opposite pin                             9.82
M5 with 0.4 um for 4 um                                            8.06
D7's gate on RFP, the diode reversed                               7.38
C2's bottom plate on RFN, G2 uncoupled                             at least 8.42
=============================================  ========  ========  ========

No candidate brought the dynamic range under the 6 dB of the row at any
corner that was run. The n-well slip comes nearest and is the fault kept in
``signoff/galux.toml``: its well junction clamps G2 to about 0.6 V above
RFP, so M2 conducts backwards whenever RFP swings low, and at ss the pins
draw 446 uW at 2.2 V of amplitude where the clean core draws about 50 uW.
Its run at ss stopped in the model's sweep at -28 dBm, where the model then
refused a point that drew no power; the range above was read from that run's
parameter file once the sweep passed over such points. The fault is listed
as not caught. The low-threshold D7 at tt ran in an earlier form of
the bench (30 steps a cycle, the same settling); its other corners were
stopped unfinished. The miswiring to VSS moves every figure of the model:
at tt the dynamic range from 16.9 to 8.5 dB, the peak PCE from 75.1 to
69.7 % and the model's rail at -15 dBm from 1.056 to 0.853 V.

After the low-power rework, ``make model CORNER=tt``, ``ss`` and ``ff`` ran
again on the tree of commit 4d5c4cb, three fits side by side, and the CI run
of commit 8631562 repeated them with the same figures: dynamic range 14.87,
12.96 and 7.57 dB, peak PCE 76.8, 81.7 and 70.6 %, and the -15 dBm rail
within 0.18, 0.54 and 0.39 % of the transistors at tt, ss and ff. The drive's
first phase now settles 2500 cycles; at 1500 it drifted 0.58 % at tt and the
bench would have rerun the whole staircase at three times the settling. The
nested-well fault, run by hand through ``signoff sim`` on a patched copy of
commit 4d5c4cb with its layout rebuilt, gave 7.54, 6.06 and 7.47 dB, above
the row's 6 dB at every corner, and every corner's -15 dBm point printed its
figures. It stays listed as not caught.

14. PCE sweep of the extracted core
===================================

``make sweep`` ran the pce bench from -25 to 0 dBm in 2.5 dB steps at tt,
ss and ff on the reworked core, on the tree of commit 8631562. Only the
-25 dBm point at ss was refused on drift (1.9 %), and its rerun at 12000
cycles settled. The generated record below gives every run, the
sensitivity, dynamic range and mode crossing of each corner, and the
model's dynamic range beside it. The sweep's dynamic range is 15.7, 14.4 and
7.8 dB at tt, ss and ff against the model's 14.9, 13.0 and 7.6 dB, and G2
rises through the mean of RFN at -21.5, -20.0 and -22.2 dBm. Against the
sweep of commit 95d3b5a, from -15 to -10 dBm, PCE moved by -2.0 to +9.3
points and the rail by +1.8 to +67.3 mV, both at equal available power,
and the oxide rose by 0.02 to 0.20 V. The pce bench holds the core without
the clamp, so above about -10 dBm its rail and oxide readings are those of
a bare core.

The record below is a second run of ``make sweep``, made for the
comparison with the two-stage core, after the pce bench's body was split
so that both modes share it (the tree that became commit 4be166e; the
record names its first step's tree, 3818cf5 with those changes, and the
two-stage files that changed while it ran). It gave the same figure as the
run of commit 8631562 at every point.

.. include:: records/sweep.rst

15. PCE against load
====================

``make loads`` ran the pce bench at -15 dBm and tt into 30, 50, 100 and
200 kOhm. The record is below.

.. include:: records/loads.rst

16. Weak RF
===========

``make weak_rf`` ran the whole macro for 40 us at steady input power, from
-18 to -11 dBm in 1 dB steps at tt (commit d676c2c, 72 minutes for the
eight runs on six cores, with other records beside them) and at -16, -14
and -12 dBm at ss and ff (commit 6d160d8 with edits of the datasheet and the
design failures uncommitted, 27 minutes). No run released reset more than
once or asserted it again: reset was released once and held at -13 dBm and
above at tt and at -12 dBm at ss and ff, and not at all at -14 dBm and
below, where the switch closed five to nine times with reset held. The
record is below.

The same deck at -13 dBm at ss and ff, run by hand through ``signoff sim
benches/records.toml weak_rf_long --corner ss,ff --at pin_dbm=-13`` on the
tree of commit 1f24680, which is outside the record's plan, released reset
once and held it: at 7.75 us at ss with VMCU at least 1.329 V after the
release, and at 7.25 us at ff with VMCU at least 1.241 V, with no
reassertion. So at every corner the lowest input power that releases reset
lies between -14 and -13 dBm.

.. include:: records/weak_rf.rst

17. Drop-out
============

``make dropout`` ran the whole macro at -10 dBm with the RF switched off at
8.5 us, after release, at tt, ss and ff, on the tree of commit 6d160d8. RST_N
fell with VDD at 1.093 to 1.110 V, 0.97 to 1.71 us after the RF was lost,
and SW_ON opened with it. With the RF off at 7 us, as before, the ss run
stopped on its own check, because reset is now released at 7.25 us there
(the design failures, section 5.10). The uncommitted changes that the
record names were edits of the datasheet and the design failures. The
record is below.

.. include:: records/dropout.rst

18. Co-simulated against transistor sequencer
=============================================

``make crosscheck`` ran the wake deck at tt, ss and ff once with the
sequencer co-simulated as logic and once as kit transistor cells, the first
step on commit d676c2c and the second on commit c0f9981, between which the
circuit and the decks did not change. The release times agree within 2 ns,
VMCU at 10 us within 0.7 mV and the rail at release within 7.4 mV at every
corner, inside one clock period and 10 mV. The RF step of the whole-macro
decks stayed at 40 ps when the sequencer became logic, so no halved-step run
was needed for it. The uncommitted changes that the record names were edits
of the datasheet and the design failures. The record is below.

.. include:: records/crosscheck.rst

19. Core against a plain FX bridge
==================================

``make match BRIDGE=fx`` tuned the plain bridge's own network at -13.5 dBm
and tt (198.7 nH a leg, 301.6 fF, 0.619 of the available power at its pins).
``make fx`` then ran the plain bridge and the core's schematic from -27.5 and
-26 dBm up in 1.25 dB steps at tt, ss and ff, each settling 5000 cycles, on
the tree of commit 8631562; nine low-power points of the core drifted and
settled when rerun at 12000 cycles. The core is ahead of the plain bridge
from 0.5 to about 1.4 uW delivered at tt and to about 1.0 uW at ff, and
behind above that at every corner, by up to 4.0 points at tt, 5.6 at ss and
10.9 at ff among the core's own points. On the schematic, behind the network
tuned on the extraction, G2 rises through the mean of RFN at -18.1, -18.3
and -18.7 dBm. The uncommitted changes that the record names were edits of
the documents and the pending list.

.. include:: records/fx.rst

20. Weak RF at -13 dBm
======================

``make weak_rf_m13`` ran the 40 us weak-RF deck at -13 dBm at tt, ss and ff
on the reworked core, on the tree of commit 8631562. Reset was released once
at every corner, at 7.25, 7.50 and 7.25 us at tt, ss and ff, and never
asserted again, with the rail over the second half of the run at 1.356,
1.341 and 1.293 V. The record is below.

The same deck at -14 dBm, run by hand through ``signoff sim benches/records.toml
weak_rf_long --corner tt,ss,ff --at pin_dbm=-14`` on the tree of commit
8631562, released reset once at 8.00 and 8.25 us at tt and ss and held it,
with VMCU at 1.192 and 1.186 V or more after the release. At ff the switch
closed nine times with reset held, and reset was never released.

.. include:: records/weak_rf_m13.rst

21. Core at the crossings
=========================

``signoff sim benches/crossings.toml pce --corner ss_hot,ff_cold --at
pin_dbm=-22.5,-15,-12`` ran the reworked core's extraction on the tree of
commit 8631562. The figures are below.

=========  =========  ========  ========  ===========  ===========  ==========
Crossing   Pin (dBm)  VDD (V)   PCE (%)   Pins (uW)    G2 under     Oxide (V)
                                                       RFN (mV)
=========  =========  ========  ========  ===========  ===========  ==========
ss_hot     -22.5      0.379     62.1      2.31         0.45         0.56
ss_hot     -15        1.062     75.2      15.01        -312.6       1.46
ss_hot     -12        1.538     78.6      30.12        -690.8       2.27
ff_cold    -22.5      0.392     63.3      2.42         3.97         0.55
ff_cold    -15        0.978     63.2      15.12        -161.4       1.22
ff_cold    -12        1.503     74.8      30.16        -580.2       2.12
=========  =========  ========  ========  ===========  ===========  ==========

The rail at -12 dBm holds 1.0 V at both crossings, and G2 stays under the
mean of RFN at -22.5 dBm.


22. Two-stage mode before drawing
=================================

The two-stage core was first run as its schematic (``signoff sim
--schematic``) behind its own network, which ``make match STAGES=2`` tuned on
that schematic at -13.5 dBm and tt: 168.1 nH a leg, 308.3 fF, the input at
16.9 kOhm parallel 91.2 fF, 0.662 of the available power at the pins. One
pce_2s run at -16 dBm and tt took 63 s alone; three wake_2s runs at tt, ss
and ff side by side took 383 s of wall time and 1062 s of CPU time. The
drawn design gave these figures on the schematic:

====================================  =======  =======  =======
Figure                                tt       ss       ff
====================================  =======  =======  =======
Rail at -16 dBm (V)                   1.086    1.027    1.029
Feed share under drive at -16 dBm     0.971    0.975    0.965
Reset release at -10 dBm (us)         6.504    7.004    6.254
Highest oxide, wake run (V)           1.291    1.313    1.295
Lowest VDD - VM, wake run (mV)        -43.7    -41.2    -45.3
====================================  =======  =======  =======

The variants tried on the way are in the design failures, sections 1.14
and 1.15. After drawing,
``make match STAGES=2`` retuned the network on the extraction: 170.6 nH,
248.2 fF, the input at 17.4 kOhm parallel 145.4 fF, 0.659 of the available
power. A network tuned at -16 dBm instead (180.7 nH, 227.5 fF, share 0.644)
gave 1.070, 1.003 and 1.004 V at tt, ss and ff, no better, and was not kept.

23. PCE sweep of the two-stage core
===================================

``make sweep STAGES=2`` ran the pce_2s bench from -25 to 0 dBm. The record
is below, with the single core's figures from ``make sweep`` beside it.

.. include:: records/sweep_2s.rst

24. Oxide of both modes at 0 dBm
================================

``make oxide_0dbm`` ran the clamp deck of both modes. The record is below.

.. include:: records/oxide_0dbm.rst

25. Two-stage core at the crossings
===================================

``signoff sim benches/crossings.toml pce_2s --corner ss_hot,ff_cold --at
pin_dbm=-16,-12`` ran the two-stage core's extraction behind its own network
on the tree of commit 770df82. The figures are below.

=========  =========  ========  ========  ==========
Crossing   Pin (dBm)  VDD (V)   PCE (%)   Oxide (V)
=========  =========  ========  ========  ==========
ss_hot     -16        1.011     67.0      0.75
ss_hot     -12        1.725     74.2      1.30
ff_cold    -16        1.058     70.6      0.68
ff_cold    -12        1.719     72.9      1.13
=========  =========  ========  ========  ==========

The rail at -16 dBm holds 1.0 V at both crossings.
