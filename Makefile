# bocrx build and sign-off

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_VVP := build/seq/seq_cosim.vvp
CORNER  ?= tt_1v80_27C
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
GDS     := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all seq gds plots test unit signoff demo clean

all: seq gds

# Compile the sequencer for co-simulation
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/bocrx_seq.sv benches/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Draw each layout script into build/gds
gds: $(GDS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@ || { tail -20 build/gds/$*.log; echo "$@ was not written"; exit 1; }

# Layout pictures for the documents
plots: $(LAYOUTS:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/gds/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

# Measurement tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -c "import pytest, matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest matplotlib numpy
	$(PYTHON) -m pytest -v tests

signoff: seq gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Echo bench at the typical corner, and its plot
demo: seq
	$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	$(SIGNOFF) sim signoff/bocrx.toml echo --corner $(CORNER)
	$(PYTHON) scripts/plot_echo.py build/signoff/bocrx.sim.echo/spec/echo/$(CORNER)/echo_wave.txt doc/plots/echo_$(CORNER).png

clean:
	rm -rf build
