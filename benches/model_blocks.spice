GALUX clamp, detector and switch levels, for the model fit
* ==============================================================================
* model_blocks.spice          Clamp, detector and switch at DC
* ==============================================================================
* model/model_bench.py includes the corner's header and netlist above this
* deck. Every figure is printed as "block_figure NAME VALUE" for the fit.

* ------------------------------------------------------------------------------
* Clamp, rail swept
* ------------------------------------------------------------------------------
Vclamp  rail_clamp  0  1.5
Xclamp  rail_clamp  0  clamp

* ------------------------------------------------------------------------------
* Detector, rail ramped slowly up and down
* ------------------------------------------------------------------------------
* The rail first rises to 1.8 V, so the reference has started, and then
* crosses both thresholds at 0.01 V/us, slow enough that the comparator's
* delay adds a few millivolts at most.
Vdetect source_detect 0  pwl(0 0  6u 1.8  7u 1.8  10.667u 0.7  12u 1.1  57u 1.55  117u 0.95)
Rdetect source_detect rail_detect  1k
Xdetect rail_detect 0  pg_detect 0  pgood_det
Xnext   pg_detect   0 0 rail_detect rail_detect next_detect sky130_fd_sc_hd__inv_1

* The same with CHK held at the rail, whose falling threshold is the check level
Vcheck  source_check  0  pwl(0 0  6u 1.8  7u 1.8  10.667u 0.7  12u 1.1  57u 1.55  117u 0.95)
Rcheck  source_check  rail_check  1k
Xcheck  rail_check  0  pg_check rail_check  pgood_det
Xnextc  pg_check    0 0 rail_check rail_check next_check sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Switch, closed, 18 uA load
* ------------------------------------------------------------------------------
Vswitch rail_switch 0  1.5
Rdrive  rail_switch sw_on  1k
Xswitch rail_switch vmcu  sw_on  0  load_switch
Iload   vmcu  0  18u

.control
* Clamp knee and slope between 20 and 250 uA
* The sweep runs to 3 V, well past the rail's range, so that a clamp whose
* knee has moved high is still fitted and its rail reported, not refused.
dc Vclamp 1.0 3.0 0.005
let clamp_ua = -1e6*i(Vclamp)
let rail     = v(rail_clamp)
let count    = length(rail)
let index    = 0
while index < count
  if clamp_ua[index] >= 20
    if clamp_ua[index] <= 250
      let point_v  = rail[index]
      let point_ua = clamp_ua[index]
      echo "block_point clamp $&point_v $&point_ua"
    end
  end
  let index = index + 1
end
meas dc clamp_idle_ua find clamp_ua at=1.5
echo "block_figure clamp_idle_ua $&clamp_idle_ua"

* Detector thresholds, PG through half the rail on the slow ramps
tran 10n 117u 0 10n
let pg_rel = v(pg_detect) - 0.5*v(rail_detect)
meas tran rise_time when pg_rel=0 rise=1 from=12u
meas tran fall_time when pg_rel=0 fall=1 from=57u
meas tran pg_rise_v find v(rail_detect) at=rise_time
meas tran pg_fall_v find v(rail_detect) at=fall_time
let check_rel = v(pg_check) - 0.5*v(rail_check)
meas tran check_time when check_rel=0 fall=1 from=57u
meas tran pg_check_v find v(rail_check) at=check_time
meas tran detect_idle_ua avg i(Vdetect) from=50u to=55u
let detect_idle_ua = -1e6*detect_idle_ua
echo "block_figure pg_rise_v $&pg_rise_v"
echo "block_figure pg_fall_v $&pg_fall_v"
echo "block_figure pg_check_v $&pg_check_v"
echo "block_figure detect_idle_ua $&detect_idle_ua"

* Switch on-resistance at 1.5 V and 18 uA
op
let switch_ohm = (v(rail_switch) - v(vmcu))/18e-6
echo "block_figure switch_ohm $&switch_ohm"
.endc
.end
