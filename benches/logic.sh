#!/usr/bin/env bash
# ==============================================================================
# logic.sh                    Sequencer bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
export TMPDIR=/tmp

fail() {
    echo "error: $*"
    exit 1
}

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
params=$root/model/galux_tt.params

for file in rtl/sequencer.sv scripts/synth_sequencer.tcl model/galux_rnm.sv model/galux_tt.params benches/logic_harness.svh \
            benches/logic_tb.sv benches/logic_reset_tb.sv "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"; do
    [[ -s $file ]] || fail "missing $file"
done

# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------
# The project's own script runs on a copy of this tree's RTL, since it reads
# and writes relative to its folder.
synth=$run/synth
rm -rf "$synth"
mkdir -p "$synth/rtl"
cp rtl/sequencer.sv "$synth/rtl/"
(cd "$synth" && yosys -q -c "$root/scripts/synth_sequencer.tcl") > "$run/synth.log" 2>&1 \
    || fail "synthesis failed, see $run/synth.log"
netlist=$synth/build/sequencer_synth.v
[[ -s $netlist ]] || fail "synthesis wrote no $netlist"

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------
compile() {
    local name=$1
    shift
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I benches -o "$run/$name.vvp" "$@" \
        "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$run/$name.compile.log" 2>&1 \
        || fail "$name does not compile, see $run/$name.compile.log"
}

compile logic_tb benches/logic_tb.sv model/galux_rnm.sv rtl/sequencer.sv
compile logic_reset_tb benches/logic_reset_tb.sv model/galux_rnm.sv "$netlist"

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# A model error stops vvp through $fatal, and its message is checked as well.
simulate() {
    local name=$1 figure=$2 log=$run/$1.log
    vvp -n "$run/$name.vvp" "+params=$params" > "$log" 2>&1 || { cat "$log"; fail "$name stopped, see $log"; }
    grep -v '\$finish called at' "$log" || true
    ! grep -q '^model error' "$log" || fail "the model stopped in $name"
    [[ $(grep -Ec "^$figure = [0-9]+$" "$log") == 1 ]] || fail "$name printed no single $figure"
}

simulate logic_tb failures
simulate logic_reset_tb unknown_outputs
