# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off sokfoldslope
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build
RTL      := rtl/fold_sequencer.sv rtl/fold_sequencer_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt_27C_1v80
ISENS    ?= 4e-9

# Short frame on transistors and the full conversion.
SHORT_FOLDS       := 2
SHORT_FOLD_CLOCKS := 64

.PHONY: all rtl netlists unit sim test settling logic layout layout-picture plots clean

all: rtl netlists layout

# ---------------------------------------------------------------------------
# d_cosim models of the fold sequencer
# ---------------------------------------------------------------------------

rtl: $(BUILD)/rtl/fold_sequencer_short.vvp $(BUILD)/rtl/fold_sequencer_full.vvp

$(BUILD)/rtl/fold_sequencer_short.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s fold_sequencer_cosim \
	    -P fold_sequencer_cosim.FOLDS=$(SHORT_FOLDS) \
	    -P fold_sequencer_cosim.FOLD_CLOCKS=$(SHORT_FOLD_CLOCKS) -o $@ $(RTL)

$(BUILD)/rtl/fold_sequencer_full.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s fold_sequencer_cosim -o $@ $(RTL)

# ---------------------------------------------------------------------------
# Schematic top with its wire estimates, for the zero_frame deck
# ---------------------------------------------------------------------------

netlists: $(BUILD)/bench/sokfoldslope.sp

$(BUILD)/bench/sokfoldslope.sp: analog/sokfoldslope.sp bench/wire_estimates.cir
	mkdir -p $(@D)
	awk '/^\.ends sokfoldslope/ {while ((getline line < "bench/wire_estimates.cir") > 0) print line} {print}' \
	    $< > $@

# ---------------------------------------------------------------------------
# Drawn blocks
# ---------------------------------------------------------------------------

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

LAYOUTS := core reference comparator potentiostat
BLOCKS  := $(LAYOUTS:%=$(BUILD)/layout/%.gds)

layout: $(BLOCKS) $(BUILD)/layout/sokfoldslope.gds

# Magic's log goes to build/layout/NAME.log and is shown only on failure.
# A run that stops early leaves no GDS, so the GDS is removed first and
# checked after.
$(BUILD)/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p $(@D) && rm -f $@
	@echo "Drawing $* in Magic (log in $(@D)/$*.log)"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 \
	    && test -s $@ || { cat $(@D)/$*.log; echo "Magic failed to draw $*"; exit 1; }

# The macro reads the blocks' saved views, and writes its LEF beside its GDS.
$(BUILD)/layout/sokfoldslope.gds: layout/sokfoldslope.tcl layout/devices.tcl $(BLOCKS)
	@mkdir -p $(@D) && rm -f $@ $(@D)/sokfoldslope.lef
	@echo "Assembling sokfoldslope in Magic (log in $(@D)/sokfoldslope.log)"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/sokfoldslope.log 2>&1 \
	    && test -s $@ && test -s $(@D)/sokfoldslope.lef \
	    || { cat $(@D)/sokfoldslope.log; echo "Magic failed to assemble sokfoldslope"; exit 1; }

# Pictures for the datasheet; the PNGs are committed, the GDS is not.
# The comparator is tall and narrow, so its picture is drawn narrower.
PICTURE_WIDTH_comparator := 480
PICTURE_WIDTH_sokfoldslope := 700

layout-picture: $(BLOCKS) $(BUILD)/layout/sokfoldslope.gds
	$(foreach name,$(LAYOUTS) sokfoldslope,$(KLAYOUT_PYTHON) layout/layout_png.py \
	    $(BUILD)/layout/$(name).gds doc/$(name)_layout.png $(PICTURE_WIDTH_$(name)) &&) true

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# One short frame at typical on transistors: counts, ideal and error. signoff
# prints the bench only at its end, so the frame's own progress lines are
# followed meanwhile, and its waveforms are kept for the datasheet's plot.
# The zero-current and signal frames run at the same time, because make sim
# runs nothing beside them.
SIM_DIR := $(BUILD)/sim

sim: rtl netlists layout
	@rm -rf $(SIM_DIR) && mkdir -p $(SIM_DIR) && touch $(SIM_DIR)/progress.log
	@echo "Short frame at $(CORNER), $(ISENS) A: zero-current and signal frames on transistors, several minutes"
	@FRAME_AT_ONCE=2 FRAME_PROGRESS=$(abspath $(SIM_DIR))/progress.log FRAME_WAVES=$(abspath $(SIM_DIR)) \
	    signoff sim signoff/sokfoldslope.toml frame --corner $(CORNER) --at isens=$(ISENS) \
	    > $(SIM_DIR)/signoff.log 2>&1 & pid=$$!; \
	    tail -n +1 -f --pid=$$pid $(SIM_DIR)/progress.log; \
	    wait $$pid; status=$$?; cat $(SIM_DIR)/signoff.log; exit $$status

# The converter's configuration holds most of the work and gets every core.
# The others run one after another beside it, each with TEST_CORES jobs
# (scripts/signoff_all.sh), and the logs are printed whole in the order of
# CONFIGS once both lanes have ended.
CORES      ?= $(shell nproc)
TEST_LOGS  := $(BUILD)/test
TEST_CORES ?= 2

test: rtl netlists layout unit
	@scripts/signoff_all.sh $(TEST_LOGS) signoff/sokfoldslope.toml $(CORES) $(TEST_CORES) $(CONFIGS)

# ---------------------------------------------------------------------------
# Datasheet plots (committed PNGs, not run in CI)
# ---------------------------------------------------------------------------

POTENTIOSTAT_RUN := $(BUILD)/signoff/sokfoldslope.sim.potentiostat_ac/spec/potentiostat_ac/tt_27C_1v80
MODEL_RUN        := $(BUILD)/signoff/sokfoldslope.sim.model/spec/model/ss_0C_1v71/model

plots: rtl netlists layout
	$(MAKE) sim CORNER=tt_27C_1v80 ISENS=4e-9
	$(PYTHON) scripts/plot_frame.py $(SIM_DIR)/signal_wave.txt doc/frame_waves.png
	signoff sim signoff/sokfoldslope.toml potentiostat_ac --corner tt_27C_1v80
	$(PYTHON) scripts/plot_potentiostat.py $(POTENTIOSTAT_RUN) doc/potentiostat_loop.png
	signoff sim signoff/sokfoldslope.toml model --corner ss_0C_1v71
	$(PYTHON) scripts/plot_model.py $(MODEL_RUN) doc

# Reset test, logic bench on the model, and the stock flow of the sequencer.
logic:
	$(PYTHON) scripts/logic_reset.py
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_flow.py

# Potentiostat settling after a current step and after power-up (not in CI).
settling:
	signoff sim signoff/sokfoldslope.toml potentiostat_settling --corner $(CORNER)

clean:
	rm -rf $(BUILD)
