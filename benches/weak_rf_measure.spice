* ==============================================================================
* weak_rf_measure.spice       Switch cycles, releases and MCU supply
* ==============================================================================
* Control lines, included inside the .control block of the weak-RF decks after
* their transients. They read VDD, VMCU, RST_N, PGOOD and the switch's gate
* drive xdut.sw_on, and the deck's rf_level.

* ------------------------------------------------------------------------------
* Logic levels against the rail
* ------------------------------------------------------------------------------
* A level counts only once VDD exceeds 0.5 V, below which the kit cells and
* the reset clamp do not hold defined outputs.
let rail_on = v(vdd) gt 0.5
let sw_hi   = rail_on*(v(xdut.sw_on) gt 0.5*v(vdd))
let rst_hi  = rail_on*(v(rst_n) gt 0.5*v(vdd))
let pg_hi   = rail_on*(v(pgood) gt 0.5*v(vdd))

* ------------------------------------------------------------------------------
* Edge counts
* ------------------------------------------------------------------------------
let points  = length(time)
let t_next  = time[1,points-1]
let sw_a    = sw_hi[0,points-2]
let sw_b    = sw_hi[1,points-1]
let rst_a   = rst_hi[0,points-2]
let rst_b   = rst_hi[1,points-1]
let pg_a    = pg_hi[0,points-2]
let pg_b    = pg_hi[1,points-1]
let sw_rise  = sw_b gt sw_a
let sw_fall  = sw_a gt sw_b
let rst_rise = rst_b gt rst_a
let rst_fall = rst_a gt rst_b
let pg_rise  = pg_b gt pg_a
let pg_fall  = pg_a gt pg_b
let switch_closes = mean(sw_rise)*length(sw_rise)
let switch_opens  = mean(sw_fall)*length(sw_fall)
let releases      = mean(rst_rise)*length(rst_rise)
let reassertions  = mean(rst_fall)*length(rst_fall)
let pg_rises      = mean(pg_rise)*length(pg_rise)
let pg_falls      = mean(pg_fall)*length(pg_fall)

* ------------------------------------------------------------------------------
* Rail, MCU supply and duty over the second half
* ------------------------------------------------------------------------------
let t_end  = time[points-1]
let t_half = 0.5*t_end
let t_last = 0.75*t_end
let t_stop_us = 1e6*t_end
meas tran vdd_avg_v  avg v(vdd)  from=$&t_half to=$&t_end
meas tran vdd_min_v  min v(vdd)  from=$&t_half to=$&t_end
meas tran vdd_max_v  max v(vdd)  from=$&t_half to=$&t_end
meas tran vmcu_avg_v avg v(vmcu) from=$&t_half to=$&t_end
meas tran vmcu_end_v avg v(vmcu) from=$&t_last to=$&t_end
meas tran sw_duty    avg sw_hi   from=$&t_half to=$&t_end
meas tran rst_duty   avg rst_hi  from=$&t_half to=$&t_end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
echo "rf_dbm = $&rf_level"
echo "t_stop_us = $&t_stop_us"
echo "switch_closes = $&switch_closes"
echo "switch_opens = $&switch_opens"
echo "releases = $&releases"
echo "reassertions = $&reassertions"
echo "pg_rises = $&pg_rises"
echo "pg_falls = $&pg_falls"

* First edges are read from the edge vectors and not by meas, so a run that
* never releases prints a sentence in place of a time and is not voided.
if pg_rises > 0
  let pg_times = pg_rise*t_next + (1 - pg_rise)*1
  let first_pg_us = 1e6*vecmin(pg_times)
  echo "first_pg_us = $&first_pg_us"
else
  echo "PGOOD never rose."
end
if switch_closes > 0
  let sw_times = sw_rise*t_next + (1 - sw_rise)*1
  let first_close_us = 1e6*vecmin(sw_times)
  echo "first_close_us = $&first_close_us"
else
  echo "The switch never closed."
end
if releases > 0
  let rst_times = rst_rise*t_next + (1 - rst_rise)*1
  let first_release = vecmin(rst_times)
  let first_release_us = 1e6*first_release
  echo "first_release_us = $&first_release_us"
  meas tran vmcu_released_min_v min v(vmcu) from=$&first_release to=$&t_end
else
  echo "Reset was never released."
end
