* ==============================================================================
* oxide_macro.spice           Oxide stress of the macro's core, whole run
* ==============================================================================
* Control lines for the whole-macro decks, which save RFP, RFN, VDD and the
* core's gate nodes under xdut.xrect. Prints oxide_max_v, the highest stress
* of any pair over the whole run.

let g1 = v(xdut.xrect.g1)
let g2 = v(xdut.xrect.g2)
let g3 = v(xdut.xrect.g3)
let g4 = v(xdut.xrect.g4)
let g5 = v(xdut.xrect.g5)
let g6 = v(xdut.xrect.g6)
let rp = v(rfp)
let rn = v(rfn)
let vr = v(vdd)
.include $ROOT/benches/oxide_pairs.spice
let oxide_max_v = 0
let pair = 0
while pair < ox_count
  let stress = vecmax(ox_$&pair)
  if stress > oxide_max_v
    let oxide_max_v = stress
  end
  let pair = pair + 1
end
echo "oxide_max_v = $&oxide_max_v"
