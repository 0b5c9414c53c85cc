* ==============================================================================
* early_measure.spice         PGOOD and RST_N before power-good
* ==============================================================================
* Control lines, included inside the .control block of the early deck after
* its transient, and by the known-answer tests of tests/cases/measure.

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

echo "pg_early_frac = $&pg_early_frac"
echo "rst_early_frac = $&rst_early_frac"
