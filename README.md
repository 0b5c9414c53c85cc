# GALUX

GALUX is a 433 MHz RF energy-harvesting power front end for a batteryless
SKY130 sensor microcontroller (MCU). A fully cross-coupled (FX) rectifier with
dual-mode nested feedback charges an external storage capacitor on the rail
VDD. A shunt clamp keeps the rail below 1.95 V, a power-good detector watches
it, and a wake-up sequencer in sky130_fd_sc_hd cells closes a PMOS load switch
onto the MCU supply VMCU and then releases the MCU's reset. It is a hard macro
beside the MCU's always-on domain, on the SKY130 PDK (sky130A).

```
 RFP --+   +----------------+  VDD  +-------+   +------------+ PG  +-----------+ RST_N
       +---| rectifier_core |---+---| clamp |   | pgood_det  |---->| sequencer |------->
 RFN --+   | FX + DM nested |   |   +-------+   +------------+     | (hd cells)| SW_ON
           +----------------+   +-----------------+--------------->|           |---+
                                |   storage, 47 pF or more     CLK,PD ---------->|   |
                                |                                  +-----------+   |
                                +--------------[ load_switch ]<--------------------+
                                                      |
                                                     VMCU --> MCU
```

## 1. Pins

The macro's pins are listed below. Every digital pin is in the VDD domain.

| Pin      | Direction | Function |
|----------|-----------|----------|
| RFP, RFN | input     | Differential RF from the matching network |
| VDD      | inout     | Rectified rail and storage capacitor, 47 pF or more |
| VSS      | ground    | Ground and substrate |
| VMCU     | output    | MCU supply behind the load switch, at most 0.2 of the storage capacitance |
| CLK      | input     | 4 MHz clock |
| PD       | input     | Power-down request, active high |
| RST_N    | output    | MCU reset, active low |
| PGOOD    | output    | Power-good status |

The VMCU capacitance limit keeps the charge shared at switch closure from
pulling the rail below the falling threshold of power-good.

## 2. Results

