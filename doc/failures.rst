=====================
GALUX Design Failures
=====================

Each design failure met while building GALUX is noted here with its cause and
its fix, block by block.

1. Load switch
==============

1.1 Off leakage at ff and 70 C
------------------------------

A 40 um pass device at L = 0.15 um leaked 0.61 uA at ff, 70 C and 1.8 V,
over the 0.5 uA budget, because the short channel leaks most when off. L was
raised to 0.18 um, which gives 1.6 nA for a 36 % loss in drive.

1.2 Pull-down without a model
-----------------------------

A single nfet_01v8 of L = 20 um stopped ngspice with a fatal BSIM4 parameter
error, because the kit bins end below that length. Four 0.42/8 um devices in
series replace it.

1.3 Turn-on slower than the load test
-------------------------------------

The first Miller capacitor of 0.65 pF took 1.1 us to bring VMCU to 1.2 V,
longer than the four-cycle load test. It was cut to 0.29 pF, which gives
0.7 us at tt with 10 pF on VMCU.

1.4 Dip read from the wrong level
---------------------------------

The dip of the storage rail was first read from its 1.5 V start. The rail
climbs on its feed current before the switch conducts, so that reading hid
part of the sag. The switch bench now reads the dip from the rail's peak.

2. Sequencer
============

2.1 Cell count over budget
--------------------------

The first synthesis gave 32 cells against the budget of 30. A tie cell on the
reset synchroniser, a saturating counter and a redundant term in the clock
enable were removed, which gave 27 cells and 10 flip-flops.
