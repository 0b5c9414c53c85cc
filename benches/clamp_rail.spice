* ==============================================================================
* clamp_rail.spice            Rail peak and settling at 0 dBm
* ==============================================================================
* Control lines, included inside the .control block of the clamp decks after
* their 6 us transient, each deck adding its core's oxide lines.

* A short run would clip the windows below without a word, so it is refused.
let run_end = time[length(time)-1]
if run_end < 5.999u
  echo "Error: the run ends at $&run_end s, before the settling windows"
end

* Rail and MCU supply peaks
meas tran rail_max_v max v(vdd)  from=0 to=6u
meas tran vmcu_max_v max v(vmcu) from=0 to=6u

* Settling over the last microsecond
meas tran rail_early avg v(vdd) from=5u   to=5.5u
meas tran rail_late  avg v(vdd) from=5.5u to=6u
let settle_mv = 1000*abs(rail_late - rail_early)
echo "settle_mv = $&settle_mv"
if settle_mv > 5
  echo "Error: VDD has not settled, $&settle_mv mV between the last two windows"
end