The table below gives every row of the specification as the CI runs of
`make test` on commits 8631562 (two cores) and ce3f6bb (eight cores)
measured it, with the same figure on every row (each a fresh clone with
`shared` beside it and `CI=true bash .ci/run`, under `taskset -c 0,1` for
the two-core run). The rectifier
core is drawn, and every bench that holds it (pce, wake, weak-RF, clamp,
model) simulates its extraction; the other blocks are their schematics. In
the whole-macro decks the sequencer is its gate netlist co-simulated as
logic in Icarus (ngspice's `d_cosim`), since its 27 to 30 kit cells made
those decks about five times dearer; the early and idle benches keep it as
kit transistor cells, and `make crosscheck` records the two agreeing
in the wake deck within 2 ns and 7.4 mV at every corner. Each figure is the
worst over the corners that the row names (tt, ss and ff unless it says
otherwise). `signoff run signoff/galux.toml` ended SIGNOFF OPEN, every
failed item standing in `signoff/pending`, and `signoff run
signoff/rectifier_core.toml` ended SIGNOFF PASS: no DRC error, an LVS match
of 28 devices and 4 ports, and the rail at -12 dBm met on the extraction.

| Row | Limit | Worst | At | Netlist | Status |
|-----|-------|-------|----|---------|--------|
| main_typ, VMCU 10 us after -10 dBm onset | at least 1.0 V | 1.651 V | tt | extracted core, schematic rest, sequencer as logic | met |
| main, the same at every corner | at least 1.0 V | 1.548 V | ff | extracted core, schematic rest, sequencer as logic | met |
| sensitivity, rail across 100 kOhm at -12 dBm | at least 1.0 V | 1.510 V | ff | extracted core | met |
| pce_m15, PCE at -15 dBm | at least 30 % | 62.3 % | ff | extracted core | met |
| pce_m25, PCE at -25 dBm, stretch | at least 15 % | 48.3 % | tt | extracted core | met |
| wake_release, reset release | at most 8 us | 6.75 us | ss | extracted core, schematic rest, sequencer as logic | met |
| wake_held, reset assertions to 10 us | 0 | 0 | all | extracted core, schematic rest, sequencer as logic | met |
| pg_rise, 3 sigma of 30 samples | at most 1.45 V | 1.371 V | ss | schematic | met |
| pg_fall, 3 sigma of 30 samples | at least 1.0 V | 1.052 V | ss | schematic | met |
| pg_hyst, 3 sigma of 30 samples | at least 50 mV | 117.5 mV | ff | schematic | met |
| clamp, highest rail at 0 dBm | at most 1.95 V | 1.883 V | ss | extracted core, schematic rest, sequencer as logic | met |
| clamp_pm, clamp loop phase margin | at least 45 deg | 78.5 deg | tt | schematic | met |
| idle, detector, clamp and sequencer at 1.5 V | at most 1.8 uA | 1.283 uA | tt | schematic, sequencer as cells | met |
| dynamic_range, PCE at least 0.8 of its peak | at least 6 dB | 7.57 dB | ff | model fitted on the extracted core | met |
| peak_pce, stretch | at least 60 % | 70.6 % | ff | model fitted on the extracted core | met |
| model_match, model against transistors at -15 dBm | at most 5 % | 0.54 % | ss (tt, ss) | model, extracted core | met |
| logic_bench, failed checks around the model | 0 | 0 | tt | Icarus, RTL | met |
| logic_reset, unknown outputs after power-good falls | 0 | 0 | tt | Icarus, cell netlist | met |
| flow_setup, worst setup slack, 5 % derate | at least 0 ns | 139.92 ns | slow and fast Liberty | OpenROAD flow | met |
| flow_hold, worst hold slack, 5 % derate | at least 0 ns | 0.104 ns | slow and fast Liberty | OpenROAD flow | met |
| flow_route, routing violations | 0 | 0 | | OpenROAD flow | met |

The project adds rows of its own, measured in the same run.

| Row | Limit | Worst | At | Netlist | Status |
|-----|-------|-------|----|---------|--------|
| weak_rf_held, reset assertions after a release, one switch cycle at -14 dBm | 0 | 0 | all | extracted core, schematic rest, sequencer as logic | met |
| weak_rf_once, reset releases in the same run | at most 1 | 1 | tt | extracted core, schematic rest, sequencer as logic | met |
| oxide, highest voltage across a rectifier oxide at 0 dBm | at most 2.0 V | 3.084 V | ss | extracted core, schematic rest, sequencer as logic | missed, listed |
| oxide_m10, the same from -10 dBm onset, whole macro | at most 2.0 V | 2.637 V | ss | extracted core, schematic rest, sequencer as logic | out of reach after three attempts, listed |
| switch_drop, load switch drop at 18 uA | at most 50 mV | 20.1 mV | ss | schematic | met |
| switch_leak, load switch off leakage | at most 500 nA | 1.6 nA | ff | schematic | met |
| idle_release, reset released in the idle bench at 1.5 V | at least 0.8 | 0.874 | ss (ss, ff) | schematic, sequencer as cells | met |
| wake_pg_early, highest PGOOD over VDD before power-good | at most 0.3 | 0.139 | ss | schematic, sequencer as cells (early bench) | met |
| wake_rst_early, highest RST_N over VDD before power-good | at most 0.3 | 0.0020 | ss | schematic, sequencer as cells (early bench) | met |
| pg_hyst_nominal, hysteresis without mismatch | at least 50 mV | 123.5 mV | ff | schematic | met |
| pg_check_margin, check level over the falling threshold, 3 sigma | at least 40 mV | 103.2 mV | ff | schematic | met |
| pg_check_headroom, rising threshold over the check level, 3 sigma | at least 30 mV | 31.6 mV | ff | schematic | met |
| pg_check_delay, CHECK to PG low 20 mV under the check level, 3 sigma | at most 400 ns | 346.0 ns | ss | schematic | met |
| model_rail, the model's highest rail at 0 dBm | at most 1.95 V | 1.849 V | ss | model fitted on the extracted core | met |
| dynamic_range_wide, the model's dynamic range beside the 6 dB row | at least 10 dB | 7.57 dB | ff | model fitted on the extracted core | missed, listed with three attempts |
| gate_below_pin, G2 under the mean of RFN at -25 dBm | at least 0 mV | 6.35 mV | tt | extracted core | met |

The two-stage nested mode has rows of its own, on its own decks and on its
extracted core (`signoff/galux.toml`), measured in the two-core CI run of
commit 770df82, and `signoff run signoff/rectifier_core_2s.toml` ended
SIGNOFF PASS in the same run: no DRC error, an LVS match of 58 devices and 4
ports, sensitivity_2s met at tt on the extraction (1.069 V), and a gate
coupling capacitor of the upper stage strapped to its own pin caught by LVS.
That run gave the same figure as before on every row of the tables above.

| Row | Limit | Worst | At | Netlist | Status |
|-----|-------|-------|----|---------|--------|
| sensitivity_2s, rail across 100 kOhm at -16 dBm | at least 1.0 V | 1.004 V | ss | extracted two-stage core | met |
| pce_2s, PCE at -16 dBm | at least 30 % | 61.4 % | ff | extracted two-stage core | met |
| feed_2s, upper stage's share of the pin swing, small signal | at least 0.7 | 0.908 | ff (ff) | extracted two-stage core | met |
| wake_2s_release, reset release from -10 dBm onset | at most 8 us | 7.00 us | ss | extracted two-stage core, schematic rest, sequencer as logic | met |
| wake_2s_held, reset assertions to 10 us | 0 | 0 | all | extracted two-stage core, schematic rest, sequencer as logic | met |
| oxide_2s, highest oxide over the wake run, each device against its own terminals | at most 2.0 V | 1.373 V | ss | extracted two-stage core, schematic rest, sequencer as logic | met |
| wells_2s, lowest reverse bias of the upper stage's well junctions | at least 0 V | -0.056 V | ss | extracted two-stage core, schematic rest, sequencer as logic | out of reach after three attempts, listed |

The mode reaches 1.0 V at -16 dBm where the single core needs about
-15.5 dBm, and its oxides stay within 1.37 V over the whole -10 dBm wake run
against the single core's 2.64 V. At 0 dBm with the switch open they reach
2.02 to 2.19 V against 2.85 to 3.08 V (`make oxide_0dbm`). At RF onset its
mid rail runs up to 56 mV above VDD for about 0.1 us, a forward bias of the
p-well under the upper stage that the wells_2s row refuses (the design
failures, section 1.15).

The weak-RF rows run one switch cycle from a rail preset under the falling
threshold at -14 dBm. There reset is released once and held at tt, and at
ss and ff power-good falls during the load check and reset is not released. The 40 us record of the whole macro (`make
weak_rf`, the bench records, section 16) gives the release per input power
and corner; the datasheet, section 5.1, states the power below which reset
is no longer released.

The drawn core covers 7843.9 um2, against 6.48e3 um2 for the reference
paper's core. At low input its nested rectifier holds the PMOS gates a few
millivolts under the opposite pin's mean, and from about -20 dBm it lifts
them above it; against a plain FX bridge of the same bridge devices it is
ahead below about 1.4 uW delivered at tt and ff and behind above 1.5 uW at
every corner (`make fx`, listed as low_power_mode). Of the six planted faults five were caught: the cut
hysteresis feedback of the power-good detector failed pg_hyst_nominal, the
clamp's sense tap moved to the middle of its resistor string failed the
model's model_rail (the model's rail at 0 dBm rose to 2.51, 2.59 and
2.39 V at tt, ss and ff in the fault's reruns), a reset released before the
switch closes failed
logic_bench, C2's coupling capacitor strapped to the wrong RF pin failed
LVS in `signoff/rectifier_core.toml`, and C2U's strapped to the upper
stage's own pin failed LVS in `signoff/rectifier_core_2s.toml`. The nested
diodes' n-wells on their own RF pins narrow the model's dynamic range but
not below 6 dB: the fault's reruns in the CI run of commit 770df82 gave
7.54, 6.06 and 7.47 dB at tt, ss and ff. It stands in `signoff/pending` as
a miss.

The last CI run, of commit 2f0c474 on eight cores (a fresh clone with
`shared` beside it, `CI=true bash .ci/run`, an empty HOME), took 1248 s,
over the 20 minutes aimed at; its bench runs add up to 8277 s, the mode's
to 1754 s, and its longest run is wake_2s at tt (426 s). It gave the same
figure on every row as the two-core run. The same circuits and benches took
1152 s on eight cores at commit a9dce00, 1272 s at 5182294 and 1181 s at
4e737c7, so the eight-core time sits at the 20 minutes and stands in
`signoff/pending` as ci_time (the bench records, section 2). The two-core
CI run of commit 770df82 (`taskset -c 0,1`), which adds the two-stage mode,
took 3127 s, within 6000 s. Its bench runs add up to
7564 s against the 11000 s budget with the mode, the mode's own benches to
1569 s against 2700 s (pce_2s 308 s, wake_2s 961 s, feed_2s under 1 s, and
the two-stage core's own configuration 300 s), and the longest run is the
wake deck at tt (439 s). Before it, the eight-core CI run of commit
ce3f6bb, the last that changed code, took
902 s, inside the 20 minutes aimed at. Its bench runs add up to 4896 s
against the 9000 s budget, the longest run is the wake deck at ff
(247 s), and it gave the same figure on every row as the runs of commits
8631562 and 3ece14a. The two-core run of commit 8631562 (`taskset -c 0,1`)
took 3291 s, within 6000 s, with its bench runs at 7058 s of wall time;
there the model's pin-amplitude iteration, since replaced (the design
failures, section 6.7), still made the early-release fault's logic run take
723 s. The two-core run of commit ce3f6bb (`taskset -c 0,1`) took 2711 s, with its bench runs at 6492 s and its longest run, galux/faults/nested_well/run/model/tt, at 428 s. The bench records, section 2, list every bench.

## 3. Use

A fresh machine needs two commands:

```
make typ     # whole macro at typical and 27 C, -10 dBm onset
make test    # the project's own tests, make layout, then signoff run on
             # signoff/rectifier_core.toml, signoff/rectifier_core_2s.toml
             # and signoff/galux.toml
```

`STAGES=2` (default 1) picks the two-stage nested mode's decks and network
in `make typ`, `make pce`, `make wake`, `make sweep` and `make match`, for
example `make pce STAGES=2 PIN=-16 CORNER=ff`. The mode is not a variable of
the sign-off configuration: `signoff/galux.toml` holds both modes' rows, each
on its own decks.

Other targets are `make pce PIN=-15 CORNER=ss` (steady-state PCE at one input
power and corner), `make wake CORNER=ss`, `make match` (tunes the matching
network and writes `benches/match.spice`; `make match BRIDGE=fx` tunes the
plain FX bridge's own network into `benches/fx_match.spice`, and `make match
STAGES=2` the two-stage core's into `benches/match_2s.spice`), `make offsets`
(the start-offset case of the pce bench at -15 dBm tt, -25 dBm ss and
-20 dBm ff), `make sequencer` (builds `build/sequencer.spice`
from `rtl/sequencer.sv`), `make layout` (draws both cores into
`build/layout/rectifier_core.gds` and `build/layout/rectifier_core_2s.gds`
from `layout/rectifier_core.tcl` and `layout/rectifier_core_2s.tcl`), `make pex`
(extracts the drawn core and runs pce on it at -15 dBm and tt), `make model
CORNER=tt` (fits the real-number model `model/galux_rnm.sv` at one corner
into `build/model/`, and at tt also rewrites the committed
`model/galux_tt.params` that the logic bench reads), and the recorded runs of
`doc/records/`: `make sweep` (and `make sweep STAGES=2`, whose plot holds
both modes), `make oxide_0dbm` (the clamp deck of both modes at 0 dBm),
`make fx` (the core's schematic against a
plain FX bridge of the same bridge devices at equal delivered power), `make
loads`, `make weak_rf`, `make weak_rf_m13`, `make dropout`,
`make crosscheck` (the wake deck with the co-simulated and the transistor
sequencer side by side), `make crossings` and `make mismatch`. `make
plot_wake` runs the wake deck at tt with its nodes written and draws
`doc/plots/wake_tt.png`.

## 4. Tools

The project needs ngspice, Yosys with `read_slang`, Icarus Verilog, Magic
(for `make layout`), OpenROAD-flow-scripts under `$FLOW_HOME` (for the flow
bench), Python 3 with NumPy (for `make match`) and matplotlib (for the plot
scripts), KLayout's Python module in `$PYTHON_EXE` (for
`scripts/plot_layout.py`), the SKY130 PDK under `$PDK_ROOT` and the sign-off
command `signoff`, which
judges every row of the specification. `signoff run` ends in one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item
stands in `signoff/pending`, which CI prints. `.ci/run` installs the Debian
packages that the scripts call and runs `make test`.

## 5. Files

The source tree is laid out as below.

| Path | Content |
|------|---------|
| `cells/` | One hand-written SPICE subcircuit a block, the tops `galux.spice` and `galux_2s.spice` and the blocks they share |
| `layout/` | Magic scripts that draw the rectifier core and the two-stage core from shared procedures (`core_draw.tcl`) |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `model/` | Real-number model, its fit, its sweep and the generated typical parameters |
| `flow/` | The sequencer through the kit's stock OpenROAD flow |
| `scripts/` | Sequencer synthesis and cell netlist writer, matching-network tuner, recorded-run writer, plots |
| `benches/` | ngspice testbenches, one a bench of `signoff/galux.toml` |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/cases/` | The project's own test inputs |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `doc/` | Datasheet, design review table, design failures and bench records |
