GALUX power-good thresholds on rail ramps
* ==============================================================================
* pgood.spice                 Power-good thresholds, hysteresis, check and delay
* ==============================================================================

.include $ROOT/cells/pgood_det.spice

* ------------------------------------------------------------------------------
* Rail ramps
* ------------------------------------------------------------------------------
* 0.3 V/us up to 1.8 V and down to 0.7 V, then 0.01 V/us through the rising
* threshold, the falling threshold and, with CHK high, the check level. The
* last drop stops 20 mV under the check level held from that ramp.
VRAMP   ramp 0 pwl(0 0  6u 1.8  7u 1.8  10.667u 0.7
+               12.233u 1.17  31.233u 1.36  58.233u 1.09
+               59.6u 1.5  60.2u 1.5  60.8u 1.32  79.8u 1.13
+               81.033u 1.5  82u 1.5  84u 0.9)
BRAIL   source 0 v = max(v(ramp), v(held) - 0.02)
RSOURCE source vdd       1k
RCHECK  source vdd_check 1k

* Check level, tracked while PG is still high on the check ramp. The switch
* tracks the ramp, not the source, because the source depends on the hold.
BTRACK  track 0 v = (time > 60.2u) && (time < 80u) && (v(pg) > 0.5*v(vdd)) ? 1 : 0
SHOLD   ramp held track 0 hold_switch
CHOLD   held 0 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* CHK through a kit buffer on its own branch of the rail, so that its edges
* do not load the detector's rail. Its input swings to 1.1 V, under every
* rail level that it sees.
VCHECK  check_source 0 pwl(0 0  59.8u 0  59.802u 1.1  80u 1.1  80.002u 0
+                          85u 0  85.002u 1.1)
RDRIVE  check_source check_in 1k

* 4 V/us from 0 V, then 0.02 V/us through the rising threshold
VRISE   source_rise 0 pwl(0 0  0.45u 1.8  5u 1.8  7.667u 1.0  10u 1.0  35u 1.5)
RRISE   source_rise vdd_rise 1k

* ------------------------------------------------------------------------------
* Detectors and their next stages
* ------------------------------------------------------------------------------
XDUT    vdd      0 pg      chk pgood_det
XLOAD   pg       0 0 vdd      vdd      next      sky130_fd_sc_hd__inv_1
XCHECK  check_in 0 0 vdd_check vdd_check chk   sky130_fd_sc_hd__buf_1
XRISE   vdd_rise 0 pg_rise 0   pgood_det
XLOADR  pg_rise  0 0 vdd_rise vdd_rise next_rise sky130_fd_sc_hd__inv_1

.control
save vdd pg chk xdut.ref vdd_rise pg_rise
* A 10 ns step limit reads every figure within 1 mV of a 2.5 ns run, at half
* the time of a fixed 5 ns step. Every source starts at 0 V, so the run starts
* from that state with no operating point. Newton's search for it from zero
* overflowed a poly resistor's power term in one mismatch sample.
tran 5n 86u 0 10n uic

.include $ROOT/benches/pgood_measure.spice
.endc

.end
