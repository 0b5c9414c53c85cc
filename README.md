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

RESULTS_TABLE

## 3. Use

A fresh machine needs two commands:

```
make typ     # whole macro at typical and 27 C, -10 dBm onset
make test    # the project's own tests, then signoff run on signoff/galux.toml
```

Other targets are `make pce PIN=-15 CORNER=ss` (steady-state PCE at one input
power and corner), `make wake CORNER=ss`, `make match` (tunes the matching
network and writes `benches/match.spice`), `make offsets` (the start-offset
case of the pce bench) and `make sequencer` (builds `build/sequencer.spice`
from `rtl/sequencer.sv`). The targets `layout`, `pex`, `model` and `sweep`
are not built yet and stop with an error.

## 4. Tools

The project needs ngspice, Yosys with `read_slang`, Icarus Verilog, Python 3,
the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which
judges every row of the specification. `signoff run` ends in one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item
stands in `signoff/pending`, which CI prints. `.ci/run` installs the Debian
packages that the scripts call and runs `make test`.

## 5. Files

The source tree is laid out as below.

| Path | Content |
|------|---------|
| `cells/` | One hand-written SPICE subcircuit a block, and the top `galux.spice` |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `scripts/` | Sequencer synthesis and cell netlist writer, matching-network tuner |
| `benches/` | ngspice testbenches, one a bench of `signoff/galux.toml` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | The project's own test inputs |
| `doc/` | Design review table and design failures |
