GALUX rectifier core at fixed drive amplitudes, for the model fit
* ==============================================================================
* model_drive.spice           Rectifier core on a staircase of drive amplitudes
* ==============================================================================
* model/model_bench.py writes steps.spice beside this deck, with the sources
* Vamp (amplitude staircase, node amp) and Vextra (load staircase, node
* extra), the run's times and the start values, and windows.spice, with the
* start of each phase's measuring window. Each step begins
* from the state that the step before it left, so it settles in a few hundred
* RF cycles where a cold start takes thousands.

.include steps.spice

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* A stiff floating source sets the pins' differential amplitude, and the
* bridge sets their common mode. The figures use the amplitude measured at the
* pins, so the 1 Ohm legs do not bias the fit.
Bdrive   src_p  src_n  V = v(amp)*sin(2*3.14159265358979*f0*time)
Rfloat   src_n  0      1g
Rleg_p   src_p  pin_p  1
Rleg_n   src_n  pin_n  1
Vprobe_p pin_p  RFP    0
Vprobe_n pin_n  RFN    0

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------
* The second load phase adds rload in parallel through a conductance that the
* staircase switches in over a few cycles.
Xcore    RFP RFN VDD 0 rectifier_core
Cload    VDD 0 {cload}
Rload    VDD 0 {rload}
Bextra   VDD 0 I = v(VDD)*v(extra)/rload

.ic v(VDD)={vdd_start}
+   v(xcore.g1)={vdd_start} v(xcore.g3)={vdd_start}
+   v(xcore.g2)={vdd_start/2} v(xcore.g4)={vdd_start/2}
+   v(xcore.g5)=0 v(xcore.g6)=0

.save v(RFP) v(RFN) v(VDD) i(Vprobe_p) i(Vprobe_n) v(extra)
.options method=trap

* ------------------------------------------------------------------------------
* Staircase and figures of each phase
* ------------------------------------------------------------------------------
* A phase is settled and then measured over window_cycles, each a whole number
* of RF cycles. VDD's means over the two halves of the window are
* printed, so a phase that has not settled shows as drift.
.control
tran $&step_max $&tstop 0 $&step_max
.include windows.spice

let phase_c = cos(2*pi*f0*time)
let phase_s = sin(2*pi*f0*time)
let v_diff  = v(RFP) - v(RFN)
let i_diff  = 0.5*(i(Vprobe_p) - i(Vprobe_n))
let p_pins  = v(RFP)*i(Vprobe_p) + v(RFN)*i(Vprobe_n)
let v_cos   = v_diff*phase_c
let v_sin   = v_diff*phase_s
let i_cos   = i_diff*phase_c
let i_sin   = i_diff*phase_s

let phase = 0
while phase < phase_count
  let t_start = window_starts[phase]
  let t_mid   = t_start + 0.5*window_cycles/f0
  let t_end   = t_start + window_cycles/f0
  meas tran vdd_phase   avg v(VDD)    from=$&t_start to=$&t_end
  meas tran vdd_early   avg v(VDD)    from=$&t_start to=$&t_mid
  meas tran vdd_late    avg v(VDD)    from=$&t_mid   to=$&t_end
  meas tran extra_phase avg v(extra)  from=$&t_start to=$&t_end
  meas tran pins_phase  avg p_pins    from=$&t_start to=$&t_end
  meas tran vc avg v_cos from=$&t_start to=$&t_end
  meas tran vs avg v_sin from=$&t_start to=$&t_end
  meas tran ic avg i_cos from=$&t_start to=$&t_end
  meas tran is avg i_sin from=$&t_start to=$&t_end
  let amplitude = 2*sqrt(vc*vc + vs*vs)
  let v_sq      = vc*vc + vs*vs
  let g_in      = (ic*vc + is*vs)/v_sq
  let c_in      = (ic*vs - is*vc)/v_sq/(2*pi*f0)
  let r_total   = rload/(1 + extra_phase)
  let drift     = 100*(vdd_late - vdd_early)/vdd_phase
  echo "fit_point $&phase $&amplitude $&r_total $&vdd_phase $&pins_phase $&g_in $&c_in $&drift"
  let phase = phase + 1
end
.endc
.end
