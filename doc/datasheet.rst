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

The rectifier core is drawn (``layout/rectifier_core.tcl``), and every figure
of the core below comes from its extracted netlist; the other blocks are
simulated as their schematics, the sequencer as its kit cells. Unless a
section names another run, the figures come from the CI run of ``make test``
on commit 5b2989c, which ran ``signoff run`` on ``signoff/galux.toml`` and on
``signoff/rectifier_core.toml``.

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
the static falling threshold of power-good (about 1.19 V at tt), power-good
drops and the wake-up sequence repeats. The limit of 0.2 keeps the lowest
rail near 1.4 V at tt. The wake and clamp benches load VMCU with 9.4 pF.

The matching network of the benches is a series inductor of 297.6 nH in each
leg, with a Q of 40 at 433 MHz, and a shunt capacitor of 156.8 fF across the
pins. It was tuned once by ``make match`` at tt and -13.5 dBm on the
extracted core and is held fixed.

4. Characteristics
==================

The rectifier's figures from the pce bench are listed below, with 10 pF and
100 kOhm on VDD. Input power is the available power of the 50 Ohm source, and
PCE is the load power over the power delivered to the RF pins. They are from
``signoff sim`` runs at each input power on the tree of commit 24bbab6
(the bench records, section 9); the -15 and -12 dBm rows are the points that
CI judges, with the same figures.

======  =========  ========  ========  ===========  ============  ========
Corner  Pin (dBm)  VDD (V)   PCE (%)   Pins (uW)    Coils (uW)    Cin (fF)
======  =========  ========  ========  ===========  ============  ========
tt      -25        0.215     43.6      1.06         2.06          70.6
tt      -20        0.575     69.6      4.75         4.65          70.3
tt      -15        1.054     69.2      16.06        12.88         70.0
tt      -12        1.558     76.2      31.87        26.03         69.1
tt      -10        1.953     74.4      51.26        39.79         69.4
ss      -20        0.513     66.1      3.98         5.06          74.3
ss      -15        1.077     78.2      14.82        13.58         73.4
ss      -12        1.563     81.3      30.03        26.85         73.1
ff      -20        0.480     43.8      5.25         3.59          67.9
ff      -15        0.940     53.0      16.68        10.77         67.1
ff      -12        1.460     67.4      31.62        23.07         65.6
======  =========  ========  ========  ===========  ============  ========

Over ten mismatch samples at -15 dBm the PCE spreads 68.2 to 69.8 % at tt
and 77.7 to 78.4 % at ss (the bench records, section 10). The level of G2,
the PMOS gate of the dual-mode feedback, is 0.10 V at -25 dBm, 0.73 V at
-15 dBm and 1.33 V at -12 dBm at tt, so it moves toward VDD as the input
rises. At -20 and -22 dBm at ss and ff a plain FX bridge of the same bridge
devices does better, by 7 to 18 points; from -15 dBm up the dual-mode core
is far ahead.

The drawn core, below, covers 73.85 um by 78.55 um, 5800.5 um2, against the
6.48e3 um2 of the reference paper's core. Its extraction adds 169.9 fF of
wiring capacitance in all; the differential input capacitance stays near
70 fF against the 0.4 pF budget.

.. image:: plots/rectifier_core.png

The rail and housekeeping figures are listed below.

====================================================  =======  =======  =======
Figure                                                tt       ss       ff
====================================================  =======  =======  =======
Highest rail from a 0 V start at 0 dBm, PD high (V)   1.823     1.873     1.735
Settled rail at 0 dBm (V)                             1.801     1.850     1.716
Clamp knee at 0.25 mA, clamp alone (V)                1.843    1.895    1.758
Clamp loop phase margin, worst of the sweep (deg)     78.5     78.9     79.0
Power-good rising threshold, 3 sigma high (V)         1.357    1.371    1.321
Power-good falling threshold, 3 sigma low (V)         1.119    1.106    1.102
Power-good hysteresis, 3 sigma low (mV)               78.4     80.0     76.4
Power-good falling delay, highest sample (us)         0.133    0.199    0.072
Load switch drop at 18 uA (mV)                        2.3      20.1     1.6
Load switch off leakage (nA)                          0.006    0.002    1.6
====================================================  =======  =======  =======

