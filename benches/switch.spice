load switch: drop, off leakage and rail dip on closing
* ==============================================================================
* switch.spice                Load switch drop, leakage and dip
* ==============================================================================
.include $ROOT/cells/load_switch.spice

* ------------------------------------------------------------------------------
* Drop, switch on with 18 uA load
* ------------------------------------------------------------------------------
Vdrop       vdd_drop   0          {vdd}
Vdrop_logic logic_drop 0          {vdd}
Xdrop_drv   logic_drop 0 0 logic_drop logic_drop sw_on_drop  sky130_fd_sc_hd__buf_1
Xdrop       vdd_drop vmcu_drop sw_on_drop 0  load_switch
Idrop       vmcu_drop  0          18u
Cdrop       vmcu_drop  0          10p

* ------------------------------------------------------------------------------
* Leakage, switch off with VMCU at 0 V
* ------------------------------------------------------------------------------
Vleak       vdd_leak   0          {vdd}
Vleak_logic logic_leak 0          {vdd}
Xleak_drv   0 0 0 logic_leak logic_leak sw_on_leak  sky130_fd_sc_hd__buf_1
Xleak       vdd_leak vmcu_leak sw_on_leak 0  load_switch
Vleak_mcu   vmcu_leak  0          0

* ------------------------------------------------------------------------------
* Dip, 47 pF storage at 1.5 V closing onto 10 pF and 100 kOhm
* ------------------------------------------------------------------------------
* The switch driver sits on the storage rail, as the sequencer does.
Cstore      vdd_dip    0          47p
Istore      0          vdd_dip    15u
Vdip_in     in_dip     0          pwl(0 0 0.2u 0 0.202u 1.5)
Xdip_drv    in_dip 0 0 vdd_dip vdd_dip sw_on_dip  sky130_fd_sc_hd__buf_1
Xdip        vdd_dip vmcu_dip sw_on_dip 0  load_switch
Cmcu        vmcu_dip   0          10p
Rmcu        vmcu_dip   0          100k
.ic v(vdd_dip)=1.5 v(vmcu_dip)=0

.control
save v(vdd_drop) v(vmcu_drop) vleak#branch v(vdd_dip) v(vmcu_dip)
tran 2n 6u
meas tran vdrop_end find v(vdd_drop)  at=6u
meas tran vmcu_end  find v(vmcu_drop) at=6u
meas tran ileak_end find vleak#branch at=6u
let drop_mv = 1000*(vdrop_end - vmcu_end)
let leak_na = -1e9*ileak_end
echo "drop_mv = $&drop_mv"
echo "leak_na = $&leak_na"

* Deepest fall of the storage rail below its highest level so far
* The rail climbs on the 15 uA until the switch conducts, so the dip is taken
* from that peak rather than from the 1.5 V start.
let rail = v(vdd_dip)
let count = length(rail)
let peak = rail[0]
let dip = 0
let low = rail[0]
let index = 0
while index < count
  if rail[index] > peak
    let peak = rail[index]
  end
  if peak - rail[index] > dip
    let dip = peak - rail[index]
  end
  if rail[index] < low
    let low = rail[index]
  end
  let index = index + 1
end
let dip_mv = 1000*dip

* A switch that never closes would show no dip, so refuse the figure
meas tran vdd_dip_end  find v(vdd_dip)  at=6u
meas tran vmcu_dip_end find v(vmcu_dip) at=6u
if vmcu_dip_end > vdd_dip_end - 0.05
  echo "dip_mv = $&dip_mv"
  echo "dip_min_v = $&low"
else
  echo "Error: switch still open 5.8 us after SW_ON in the dip case"
end
.endc
.end
