* ==============================================================================
* pce_gate_means.spice        Gate means over the two halves of the window
* ==============================================================================
* Control lines. The including deck first sets node_n, node_p and node_w to
* the means of a bridge's NMOS, PMOS and nested gates, and gets the means and
* how far each moved over the window, so a run that has not settled shows.

meas tran gn_early avg node_n from=$&tc to=$&tmid
meas tran gn_late  avg node_n from=$&tmid to=$&td
meas tran gp_early avg node_p from=$&tc to=$&tmid
meas tran gp_late  avg node_p from=$&tmid to=$&td
meas tran gw_early avg node_w from=$&tc to=$&tmid
meas tran gw_late  avg node_w from=$&tmid to=$&td
let gn_mean = 0.5*(gn_early + gn_late)
let gp_mean = 0.5*(gp_early + gp_late)
let gw_mean = 0.5*(gw_early + gw_late)
let move_gn = 2e3*(gn_late - gn_early)
let move_gp = 2e3*(gp_late - gp_early)
let move_gw = 2e3*(gw_late - gw_early)
echo "gate means: gn $&gn_mean gp $&gp_mean gw $&gw_mean V, moved $&move_gn $&move_gp $&move_gw mV over the window"
