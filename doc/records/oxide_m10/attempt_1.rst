=========================================================================
Oxide at -10 dBm, attempt 1: The core as kept, with RG2 and RG4 at 4 MOhm
=========================================================================

A record of one of the three design attempts behind the project row
``oxide_m10`` (every oxide of the rectifier core within 2.0 V at -10 dBm).

Change: C1 to C4 are 6 x 6 um MIMs, D1 and D2 nfet_01v8 2/0.5 um, D3 and D4 nfet_01v8_lvt 1/0.35 um. This is the core that was drawn, apart from RG2 and RG4, which were cut to 3 MOhm afterwards for the low-power mode.

Run: hand runs of the pce bench at tt on the schematic core with the kit's
resistors, the matching network retuned to this core, before the core was
drawn.

=============================  ==========
Figure                         Value
=============================  ==========
PCE at -15 dBm                 72.7 %
VDD at -10 dBm                 1.91 V
PCE at -10 dBm                 70.4 %
Highest oxide at -10 dBm       2.69 V
=============================  ==========

Result: missed. The rail itself reaches 1.91 to 1.97 V at -10 dBm across
100 kOhm, so RFP peaks at 2.1 to 2.2 V and a gate in antiphase with its own
drain sees more than 2.0 V whatever the coupling. The design failures,
section 1.10, compare the three attempts.
