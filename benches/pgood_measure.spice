* ==============================================================================
* pgood_measure.spice         Power-good thresholds, delay and early PG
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
meas tran slow_rise      find v(vdd) when pg_excess=0 rise=1 from=12u to=57u
meas tran slow_rise_time when pg_excess=0 rise=1 from=12u to=57u
meas tran slow_fall      find v(vdd) when pg_excess=0 fall=1 from=57u to=117u

* Reference drop at the rising threshold
let reference = v(vdd) - v(xdut.ref)
meas tran slow_reference find reference at=slow_rise_time

* Delay behind the static falling threshold on the fast ramp
meas tran static_cross_time when v(vdd)=slow_fall fall=1 from=7u to=11u

* Early PG on the rises from 0 V
* Each copy's window closes where its rail reaches that copy's own rising
* threshold, read on its 0.02 V/us ramp, because its mismatch differs from
* XDUT's. The denominator is lifted outside the window to avoid dividing by 0.
let rise1_excess = v(pg_rise1) - 0.5*v(vdd_rise1)
meas tran rise1_threshold find v(vdd_rise1) when rise1_excess=0 rise=1 from=10u to=35u
meas tran rise1_end when v(vdd_rise1)=rise1_threshold rise=1 from=0 to=5u
let rise1_window = (v(vdd_rise1) gt 0.5) and (time lt rise1_end)
let rise1_frac   = rise1_window*v(pg_rise1)/(v(vdd_rise1) + 1 - rise1_window)
meas tran rise1_early max rise1_frac from=0 to=5u

let rise4_excess = v(pg_rise4) - 0.5*v(vdd_rise4)
meas tran rise4_threshold find v(vdd_rise4) when rise4_excess=0 rise=1 from=10u to=35u
meas tran rise4_end when v(vdd_rise4)=rise4_threshold rise=1 from=0 to=5u
let rise4_window = (v(vdd_rise4) gt 0.5) and (time lt rise4_end)
let rise4_frac   = rise4_window*v(pg_rise4)/(v(vdd_rise4) + 1 - rise4_window)
meas tran rise4_early max rise4_frac from=0 to=5u

* Figures
let rise_v        = fast_rise
let fall_v        = fast_fall
let hyst_mv       = 1000*(slow_rise - slow_fall)
let vref_v        = slow_reference
let fall_delay_us = 1e6*(fast_fall_time - static_cross_time)
let pg_early_frac = rise1_early + (rise4_early gt rise1_early)*(rise4_early - rise1_early)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "vref_v = $&vref_v"
echo "fall_delay_us = $&fall_delay_us"
echo "pg_early_frac = $&pg_early_frac"
