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

* 1 and 4 V/us from 0 V, then 0.02 V/us through the rising threshold
VRISE1  source_rise1 0 pwl(0 0  1.8u 1.8   5u 1.8  7.667u 1.0  10u 1.0  35u 1.5)
RRISE1  source_rise1 vdd_rise1 1k
VRISE4  source_rise4 0 pwl(0 0  0.45u 1.8  5u 1.8  7.667u 1.0  10u 1.0  35u 1.5)
RRISE4  source_rise4 vdd_rise4 1k

* ------------------------------------------------------------------------------
* Detectors and their next stages
* ------------------------------------------------------------------------------
XDUT    vdd       0 pg       pgood_det
XLOAD   pg        0 0 vdd       vdd       next       sky130_fd_sc_hd__inv_1
XRISE1  vdd_rise1 0 pg_rise1 pgood_det
XLOAD1  pg_rise1  0 0 vdd_rise1 vdd_rise1 next_rise1 sky130_fd_sc_hd__inv_1
XRISE4  vdd_rise4 0 pg_rise4 pgood_det
XLOAD4  pg_rise4  0 0 vdd_rise4 vdd_rise4 next_rise4 sky130_fd_sc_hd__inv_1

.control
save vdd pg xdut.ref vdd_rise1 pg_rise1 vdd_rise4 pg_rise4
* A 10 ns step limit reads every figure within 1 mV of a 2.5 ns run, at half
* the time of a fixed 5 ns step.
tran 5n 117u 0 10n

.include $ROOT/benches/pgood_measure.spice
.endc

.end
