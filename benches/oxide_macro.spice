* ==============================================================================
* oxide_macro.spice           Oxide stress of the macro's core, whole run
* ==============================================================================
* Control lines for the whole-macro decks, which save RFP, RFN, VDD and the
* core's gate nodes under xdut.xrect. Prints oxide_max_v, the highest stress
* of any pair over the whole run, and d7_forward_v, the highest forward bias
* of D7's and D8's drains (G2 and G4) against their n-well on VDD.

let oxide_max_v = 0
let d7_forward_v = -1e3
let g1 = v(xdut.xrect.g1)
let g2 = v(xdut.xrect.g2)
let g3 = v(xdut.xrect.g3)
let g4 = v(xdut.xrect.g4)
let g5 = v(xdut.xrect.g5)
let g6 = v(xdut.xrect.g6)
let rp = v(rfp)
let rn = v(rfn)
let vr = v(vdd)
let vlo = 0
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_run.spice
echo "oxide_max_v = $&oxide_max_v"
echo "d7_forward_v = $&d7_forward_v"
