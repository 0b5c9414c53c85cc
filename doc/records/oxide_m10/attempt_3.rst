=========================================================================
Oxide at -10 dBm, attempt 3: As attempt 2, with a weaker D1 and a 4 um D3
=========================================================================

A record of one of the three design attempts behind the project row
``oxide_m10`` (every oxide of the rectifier core within 2.0 V at -10 dBm).

Change: As attempt 2, with D1 and D2 cut to 0.42/1 um and D3 and D4 widened to 4/0.35 um, so that G1 and G3 sit higher and swing less far below VSS.

Run: hand runs of the pce bench at tt on the schematic core with the kit's
resistors, the matching network retuned to this core, before the core was
drawn.

=============================  ==========
Figure                         Value
=============================  ==========
PCE at -15 dBm                 59.3 %
VDD at -10 dBm                 1.92 V
PCE at -10 dBm                 72.1 %
Highest oxide at -10 dBm       2.38 V
=============================  ==========

Result: missed. The rail itself reaches 1.91 to 1.97 V at -10 dBm across
100 kOhm, so RFP peaks at 2.1 to 2.2 V and a gate in antiphase with its own
drain sees more than 2.0 V whatever the coupling. The design failures,
section 1.10, compare the three attempts.
