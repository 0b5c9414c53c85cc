==========================================================================
Well junctions at onset, attempt 2: An upper stage stronger than the lower
==========================================================================

A record of one of the three design attempts behind the project row
``wells_2s`` (the upper stage's well junctions reverse biased over the whole
wake_2s run).

Change: the upper stage's bridge widened over the lower one's (NMOS / PMOS
widths in um, lower stage first), the other sizes as drawn.

Run: signoff sim of the wake_2s deck cut to 0.4 us, on the schematic core
behind the network tuned on the schematic (168 nH, 308 fF), on a copy of the
tree. lower_nwell_v, the lowest VM over VSS, was printed from the fourth case
on.

=======================  ======================  =================
Bridges                  Lowest VDD - VM         Lowest VM
=======================  ======================  =================
10/9 under 12/11         -18.1 mV (tt)           not printed
10/9 under 14/12.5       -7.7 to -12.6 mV        not printed
10/9 under 16/14         -0.3 to -5.8 mV         not printed
8/7.5 under 12/11        -0.07 to -0.08 mV       -38 to -46 mV
7.5/7 under 13/12        -0.09 to -0.11 mV       -61 to -85 mV
=======================  ======================  =================

Result: missed. Where the upper stage takes the lower one's current from the
first cycle, VM starts below VSS, and the lower stage's n-wells on VM are
forward-biased instead, so the forward bias only moves. The design failures,
section 1.15, compare the attempts.
