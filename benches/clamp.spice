GALUX rail and oxide stress at 0 dBm with the switch open
* ==============================================================================
* clamp.spice                 Whole macro at 0 dBm, PD held high
* ==============================================================================

.param pin_dbm  = 0
.param c_store  = 47p
.param c_mcu    = 9.4p
.param r_mcu    = 100k
.param t_clock  = 250n

.include $ROOT/cells/galux.spice
.include $ROOT/build/sequencer.spice
.include $ROOT/benches/rf_drive.spice

* ------------------------------------------------------------------------------
* RF source, macro and loads
* ------------------------------------------------------------------------------
Xdrive rfp rfn rf_drive
Xdut   rfp rfn vdd 0 vmcu clk pd rst_n pgood galux
Cstore vdd  0 {c_store}
Cmcu   vmcu 0 {c_mcu}
Rmcu   vmcu 0 {r_mcu}

* ------------------------------------------------------------------------------
* Always-on domain drivers, PD high
* ------------------------------------------------------------------------------
Vclock clk_src 0 pulse(0 1.8 0 2n 2n {t_clock/2-2n} {t_clock})
Rclock clk_src clk_in 1k
Xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Vpd    pd_src 0 1.8
Rpd    pd_src pd_in 1k
Xpd    pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

.save v(vdd) v(vmcu) v(rfp) v(rfn)
.save v(xdut.xrect.g1) v(xdut.xrect.g2) v(xdut.xrect.g3)
.save v(xdut.xrect.g4) v(xdut.xrect.g5) v(xdut.xrect.g6)
.options method=gear

.control
tran 40p 6u 0 40p uic

meas tran rail_max_v max v(vdd) from=0 to=6u
meas tran vmcu_max_v max v(vmcu) from=0 to=6u
meas tran rail_early avg v(vdd) from=5u to=5.5u
meas tran rail_late  avg v(vdd) from=5.5u to=6u

* Oxide stress over the rectifier's devices, whole run
let g1 = v(xdut.xrect.g1)
let g2 = v(xdut.xrect.g2)
let g3 = v(xdut.xrect.g3)
let g4 = v(xdut.xrect.g4)
let g5 = v(xdut.xrect.g5)
let g6 = v(xdut.xrect.g6)
let rp = v(rfp)
let rn = v(rfn)
let vr = v(vdd)
.include $ROOT/benches/oxide_pairs.spice
let oxide_max_v = 0
let pair = 0
while pair < 15
  let stress = vecmax(ox_$&pair)
  if stress > oxide_max_v
    let oxide_max_v = stress
  end
  let pair = pair + 1
end
echo "oxide_max_v = $&oxide_max_v"

* The rail must have settled, or its maximum is not the steady one
let settle_mv = 1000*abs(rail_late - rail_early)
echo "settle_mv = $&settle_mv"
if settle_mv > 5
  echo "Error: VDD has not settled, $&settle_mv mV between the last two windows"
end
.endc
