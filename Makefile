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

.PHONY: all rtl unit sim test settling logic layout layout-picture clean

all: rtl layout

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
# Drawn core
# ---------------------------------------------------------------------------

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# Picture for the datasheet; the PNG is committed, the GDS is not.
layout-picture: $(BUILD)/layout/core.gds
	$(KLAYOUT_PYTHON) layout/core_png.py $< doc/core_layout.png

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# One short frame at typical on transistors: counts, ideal and error.
sim: rtl layout
	signoff sim signoff/sokfoldslope.toml frame --corner $(CORNER) --at isens=$(ISENS)

test: rtl layout unit
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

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
