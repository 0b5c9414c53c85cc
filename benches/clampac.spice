GALUX clamp loop stability on 47 pF
* ==============================================================================
* clampac.spice               Clamp loop gain and knee on 47 pF
* ==============================================================================

.include $ROOT/cells/clamp.spice

* ------------------------------------------------------------------------------
* Rail under current bias
* ------------------------------------------------------------------------------
IBIAS   0     vdd   dc 10u
CSTORE  vdd   0     47p

* ------------------------------------------------------------------------------
* Loop broken at the shunt gate
* ------------------------------------------------------------------------------
XSENSE  vdd   0     tap   clamp_sense
LBREAK  tap   gate  1meg
CINJ    inj   gate  1
VINJ    inj   0     dc 0 ac 1
XSHUNT  vdd   0     gate  clamp_shunt

* The tap keeps its gate load while the loop is open, from a copy of the shunt
* whose drain follows the rail through a buffer and whose current stays out of it.
ECOPY   copy  0     vdd   0     1
XLOAD   copy  0     tap   clamp_shunt

* ------------------------------------------------------------------------------
* Rail forced from a source
* ------------------------------------------------------------------------------
VFORCE  forced 0    dc 1.5
XFORCED forced 0    clamp

.control
save vdd tap gate vforce#branch

* idle and knee currents
dc VFORCE 1.0 2.0 0.005
let clamp_current = -i(VFORCE)
meas dc idle_current_a find clamp_current at=1.5
meas dc knee_current_a find clamp_current at=1.62
let idle_ua = idle_current_a*1e6
echo "idle_ua = $&idle_ua"

* The sweep starts at the current that holds 1.62 V, just inside the window.
* A fixed start such as 1 uA sits below 1.6 V at tt and ff, where the knee is
* lower, and would void the run.
let sweep_start = max(knee_current_a, 1u)
let sweep_ratio = 250u/sweep_start
set start = $&sweep_start
set ratio = $&sweep_ratio

.include $ROOT/benches/clampac_measure.spice
.endc

.end
