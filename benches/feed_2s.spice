GALUX two-stage core, upper stage's share of the pin swing at 433 MHz
* ==============================================================================
* feed_2s.spice               Feed capacitor share, small signal
* ==============================================================================
* The rail is held at the corner's vdd and the pins at half of it, and a
* differential AC source drives RFP and RFN. The share is the upper stage's
* pin swing (RFPU to RFNU) over the lower one's at 433 MHz, with every
* bridge device at its bias point. The pce_2s bench prints the same share
* under full drive (feed_share).

.include $ROOT/cells/rectifier_core_2s.spice
Xcore  RFP RFN VDD 0 rectifier_core_2s

Vrail  VDD  0    {vdd}
Vcm    mid  0    {vdd/2}
Vpos   RFP  mid  dc 0 ac 0.5
Vneg   RFN  mid  dc 0 ac -0.5

.control
ac lin 1 433e6 433e6
let lower = v(RFP) - v(RFN)
let upper = v(xcore.rfpu) - v(xcore.rfnu)
let feed_ac_share = mag(upper)/mag(lower)
echo "feed_ac_share = $&feed_ac_share"
.endc
.end
