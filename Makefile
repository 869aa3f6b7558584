# bocrx build and sign-off

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_VVP := build/seq/seq_cosim.vvp
CORNER  ?= tt_1v80_27C
SIM_FLAGS ?=
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(filter-out paint,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
GDS     := $(LAYOUTS:%=build/gds/%.gds)
MERGED  := $(LAYOUTS:%=build/merged/%.spice)

.PHONY: all seq seq-bench gds lef extract flow plots test unit signoff demo echo-plot datasheet-plots crossings linear-range overload model-records datasheet-values clean

all: seq gds lef extract

# Compile the sequencer for co-simulation
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/bocrx_seq.sv benches/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Sequencer bench around the model, and the reset test
seq-bench:
	bash tb/run_seq.sh tests/cases/model/params_tt.txt

# Draw each layout script into build/gds; layout/paint.tcl holds the painting procedures they share
gds: $(GDS)

# Magic exits 0 on a Tcl error, so the old GDS goes first and the log is searched for errors.
build/gds/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null || { tail -20 build/gds/$*.log; exit 1; }
	! grep -n "^Error\|invalid command name\|can't read" build/gds/$*.log || { echo "$< stopped with an error"; exit 1; }
	test -s $@ || { tail -20 build/gds/$*.log; echo "$@ was not written"; exit 1; }

# The top reads its blocks' GDS, so it is drawn after them
build/gds/bocrx.gds: $(filter-out build/gds/bocrx.gds,$(GDS))

# Write the macro's abstract from its GDS
lef: build/lef/bocrx.lef

build/lef/bocrx.lef: build/gds/bocrx.gds
	mkdir -p build/lef
	printf 'gds read build/gds/bocrx.gds\nload bocrx\nselect top cell\nlef write build/lef/bocrx.lef -hide\nquit -noprompt\n' > build/lef/bocrx_lef.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) build/lef/bocrx_lef.tcl > build/lef/bocrx.log 2>&1 < /dev/null || { tail -20 build/lef/bocrx.log; exit 1; }
	test -s $@ || { tail -20 build/lef/bocrx.log; echo "$@ was not written"; exit 1; }

# Extract each drawn block, and merge its parallel fingers for the whole-circuit benches
# Magic gives every finger its own device; merged, the extracted OTA simulates as fast as its schematic.
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds signoff/%.toml scripts/merge_fingers.py
	mkdir -p build/merged
	$(SIGNOFF) extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# The macro is extracted flat from its own configuration, with its blocks' fingers merged too
