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

meas tran vdd_release_v find v(vdd) when rst_high=0 rise=1
meas tran vmcu_v avg v(vmcu) from=9u to=10u
meas tran vdd_end_v avg v(vdd) from=9u to=10u

echo "pg_us = $&pg_us"
echo "release_us = $&release_us"
echo "relapses = $&relapses"
