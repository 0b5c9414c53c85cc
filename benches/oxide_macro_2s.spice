* ==============================================================================
* oxide_macro_2s.spice        Oxide and well stress of the two-stage core
* ==============================================================================
* Control lines for the two-stage whole-macro decks, which save RFP, RFN, VDD
* and the core's VM, RFPU, RFNU and gate nodes under xdut.xrect. Prints, over
* the whole run, the highest oxide stress of any device against its own
* source, drain and body, the highest forward bias of the D7 and D8 drains of
* either stage against their n-well, and the lowest reverse bias of the upper
* stage's well junctions and of the lower stage's n-wells.

let oxide_max_v = 0
let d7_forward_v = -1e3
let vm = v(xdut.xrect.vm)

* Lower stage, VSS to VM
let g1 = v(xdut.xrect.g1)
let g2 = v(xdut.xrect.g2)
let g3 = v(xdut.xrect.g3)
let g4 = v(xdut.xrect.g4)
let g5 = v(xdut.xrect.g5)
let g6 = v(xdut.xrect.g6)
let rp = v(rfp)
let rn = v(rfn)
let vr = vm
let vlo = 0
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_run.spice
let oxide_lower_v = oxide_max_v

* Upper stage, VM to VDD
let g1 = v(xdut.xrect.g1u)
let g2 = v(xdut.xrect.g2u)
let g3 = v(xdut.xrect.g3u)
let g4 = v(xdut.xrect.g4u)
let g5 = v(xdut.xrect.g5u)
let g6 = v(xdut.xrect.g6u)
let rp = v(xdut.xrect.rfpu)
let rn = v(xdut.xrect.rfnu)
let vr = v(vdd)
let vlo = vm
.include $ROOT/benches/oxide_pairs.spice
.include $ROOT/benches/oxide_run.spice

* Well junctions
* The upper stage's isolated p-well sits on VM and its deep n-well on VDD,
* over the substrate on VSS, and the lower stage's n-wells on VM. A negative
* figure is a forward-biased junction.
let pwell_dnw_v = vecmin(v(vdd) - vm)
let dnw_substrate_v = vecmin(v(vdd))
let wells_min_v = pwell_dnw_v
if dnw_substrate_v < wells_min_v
  let wells_min_v = dnw_substrate_v
end
let lower_nwell_v = vecmin(vm)
let vm_peak_v = vecmax(vm)

echo "oxide_lower_v = $&oxide_lower_v"
echo "oxide_max_v = $&oxide_max_v"
echo "d7_forward_v = $&d7_forward_v"
echo "pwell_dnw_v = $&pwell_dnw_v"
echo "dnw_substrate_v = $&dnw_substrate_v"
echo "wells_min_v = $&wells_min_v"
echo "lower_nwell_v = $&lower_nwell_v"
echo "vm_peak_v = $&vm_peak_v"
