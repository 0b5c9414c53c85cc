====================================================================
Well junctions at onset, attempt 3: The lower stage's n-wells on VDD
====================================================================

A record of one of the three design attempts behind the project row
``wells_2s`` (the upper stage's well junctions reverse biased over the whole
wake_2s run).

Change: the lower stage's PMOS (M2, M4, D7, D8) with their n-wells on VDD in
place of VM, so no junction ties VM to VSS and VM may start below it, under
an upper bridge stronger than the lower one (8/7.5 um under 12/11 um, and
10/9 um under 12/11 um).

Run: signoff sim of the pce_2s bench at -16 dBm at tt, ss and ff, on the
schematic core behind the network tuned on the schematic, on a copy of the
tree.

==================  ===========  ===========  ===========
Bridges             tt           ss           ff
==================  ===========  ===========  ===========
8/7.5 under 12/11   1.057 V      0.935 V      1.035 V
10/9 under 12/11    1.077 V      0.955 V      1.044 V
==================  ===========  ===========  ===========

Result: dropped. The body effect on the lower PMOS, their n-wells half a rail
above their sources, misses the sensitivity_2s row at ss by 45 to 65 mV. The
design failures, section 1.15, compare the attempts.
