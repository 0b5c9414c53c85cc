=====================================================
Oxide at -10 dBm, attempt 2: C1 to C4 cut to 4 x 4 um
=====================================================

A record of one of the three design attempts behind the project row
``oxide_m10`` (every oxide of the rectifier core within 2.0 V at -10 dBm).

Change: The four coupling capacitors of the bridge gates are cut from 6 x 6 um to 4 x 4 um, so a smaller share of the pin swing reaches G1 to G4. All else is as in attempt 1.

Run: hand runs of the pce bench at tt on the schematic core with the kit's
resistors, the matching network retuned to this core, before the core was
drawn.

=============================  ==========
Figure                         Value
=============================  ==========
PCE at -15 dBm                 64.2 %
VDD at -10 dBm                 1.97 V
PCE at -10 dBm                 76.9 %
Highest oxide at -10 dBm       2.53 V
=============================  ==========

Result: missed. The rail itself reaches 1.91 to 1.97 V at -10 dBm across
100 kOhm, so RFP peaks at 2.1 to 2.2 V and a gate in antiphase with its own
drain sees more than 2.0 V whatever the coupling. The design failures,
section 1.10, compare the three attempts.
