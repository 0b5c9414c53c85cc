# ==============================================================================
# Makefile                    GALUX build, benches and sign-off
# ==============================================================================

CONFIG  := signoff/galux.toml
LIMITS  := signoff/galux.limits.toml
PIN     ?= -15
CORNER  ?= tt
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} c&&/^name/{gsub(/[" ]/,"",$$0);split($$0,a,"=");print a[2];c=0}' $(LIMITS))
PYTHON  ?= python3
BRIDGE  ?= core
STAGES  ?= 1
export TMPDIR ?= /tmp

# STAGES=2 picks the two-stage mode's decks, network and records in typ, pce,
# wake, sweep and match; the configuration holds both modes' rows.
ifeq ($(filter $(STAGES),1 2),)
  $(error STAGES takes 1 or 2, not '$(STAGES)')
endif
MODE := $(if $(filter 2,$(STAGES)),_2s,)

# Arguments of make pce
ifneq ($(filter pce,$(MAKECMDGOALS)),)
  ifeq ($(shell echo '$(PIN)' | grep -Eq '^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)$$' && echo number),)
    $(error PIN takes a number of dBm such as -15, not '$(PIN)')
  endif
  ifeq ($(filter $(CORNER),$(CORNERS)),)
    $(error CORNER takes one of $(strip $(CORNERS)), not '$(CORNER)')
  endif
endif

.PHONY: typ pce wake match fx oxide_0dbm sequencer test test-measure test-rtl offsets crossings mismatch sweep loads weak_rf weak_rf_m13 dropout crosscheck plot_wake layout pex model clean

# ------------------------------------------------------------------------------
# Sequencer cell netlist
# ------------------------------------------------------------------------------
# The whole-macro decks run the same gate netlist as logic in Icarus
# (benches/sequencer_logic.spice), compiled here with the kit's cell models.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

sequencer: build/sequencer.spice build/sequencer.vvp

build/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/cell_netlist.py
	@mkdir -p build
	yosys -q -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/cell_netlist.py build/sequencer.json $@

build/sequencer_synth.v: build/sequencer.spice

# Each kit flip-flop and latch gets 100 ps, near the cells' own clock to
# output delay, so the outputs follow their inputs as the cells do and not at
# the same instant.
build/sequencer.vvp: build/sequencer_synth.v
	printf '`timescale 1ns / 1ps\n' | cat - $< > build/sequencer_timed.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s sequencer -o $@ build/sequencer_timed.v \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
typ: build/sequencer.vvp
	signoff sim $(CONFIG) wake$(MODE) --corner tt

wake: build/sequencer.vvp
	signoff sim $(CONFIG) wake$(MODE) --corner $(CORNER)

pce:
	signoff sim $(CONFIG) pce$(MODE) --corner $(CORNER) --at pin_dbm=$(PIN)

# The two-stage core's network is tuned into its own file, never over the
# single core's
match:
	$(PYTHON) scripts/match.py --bridge $(if $(MODE),2s,$(BRIDGE))

offsets:
	bash scripts/pce_offsets.sh

# Recorded runs outside sign-off, written to doc/records/
crossings mismatch: build/sequencer.spice
	$(PYTHON) scripts/records.py $@ doc/records/$@.rst

# The plain FX bridge beside the core, both as schematics
fx:
	$(PYTHON) scripts/records.py $@ doc/records/$@.rst -j $(RECORD_JOBS)
	$(PYTHON) scripts/plot_pce.py $@ doc/plots/pce_$@.png

# The core's records simulate its extraction, so the drawn core must exist.
# A 40 us weak-RF run takes about half an hour, a transistor-sequencer wake
# run of crosscheck about as long.
RECORD_JOBS ?= 4

# oxide_0dbm runs the clamp deck of both modes.
weak_rf weak_rf_m13 dropout crosscheck oxide_0dbm: build/sequencer.spice build/sequencer.vvp
	$(need_core)
	$(PYTHON) scripts/records.py $@ doc/records/$@.rst -j $(RECORD_JOBS)

# The datasheet's wake plot, from the wake deck at tt with its nodes written
plot_wake: build/sequencer.spice build/sequencer.vvp
	$(need_core)
	signoff sim benches/records.toml wake_plot --corner tt -j 1 --out build/records/wake_plot
	$(PYTHON) scripts/plot_wake.py build/records/wake_plot/spec/wake_plot/tt/wake.txt doc/plots/wake_tt.png

# The sweep's record and plot put the model fitted at each corner beside it.
MODEL_PARAMS := $(foreach corner,$(CORNERS),build/model/galux_$(corner).params)

build/model/galux_%.params:
	$(MAKE) --no-print-directory model CORNER=$*

# With STAGES=2 the sweep records the two-stage core, and the plot holds both
# modes.
ifeq ($(MODE),)
sweep: $(MODEL_PARAMS)
loads:
sweep loads:
	$(need_core)
	$(PYTHON) scripts/records.py $@ doc/records/$@.rst -j $(RECORD_JOBS)
	$(PYTHON) scripts/plot_pce.py $@ doc/plots/pce_$(if $(filter loads,$@),load,sweep).png
else
sweep:
	$(need_core)
	$(PYTHON) scripts/records.py sweep_2s doc/records/sweep_2s.rst -j $(RECORD_JOBS)
	$(PYTHON) scripts/plot_pce.py sweep doc/plots/pce_sweep.png
endif

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
# The model bench fits the model at one corner and writes its parameters in
# its run folder. signoff sim exits 1 on a missed row, so the fit counts as
# done once the parameter file and the figures are there. The typical file is
# also committed, for the logic bench, which shares no results with this one.
MODEL_RUN := build/model/$(CORNER)

model:
	$(if $(filter $(CORNER),$(CORNERS)),,$(error CORNER takes one of $(strip $(CORNERS)), not '$(CORNER)'))
	@rm -rf $(MODEL_RUN) && mkdir -p build/model
	-signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out $(MODEL_RUN)
	@cat $(MODEL_RUN)/spec/model/$(CORNER)/command.log
	@test -s $(MODEL_RUN)/spec/model/$(CORNER)/galux_$(CORNER).params \
	  && grep -q '^dr_db = ' $(MODEL_RUN)/spec/model/$(CORNER)/command.log \
	  || { echo "make model: the fit at $(CORNER) failed, see $(MODEL_RUN)/spec/model/$(CORNER)/command.log" >&2; exit 1; }
	cp $(MODEL_RUN)/spec/model/$(CORNER)/galux_$(CORNER).params build/model/galux_$(CORNER).params
	$(if $(filter tt,$(CORNER)),cp build/model/galux_tt.params model/galux_tt.params)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test-measure:
	@status=0; for script in tests/cases/*/run.sh; do bash $$script || status=1; done; exit $$status

test-rtl:
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/sequencer_tb.vvp tests/cases/sequencer_tb.sv \
	  rtl/sequencer.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/sequencer_tb.vvp

# Both cores are drawn first: every configuration reads their GDS. Each
# core's own run checks DRC and LVS, which the models configuration does not
# run. They run beside the macro's, whose wake runs are the longest, and their
# logs follow.
test: build/sequencer.spice build/sequencer.vvp
	$(MAKE) --no-print-directory test-measure test-rtl layout
	@status=0; \
	  signoff run signoff/rectifier_core.toml > build/rectifier_core.log 2>&1 & core=$$!; \
	  signoff run signoff/rectifier_core_2s.toml > build/rectifier_core_2s.log 2>&1 & core_2s=$$!; \
	  signoff run $(CONFIG) || status=1; \
	  wait $$core || status=1; \
	  wait $$core_2s || status=1; \
	  echo "signoff run signoff/rectifier_core.toml:"; cat build/rectifier_core.log; \
	  echo "signoff run signoff/rectifier_core_2s.toml:"; cat build/rectifier_core_2s.log; \
	  echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Drawn rectifier core
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := build/layout/rectifier_core
CORE_2S := build/layout/rectifier_core_2s
PEX_RUN := build/pex/pce_tt_m15

# A recipe that simulates the core's extraction stops here without the drawing
need_core = $(foreach drawn,$(CORE)$(MODE).gds $(if $(filter oxide_0dbm,$@),$(CORE_2S).gds),\
  $(if $(wildcard $(drawn)),,$(error make $@: no drawn core in $(drawn), run make layout first)))

# The two-stage core keeps its .mag files in a folder of its own.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier_core.tcl </dev/null
	@test -s $(CORE).gds && test -s $(CORE).mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier_core_2s.tcl </dev/null
	@test -s $(CORE_2S).gds && test -s $(CORE_2S)/rectifier_core_2s.mag

# signoff sim judges the core's -12 dBm row at -15 dBm as well and exits 1 on
# that miss, so the run counts as done once it prints its efficiency.
pex:
	$(need_core)
	signoff extract signoff/rectifier_core.toml rectifier_core
	@mkdir -p $(dir $(PEX_RUN))
	signoff sim signoff/rectifier_core.toml pce --corner tt --at pin_dbm=-15 -j 1 --out $(PEX_RUN) | tee $(PEX_RUN).txt
	@grep -q 'pce_pct=' $(PEX_RUN).txt || { echo "make pex: the pce run printed no pce_pct" >&2; exit 1; }

clean:
	rm -rf build
