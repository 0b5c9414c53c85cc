==================================================================
Well junctions at onset, attempt 1: A capacitor on the mid rail VM
==================================================================

A record of one of the three design attempts behind the project row
``wells_2s`` (the upper stage's well junctions reverse biased over the whole
wake_2s run).

Change: the two-stage core as drawn, with one more MIM on VM, 10 x 10 um to
VSS, or 10 x 10 um or 20 x 20 um to VDD.

Run: signoff sim of the wake_2s deck cut to 0.4 us, at tt, on the schematic
core behind the network tuned on the schematic (168 nH, 308 fF), on a copy of
the tree.

=================================  ==============
Case                               Lowest VDD - VM
=================================  ==============
No capacitor (the drawn design)    -43.7 mV
10 x 10 um from VM to VSS          -31.8 mV
10 x 10 um from VM to VDD          -32.8 mV
20 x 20 um from VM to VDD          -25.0 mV
=================================  ==============

Result: missed. VM is charged by the difference of the two stages' currents
over the first 0.1 us, not kicked through a capacitance, so a capacitor only
slows it. The design failures, section 1.15, compare the attempts.
