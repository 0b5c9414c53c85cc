* ==============================================================================
* rf_drive.spice              433 MHz source and matching network
* ==============================================================================
* The decks set pin_dbm, the available power of the 50 Ohm source, and read
* their matching network (lmatch, cshunt) first.

.param f0      = 433e6
.param rsource = 50
.param q_coil  = 40
.param rcoil   = {2*3.14159265358979*f0*lmatch/q_coil}

.subckt rf_drive RFP RFN
.param pavail  = {1e-3*pwr(10, pin_dbm/10)}
.param vsource = {sqrt(8*rsource*pavail)}

* Differential source
* The source floats on 1 GOhm, so the network leaves the pins' common mode to
* the bridge.
Vrf     src_p  src_n  sin(0 {vsource} {f0})
Rsrc_p  src_p  net_p  {rsource/2}
Rsrc_n  src_n  net_n  {rsource/2}
Rfloat  src_n  0      1g

* Series inductors of Q = 40 and shunt capacitor
Lcoil_p net_p  coil_p {lmatch}
Rcoil_p coil_p RFP    {rcoil}
Lcoil_n net_n  coil_n {lmatch}
Rcoil_n coil_n RFN    {rcoil}
Cshunt  RFP    RFN    {cshunt}
.ends rf_drive
