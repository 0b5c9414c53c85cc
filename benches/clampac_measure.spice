* ==============================================================================
* clampac_measure.spice       Clamp operating points and worst phase margin
* ==============================================================================
* Control lines, included inside the .control block of the clampac deck, and
* by the known-answer tests of tests/cases/clamp_measure. The including deck
* biases vdd from the current source IBIAS, drives the open loop at gate and
* takes its return at tap, and sets start (A) and ratio for the sweep.

* Bias sweep, knee current to 0 dBm current
set pm_worst = 180
set knee_v = 0
foreach step 0 0.333333 0.666667 1
  let bias = $start*$ratio^$step
  set bias_now = $&bias
  alter IBIAS dc = $bias_now

  * operating point inside the window
  op
  let rail = v(vdd)
  if rail < 1.6 or rail > 1.95
    echo "Error: operating point of $&rail V at a bias of $bias_now A lies outside 1.6 V to 1.95 V"
  end
  set knee_v = $&rail

  * loop gain and margin
  ac dec 40 1k 10g
  let loop_gain = -v(tap)/v(gate)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let points = length(gain_db)
  let phase_low = phase_deg[0]
  if abs(phase_low) > 90
    echo "Error: loop gain phase of $&phase_low deg at 1 kHz, so the feedback is not negative"
  end

  * Below unity gain everywhere the loop cannot ring, so it counts as 180 degrees.
  let margin = 180
  if gain_db[0] > 0
    if gain_db[points-1] < 0
      meas ac unity_phase_deg find phase_deg when gain_db=0 fall=1
      let margin = 180 + unity_phase_deg
    else
      echo "Error: loop gain stays above unity up to 10 GHz at a bias of $bias_now A"
    end
  end
  echo "point: bias $bias_now A, rail $knee_v V, margin $&margin deg"
  if margin < $pm_worst
    set pm_worst = $&margin
  end
end

echo "pm_deg = $pm_worst"
echo "knee_v = $knee_v"