The rail and clamp figures come from the clamp and clampac benches, the
thresholds from the pgood bench with 30 mismatch samples, and the switch
figures from the switch bench at each corner's rail (1.5 V, 1.0 V and 1.8 V).
The power-good thresholds are read on 0.3 V/us ramps, so they include the
comparator's delay. Each corner's temperature holds: 27 C at tt, 0 C at ss
and 70 C at ff.

At 1.5 V and a 4 MHz clock the detector, the clamp and the sequencer draw
the currents below with PD held and the switch open (idle bench), which is
more than once reset is released.

==================  =======  =======  =======
Current (uA)        tt       ss       ff
==================  =======  =======  =======
Power-good          0.473    0.387    0.674
Clamp               0.649    0.281    4.513
Sequencer           0.083    0.078    0.296
Total               1.205    0.746    5.483
==================  =======  =======  =======

The specification's idle limit of 1.8 uA holds at tt. At ff and 70 C the
clamp's shunt leaks 4.5 uA, which a design that holds the clamp row at ss
and 0 C could not cut to the 2 uA aimed at (the design failures, section
2.5).

5. Wake-up
==========

The wake bench starts every node at 0 V and switches on -10 dBm of RF with
47 pF of storage, 9.4 pF and 100 kOhm on VMCU, a 4 MHz clock and PD low. The
times below are from RF onset.

============================  =======  =======  =======
Figure                        tt       ss       ff
============================  =======  =======  =======
Power-good (us)               1.964    2.600    1.599
Reset release (us)            4.752    5.502    4.502
Reset assertions to 10 us     0        0        0
VMCU at 10 us (V)             1.648    1.695    1.545
Highest PGOOD before PG       0.121    0.134    0.112
Highest RST_N before PG       0.0008   0.0015   0.0007
============================  =======  =======  =======

The last two rows are fractions of VDD, taken once VDD exceeds 0.5 V and up
to 5 ns before PGOOD's final edge crosses 0.2 of VDD. The PGOOD row reads the
foot of that edge at every corner; before it PGOOD peaks at 0.085 of VDD
(0.72 us, VDD at 0.60 V) in the plot's run. Below 0.5 V of VDD the kit cells are not defined and RST_N may
follow the rail to about 0.14 V; the switch is open then.

The sequencer closes the switch on the eighth clock edge after power-good,
counting its two synchroniser stages, and releases RST_N four edges later
once power-good has held with the load on. A power-down request drops RST_N
on the first edge after its synchroniser and opens the switch one edge later.
Loss of power-good drops both at once.

.. image:: plots/wake_tt.png

The plot is from a copy of the wake deck at tt that also writes the four
nodes by wrdata, run through ``signoff sim`` on the tree of commit 24bbab6
and drawn by ``scripts/plot_wake.py`` (the bench records, section 8). It was
not run by CI.

6. Limits of use
================

The rectifier's gate oxides see more than the design budget of 2.0 V from
-12 dBm up: at -12 dBm 2.15 V at tt, 2.16 V at ss and 2.03 V at ff, and at
the -10 dBm wake level 2.71 V at tt and ss and 2.59 V at ff, with 1.34 V at
-15 dBm (pce bench, extracted core, the bench records, section 9). At 0 dBm
the clamp bench reads 3.30 V at tt, 3.40 V at ss and 3.11 V at ff, and
3.26 V at ss, 70 C with low passives (crossing record). Three recorded
attempts did not bring the -10 dBm point within 2.0 V, because the rail
itself reaches 1.86 to 1.95 V there (the design failures, section 1.10).
The highest input power that keeps every oxide within 2.0 V lies between
-15 and -12 dBm at every corner; it is not yet pinned down, which waits for
the input power sweep. This is an open item of the design.

At ff and 70 C the clamp's knee falls to 1.758 V at 0.25 mA (clampac bench),
which is the top of the rail there. With the rail held at 1.8 V, the top of
its range, the clamp already conducts: 45.5 uA at ss and 0 C (idle bench,
crossing record).