build/merged/bocrx.spice: build/gds/bocrx.gds signoff/macro.toml scripts/merge_fingers.py
	mkdir -p build/merged
	$(SIGNOFF) extract -D merged= signoff/macro.toml bocrx > build/merged/bocrx.log 2>&1 || { cat build/merged/bocrx.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/bocrx.spice $@

# Place and route the sequencer, and print its violations and slacks
flow:
	bash flow/run.sh

# Layout pictures for the documents
plots: $(LAYOUTS:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/gds/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

# Measurement tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -c "import pytest, matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest matplotlib numpy
	$(PYTHON) -m pytest -v tests

signoff: seq gds lef extract
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Echo bench at the typical corner, and its plot in build/demo; the clone's files stay as they are
demo: seq gds extract
	$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	mkdir -p build/demo
	$(SIGNOFF) sim signoff/bocrx.toml echo --corner $(CORNER)
	$(PYTHON) scripts/plot_echo.py build/signoff/bocrx.sim.echo/spec/echo/$(CORNER)/echo_wave.txt build/demo/echo_$(CORNER).png

# Refresh the datasheet's echo plot from the same run
echo-plot: demo
	cp build/demo/echo_$(CORNER).png doc/plots/echo_$(CORNER).png

# Gain, noise and supply rejection at the three corners, the wake bench at tt, and the datasheet's plots
# Each corner's curve is taken at that corner's own temperature.
AC_RUNS    := build/signoff/bocrx.sim.ac/spec/ac
NOISE_RUNS := build/signoff/bocrx.sim.noise/spec/noise
WAKE_RUNS  := build/signoff/bocrx.sim.wake/spec/wake
PSRR_RUNS  := build/signoff/bocrx.sim.psrr/spec/psrr
datasheet-plots: seq gds extract
	$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	$(SIGNOFF) sim $(SIM_FLAGS) signoff/bocrx.toml ac --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C
	$(SIGNOFF) sim $(SIM_FLAGS) signoff/bocrx.toml noise --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C
	$(SIGNOFF) sim $(SIM_FLAGS) signoff/bocrx.toml psrr --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C
	$(SIGNOFF) sim $(SIM_FLAGS) signoff/bocrx.toml wake --corner tt_1v80_27C --samples 0
	$(PYTHON) scripts/plot_datasheet.py --out doc/plots \
	  --gain tt_1v80_27C=$(AC_RUNS)/tt_1v80_27C_temp_27/gain_curve.txt \
	  --gain ss_1v62_m40C=$(AC_RUNS)/ss_1v62_m40C_temp_-40/gain_curve.txt \
	  --gain ff_1v98_85C=$(AC_RUNS)/ff_1v98_85C_temp_85/gain_curve.txt \
	  --noise tt_1v80_27C=$(NOISE_RUNS)/tt_1v80_27C_temp_27/noise_density.txt \
	  --noise ss_1v62_m40C=$(NOISE_RUNS)/ss_1v62_m40C_temp_-40/noise_density.txt \
	  --noise ff_1v98_85C=$(NOISE_RUNS)/ff_1v98_85C_temp_85/noise_density.txt \
	  --psrr tt_1v80_27C=$(PSRR_RUNS)/tt_1v80_27C_temp_27/psrr_curve.txt \
	  --psrr ss_1v62_m40C=$(PSRR_RUNS)/ss_1v62_m40C_temp_-40/psrr_curve.txt \
	  --psrr ff_1v98_85C=$(PSRR_RUNS)/ff_1v98_85C_temp_85/psrr_curve.txt \
	  --wake tt_1v80_27C=$(WAKE_RUNS)/tt_1v80_27C/wake_wave.txt

# Each block's shortest bench at the crossings, outside CI; the table is kept with the run's log line
crossings: seq gds extract
	mkdir -p build
	$(SIGNOFF) run signoff/crossings/crossings.toml > build/crossings.log 2>&1; \
	  { echo "# Crossings"; echo; \
	    echo "Generated by \`make crossings\` (signoff run signoff/crossings/crossings.toml) on $$(date -u +%Y-%m-%d)."; \
	    echo "Its verdict: $$(tail -1 build/crossings.log)"; echo; \
	    cat build/signoff/crossings/spec/table.md; } > doc/crossings.md

# Echo bench at the slow corner with bursts up to the quoted linear range, outside CI
linear-range: seq gds extract
	mkdir -p build
	$(SIGNOFF) sim signoff/bocrx.toml echo --corner ss_1v62_m40C --at burst_amp=5m,20m,40m,50m,60m,80m > build/linear_range.log 2>&1
	{ echo "# Linear input range"; echo; \
	  echo "Generated by \`make linear-range\` (echo bench at ss_1v62_m40C) on $$(date -u +%Y-%m-%d)."; echo; \
	  echo "| Burst amplitude | Gain (dB) | Output peak to peak (V) |"; echo "|---|---|---|"; \
	  grep -E "^echo ss_1v62_m40C burst_amp=" build/linear_range.log | \
	    sed -E 's/^echo ss_1v62_m40C burst_amp=([^:]+):.*burst_out_pp=([^,]+),.*gain_db=([^,]+),.*/| \1 | \3 | \2 |/'; \
	} > doc/linear_range.md

clean:
	rm -rf build

# Echo bench at the slow corner with 8-cycle bursts beyond the linear range, outside CI: recovery table
# The gain rows miss on purpose at these amplitudes, so the run's status is not the test: every
# amplitude must print its recovery.
overload: seq gds extract
	mkdir -p build
	-$(SIGNOFF) sim -j 4 signoff/bocrx.toml echo --corner ss_1v62_m40C --at burst_amp=0.1,0.3,0.5,1.0 --at burst_cycles=8 --at echo_stop=24u > build/overload.log 2>&1
	test "$$(grep -c 'recovery_us=' build/overload.log)" -eq 4 || { tail -5 build/overload.log; exit 1; }
	{ echo "# Overload recovery"; echo; \
	  echo "Generated by \`make overload\` (echo bench at ss_1v62_m40C, 8-cycle 4 MHz bursts from 7.5 us, run to 24 us) on $$(date -u +%Y-%m-%d)."; \
	  echo "Recovery is the time from the burst's end until out stays within 10 mV of its final level; the offset after is out's final level less vref, at the end of the run."; echo; \
	  echo "| Burst amplitude | Recovery (us) | Offset after (mV) |"; echo "|---|---|---|"; \
	  grep -E "^echo ss_1v62_m40C burst_amp=" build/overload.log | \
	    sed -E 's/^echo ss_1v62_m40C burst_amp=([^ ,:]+).*recovery_us=([^,]+),.*offset_after_mv=([^,]+).*/| \1 | \2 | \3 |/'; \
	} > doc/overload.md

# Long records on the model at the three corners, outside CI; parameters from the model bench's block runs
RECORD_CORNERS := tt_1v80_27C ss_1v62_m40C ff_1v98_85C
comma := ,
empty :=
space := $(empty) $(empty)
model-records: seq gds extract
	$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	mkdir -p build/records
	$(SIGNOFF) sim signoff/bocrx.toml model --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) > build/records/sim.log 2>&1 || { tail -5 build/records/sim.log; exit 1; }
	@for corner in $(RECORD_CORNERS); do \
	  run=build/signoff/bocrx.sim.model/spec/model/$$corner; \
	  cp $$run/params.txt build/records/params_$$corner.txt && cp $$run/fe_noise.txt build/records/fe_noise_$$corner.txt && \
	    cp $$run/command.log build/records/figures_$$corner.txt || exit 1; \
	done
	$(PYTHON) scripts/model_records.py --records build/records --corners $(RECORD_CORNERS)

# Datasheet tables from the last signoff run of signoff/bocrx.toml; RUN names that run in the text
RUN ?= the last signoff run of signoff/bocrx.toml in build/signoff/bocrx
datasheet-values:
	$(PYTHON) scripts/datasheet_values.py build/signoff/bocrx/spec doc/characteristics.rst "$(RUN)"
