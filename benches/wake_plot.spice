GALUX wake-up from -10 dBm onset, waveforms for the datasheet's plot
* ==============================================================================
* wake_plot.spice             The wake deck, writing its four main nodes
* ==============================================================================
* The wake deck as sign-off runs it, with a second control block that writes
* VDD, VMCU, PGOOD and RST_N into wake.txt in the run folder for
* scripts/plot_wake.py. Run by make plot_wake, outside sign-off.

.include $ROOT/benches/sequencer_logic.spice
.include $ROOT/benches/wake_macro.spice

.control
wrdata wake.txt v(vdd) v(vmcu) v(pgood) v(rst_n)
.endc
