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

Every figure in this datasheet comes from the schematic netlists (no layout is
drawn yet) and from the CI run of ``signoff run signoff/galux.toml`` on commit
b76a64f, unless a section names another run.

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
the static falling threshold of power-good (1.175 V at tt), power-good drops
and the wake-up sequence repeats. The limit of 0.2 keeps the lowest rail near
1.4 V at tt. The wake and clamp benches load VMCU with 9.4 pF.

The matching network of the benches is a series inductor of 291.5 nH in each
leg, with a Q of 40 at 433 MHz, and a shunt capacitor of 200.2 fF across the
pins. It was tuned once by ``make match`` at tt and -13.5 dBm on the
schematic core.

4. Characteristics
==================

The rectifier's figures from the pce bench are listed below, with 10 pF and
100 kOhm on VDD. Input power is the available power of the 50 Ohm source, and
PCE is the load power over the power delivered to the RF pins.

======  =========  ========  ========  ===========  ============  ========
Corner  Pin (dBm)  VDD (V)   PCE (%)   Pins (uW)    Coils (uW)    Cin (fF)
======  =========  ========  ========  ===========  ============  ========
tt      -15        1.046     67.1      16.30        12.59         31.7
tt      -12        1.515     71.0      32.34        25.47         31.8
ss      -15        1.096     78.1      15.38        14.04         32.7
ss      -12        1.556     77.9      31.09        26.84         33.2
ff      -15        1.010     61.4      16.63        11.95         30.4
ff      -12        1.421     60.2      33.53        23.03         30.8
tt      -25        0.287     refused   1.52         1.45          32.3
======  =========  ========  ========  ===========  ============  ========

At -25 dBm the bench refuses its PCE because VDD still drifts 0.81 % over the
measuring window. The level of G2, the PMOS gate of the dual-mode feedback,
is -0.06 V at -25 dBm, 0.80 V at -15 dBm and 1.41 V at -12 dBm at tt, so it
moves from below VSS toward VDD as the input rises.

The rail and housekeeping figures are listed below.

====================================================  =======  =======  =======
Figure                                                tt       ss       ff
====================================================  =======  =======  =======
Highest rail from a 0 V start at 0 dBm, PD high (V)   1.789    1.881    1.656
Settled rail at 0 dBm (V)                             1.766    1.851    1.640
Clamp knee at 0.25 mA, clamp alone (V)                1.798    1.882    1.675
Clamp loop phase margin, worst of the sweep (deg)     79.9     79.3     81.8
Power-good rising threshold, 3 sigma high (V)         1.382    1.440    1.304
Power-good falling threshold, 3 sigma low (V)         1.055    1.076    1.013
Power-good hysteresis, 3 sigma low (mV)               70.3     72.8     67.1
Load switch drop at 18 uA (mV)                        2.3      20.1     1.6
Load switch off leakage (nA)                          0.006    0.002    1.6
====================================================  =======  =======  =======

The rail and clamp figures come from the clamp and clampac benches, the
thresholds from the pgood bench with 30 mismatch samples, and the switch
figures from the switch bench at each corner's rail (1.5 V, 1.0 V and 1.8 V).
The power-good thresholds are read on 0.3 V/us ramps, so they include the
comparator's delay.

At 1.5 V and tt with a 4 MHz clock the detector draws 0.496 uA, the clamp
0.822 uA and the sequencer 0.097 uA, 1.415 uA in all with PD held and the
switch open, and 1.413 uA once reset is released (idle bench).

5. Wake-up
==========

The wake bench starts every node at 0 V and switches on -10 dBm of RF with
47 pF of storage, 9.4 pF and 100 kOhm on VMCU, a 4 MHz clock and PD low. The
times below are from RF onset.

==========================  =======  =======  =======
Figure                      tt       ss       ff
==========================  =======  =======  =======
Power-good (us)             1.685    1.309    1.802
Reset release (us)          4.502    4.502    4.752
Reset assertions to 10 us   0        0        0
VMCU at 10 us (V)           1.604    1.686    1.474
==========================  =======  =======  =======

The sequencer closes the switch on the eighth clock edge after power-good,
counting its two synchroniser stages, and releases RST_N four edges later
once power-good has held with the load on. A power-down request drops RST_N
on the first edge after its synchroniser and opens the switch one edge later.
Loss of power-good drops both at once.

.. image:: plots/wake_tt.png

The plot is from a hand run of the wake deck at tt on commit a9e0654, with
ngspice's output interpolated to 5 ns and written by wrdata, drawn by
``scripts/plot_wake.py``. It was not run by CI.

6. Limits of use
================

At 0 dBm the rectifier's devices see up to 2.89 V across their gate oxide
(ss, clamp bench), against a design budget of 2.0 V. At tt the pce bench
reads 1.61 V at -15 dBm and 2.36 V at -12 dBm with the rail unclamped, and
2.37 V at ss and 2.09 V at ff at -12 dBm, so the budget is already exceeded
at the -10 dBm wake level. The highest input power
that keeps every oxide within 2.0 V lies between -15 dBm and -12 dBm at tt and
has not been measured at the other corners. This is an open item of the
design.

At ff and 70 C the clamp's knee falls to 1.675 V at 0.25 mA (clampac bench),
which is the top of the rail there.
