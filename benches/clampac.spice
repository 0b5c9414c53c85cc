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

* bias sweep, knee current to 0 dBm current
set pm_worst = 180
set knee_v = 0
foreach step 0 0.333333 0.666667 1
  let bias = $start*$ratio^$step
  set bias_now = $&bias
  alter IBIAS dc = $bias_now
  op
  let rail = v(vdd)
  if rail < 1.6 or rail > 1.95
    echo "Error: operating point of $&rail V at a bias of $bias_now A lies outside 1.6 V to 1.95 V"
  end
  set knee_v = $&rail

  ac dec 40 1k 10g
  let loop_gain = -v(tap)/v(gate)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  * Below unity gain everywhere the loop cannot ring, so it counts as 180 degrees.
  let margin = 180
  if gain_db[0] > 0
    meas ac unity_phase_deg find phase_deg when gain_db=0 fall=1
    let margin = 180 + unity_phase_deg
  end
  echo "point: bias $bias_now A, rail $knee_v V, margin $&margin deg"
  if margin < $pm_worst
    set pm_worst = $&margin
  end
end

echo "pm_deg = $pm_worst"
echo "knee_v = $knee_v"
.endc

.end
