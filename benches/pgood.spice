GALUX power-good thresholds on rail ramps
* ==============================================================================
* pgood.spice                 Power-good thresholds, hysteresis and delay
* ==============================================================================

.include $ROOT/cells/pgood_det.spice

* ------------------------------------------------------------------------------
* Rail ramps
* ------------------------------------------------------------------------------
* 0.3 V/us up to 1.8 V and down to 0.7 V, then 0.01 V/us through both thresholds
VRAMP   source 0 pwl(0 0  6u 1.8  7u 1.8  10.667u 0.7  12u 1.1  57u 1.55  117u 0.95)
RSOURCE source vdd 1k

* ------------------------------------------------------------------------------
* Detector and its next stage
* ------------------------------------------------------------------------------
XDUT    vdd 0 pg pgood_det
XLOAD   pg 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

BHALF   half 0 v = v(vdd)/2

.control
save vdd pg half xdut.ref
tran 5n 117u

* fast ramps, delay included
meas tran fast_rise find v(vdd) when v(pg)=v(half) rise=1 from=0.1u to=7u
meas tran fast_fall find v(vdd) when v(pg)=v(half) fall=1 from=7u to=11u
meas tran fast_fall_time when v(pg)=v(half) fall=1 from=7u to=11u

* slow ramps
meas tran slow_rise find v(vdd) when v(pg)=v(half) rise=1 from=12u to=57u
meas tran slow_rise_time when v(pg)=v(half) rise=1 from=12u to=57u
meas tran slow_fall find v(vdd) when v(pg)=v(half) fall=1 from=57u to=117u
* The diode hangs from VDD, so the reference is the drop VDD - REF.
let reference = v(vdd) - v(xdut.ref)
meas tran slow_reference find reference at=slow_rise_time

* delay behind the static falling threshold on the fast ramp
meas tran static_cross_time when v(vdd)=slow_fall fall=1 from=7u to=11u

let rise_v = fast_rise
let fall_v = fast_fall
let hyst_mv = 1000*(slow_rise - slow_fall)
let vref_v = slow_reference
let fall_delay_us = 1e6*(fast_fall_time - static_cross_time)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
echo "vref_v = $&vref_v"
echo "fall_delay_us = $&fall_delay_us"
.endc

.end
