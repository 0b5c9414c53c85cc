* ==============================================================================
* oxide_run.spice             Highest oxide stress over the whole run
* ==============================================================================
* Control lines. The including deck has set oxide_max_v (0 at first),
* d7_forward_v (-1e3 at first) and a stage's pairs ox_0 to ox_13
* (benches/oxide_pairs.spice). Raises oxide_max_v to the highest pair over the
* whole run, and d7_forward_v to the highest of G2 and G4 over the stage's
* upper rail, the forward bias of D7's and D8's drains against their n-well.
* A deck with two stages includes the pairs and these lines once a stage.

let pair = 0
while pair < ox_count
  let stress = vecmax(ox_$&pair)
  if stress > oxide_max_v
    let oxide_max_v = stress
  end
  let pair = pair + 1
end

let forward = vecmax(g2 - vr)
if forward > d7_forward_v
  let d7_forward_v = forward
end
let forward = vecmax(g4 - vr)
if forward > d7_forward_v
  let d7_forward_v = forward
end
