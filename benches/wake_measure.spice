* ==============================================================================
* wake_measure.spice          Wake-up figures from VDD, PGOOD, RST_N, VMCU
* ==============================================================================
* Control lines, included inside the .control block of the wake deck after
* its transient, and by the known-answer tests of tests/cases/measure.

* Logic levels against the rail
let pg_high    = v(pgood) - 0.7*v(vdd)
let rst_high   = v(rst_n) - 0.7*v(vdd)
meas tran pg_time      when pg_high=0  rise=1
meas tran release_time when rst_high=0 rise=1
let pg_us      = pg_time*1e6
let release_us = release_time*1e6

* Reset assertions after release
let rst_on  = v(rst_n) gt 0.3*v(vdd)
let points  = length(rst_on)
let before  = rst_on[0,points-2]
let after   = rst_on[1,points-1]
let late    = time[1,points-1] gt release_time
let falls   = (before gt after) and late
let relapses = mean(falls)*length(falls)

* Highest PGOOD and RST_N over VDD before power-good, once VDD exceeds 0.5 V.
* The window ends 5 ns before PGOOD last rises through 0.2 of VDD, so an
* earlier pulse counts with its full height. The foot of that last edge still
* lies inside the window, so on a clean rise the figure reads the edge's
* level 5 ns before 0.2 of VDD, which only makes it larger.
let rail_on  = v(vdd) gt 0.5
let pg_rel   = rail_on*v(pgood)/(v(vdd) + 1e-9)
let rst_rel  = rail_on*v(rst_n)/(v(vdd) + 1e-9)
meas tran pg_start when pg_rel=0.2 rise=last
let pg_end   = pg_start - 5n
meas tran pg_early_frac  max pg_rel  from=0 to=$&pg_end
meas tran rst_early_frac max rst_rel from=0 to=$&pg_end

meas tran vmcu_v avg v(vmcu) from=9u to=10u
meas tran vdd_end_v avg v(vdd) from=9u to=10u

echo "pg_us = $&pg_us"
echo "release_us = $&release_us"
echo "relapses = $&relapses"
echo "pg_early_frac = $&pg_early_frac"
echo "rst_early_frac = $&rst_early_frac"
