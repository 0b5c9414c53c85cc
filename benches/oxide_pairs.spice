* ==============================================================================
* oxide_pairs.spice           Oxide stress pairs of the rectifier core
* ==============================================================================
* Control lines. The including deck first sets g1 to g6 to a bridge stage's
* gate nodes, rp and rn to its pins and vr and vlo to its upper and lower rail
* (VDD and 0 for the single core), then takes the maximum of ox_0 to ox_13
* (ox_count pairs) over its own window.
* Each pair is a gate against a source, drain or body of M1 to M6 and D1 to
* D8 of that stage. Every diode gate sits on a gate node or on the lower rail,
* and the bleed resistors have no oxide.

let ox_0  = abs(g1 - rp)
let ox_1  = abs(g1 - vlo)
let ox_2  = abs(g3 - rn)
let ox_3  = abs(g3 - vlo)
let ox_4  = abs(g2 - rp)
let ox_5  = abs(g2 - vr)
let ox_6  = abs(g4 - rn)
let ox_7  = abs(g4 - vr)
let ox_8  = abs(g5 - rp)
let ox_9  = abs(g5 - g2)
let ox_10 = abs(g5 - vlo)
let ox_11 = abs(g6 - rn)
let ox_12 = abs(g6 - g4)
let ox_13 = abs(g6 - vlo)
let ox_count = 14
