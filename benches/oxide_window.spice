* ==============================================================================
* oxide_window.spice          Highest oxide stress over the measuring window
* ==============================================================================
* Control lines. The including deck has set oxide_max_v (0 at first) and the
* pairs ox_0 to ox_13 (benches/oxide_pairs.spice), and reads the measuring
* window from tc to td. Raises oxide_max_v to the highest pair, so a deck with
* two stages includes the pairs and these lines once a stage.

let pair = 0
while pair < ox_count
  meas tran ox_peak max ox_$&pair from=$&tc to=$&td
  if ox_peak > oxide_max_v
    let oxide_max_v = ox_peak
  end
  let pair = pair + 1
end
