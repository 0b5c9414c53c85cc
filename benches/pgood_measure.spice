* ==============================================================================
* pgood_measure.spice         Power-good thresholds, check, delays and early PG
* ==============================================================================
* Control lines, included inside the .control block of the pgood deck after
* its transient, and by the known-answer tests of tests/cases/pgood_measure.

* PG against half the rail
let pg_excess = v(pg) - 0.5*v(vdd)

* Fast ramps, delay included
meas tran fast_rise      find v(vdd) when pg_excess=0 rise=1 from=0.1u to=7u
meas tran fast_fall      find v(vdd) when pg_excess=0 fall=1 from=7u to=11u
meas tran fast_fall_time when pg_excess=0 fall=1 from=7u to=11u

* Slow ramps
meas tran slow_rise      find v(vdd) when pg_excess=0 rise=1 from=12u to=31.3u
meas tran slow_rise_time when pg_excess=0 rise=1 from=12u to=31.3u
meas tran slow_fall      find v(vdd) when pg_excess=0 fall=1 from=31.2u to=58.3u

* Reference drop at the rising threshold
let reference = v(vdd) - v(xdut.ref)
meas tran slow_reference find reference at=slow_rise_time

* Delay behind the static falling threshold on the fast ramp
meas tran static_cross_time when v(vdd)=slow_fall fall=1 from=7u to=11u

* Check level, CHK held high on a slow ramp
meas tran check_level    find v(vdd) when pg_excess=0 fall=1 from=60.2u to=80u

* Check response
* The rail must sit 20 mV under this sample's own check level when CHK rises.
* A rail more than 3 mV away from that would time another overdrive, so the
* delay is refused. PG is read through a copy that is forced high at the
* start of the window and low at its end, so that its fall is always found,
* even where PG is already low (a detector without hysteresis) or never
* falls. The delay is then left out, and only its own row misses it.
let check_excess = v(chk) - 0.5*v(vdd)
let check_pg     = (time le 84.01u) + pg_excess*(time gt 84.01u)*(time lt 85.95u) - (time ge 85.95u)
meas tran check_start    when check_excess=0 rise=1 from=84u to=86u
meas tran check_end      when check_pg=0 fall=1 from=84u to=86u
meas tran check_rail     find v(vdd) at=check_start
meas tran check_pg_start find pg_excess at=check_start
let check_error_mv = 1000*(check_rail - check_level + 0.02)
if abs(check_error_mv) > 3
  echo "Error: the rail stands $&check_error_mv mV off 20 mV under the check level when CHK rises"
end
let check_delay = check_end - check_start

* Early PG on the 4 V/us rise from 0 V
* The window closes where the rail reaches this copy's own rising threshold,
* read on its 0.02 V/us ramp, because its mismatch differs from XDUT's. The
* denominator is lifted outside the window to avoid dividing by 0.
let rise_excess = v(pg_rise) - 0.5*v(vdd_rise)
meas tran rise_threshold find v(vdd_rise) when rise_excess=0 rise=1 from=10u to=35u
meas tran rise_end when v(vdd_rise)=rise_threshold rise=1 from=0 to=5u
let rise_window = (v(vdd_rise) gt 0.5) and (time lt rise_end)
let rise_frac   = rise_window*v(pg_rise)/(v(vdd_rise) + 1 - rise_window)
meas tran rise_early max rise_frac from=0 to=5u

* Figures
let rise_v            = fast_rise
let fall_v            = fast_fall
let hyst_mv           = 1000*(slow_rise - slow_fall)
let vref_v            = slow_reference
let fall_delay_us     = 1e6*(fast_fall_time - static_cross_time)
let check_v           = check_level
let check_margin_mv   = 1000*(check_level - fast_fall)
let check_headroom_mv = 1000*(slow_rise - check_level)
let pg_early_frac     = rise_early
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "vref_v = $&vref_v"
echo "fall_delay_us = $&fall_delay_us"
echo "check_v = $&check_v"
echo "check_margin_mv = $&check_margin_mv"
echo "check_headroom_mv = $&check_headroom_mv"
if (check_pg_start > 0) and (check_delay < 0.9u)
  let check_delay_ns = 1e9*check_delay
  echo "check_delay_ns = $&check_delay_ns"
end
echo "pg_early_frac = $&pg_early_frac"
