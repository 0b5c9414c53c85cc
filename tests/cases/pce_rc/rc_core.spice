* ==============================================================================
* rc_core.spice               Known load in place of rectifier_core
* ==============================================================================
* 20 kOhm parallel 0.4 pF across the pins, VDD held at 1 V, and the bench's
* probed gate nodes tied to VSS so that every vector exists.

.subckt rectifier_core RFP RFN VDD VSS
Rknown  RFP  RFN  20k
Cknown  RFP  RFN  0.4p
Vrail   VDD  VSS  1.0
Rg1     G1   VSS  1meg
Rg2     G2   VSS  1meg
Rg3     G3   VSS  1meg
Rg4     G4   VSS  1meg
Rg5     G5   VSS  1meg
Rg6     G6   VSS  1meg
.ends rectifier_core
