PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/agoram.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout kit-rules picture macro sequencer sequencer-tb sequencer-flow reset-write hold-sweep sleep-leakage \
        crossings model-sweeps vssa-settling drawn-sa-offset wakeup-trace datasheet plots test clean

all: build
	@echo "Running the whole macro for eight cycles at tt (benches/macro_short.sp, about 2.5 CPU minutes, 2.8 GB)."
	@echo "The full checkerboard with power-down is 'make macro' (about 18 CPU minutes); 'make test' is all of CI."
	@start=$$(date +%s); signoff sim $(CONFIG) macro_short --corner tt; status=$$?; \
	echo "macro_short took $$(( $$(date +%s) - start )) s"; exit $$status

build: build/python-packages build/cosim/agoram_sequencer.vvp build/sequencer/agoram_sequencer.sp cells/agoram.sp benches/macro.sp \
       benches/macro_short.sp benches/wakeup.sp benches/reset_write.sp benches/sleep_leakage.sp benches/hold_margin.sp \
       benches/vssa_settle.sp benches/wakeup_trace.sp layout

LEAVES := agoram_row_decoder agoram_control agoram_io agoram_power

LAYOUTS := build/layout/agoram_column.gds $(LEAVES:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/cosim/agoram_sequencer.vvp: rtl/agoram_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The macro benches take the routed netlist rather than the synthesised one, so that they carry the
# clock tree and the hold and port buffers that the layout holds (about 1 CPU minute).
SEQUENCER_RESULTS := build/sequencer_flow/results/sky130hd/agoram_sequencer/base

build/sequencer/agoram_sequencer.sp: rtl/agoram_sequencer.sv flow/config.mk flow/agoram_sequencer.sdc flow/report_slack.tcl \
                                     scripts/sequencer_flow.py scripts/gen_sequencer_gates.py
	$(PYTHON) scripts/sequencer_flow.py --work build/sequencer_flow
	$(PYTHON) scripts/gen_sequencer_gates.py $(SEQUENCER_RESULTS)/6_final.v $@ --spef $(SEQUENCER_RESULTS)/6_final.spef

cells/agoram.sp: scripts/gen_top.py
	$(PYTHON) $< $@

benches/macro.sp: scripts/gen_macro_bench.py scripts/benchgen.py
	$(PYTHON) $< $@

benches/macro_short.sp: scripts/gen_short_bench.py scripts/benchgen.py
	$(PYTHON) $< $@

benches/wakeup.sp: scripts/gen_wakeup_bench.py scripts/benchgen.py
	$(PYTHON) $< $@

benches/reset_write.sp: scripts/gen_reset_bench.py scripts/benchgen.py
	$(PYTHON) $< $@

benches/sleep_leakage.sp: scripts/gen_sleep_bench.py scripts/benchgen.py cells/agoram.sp
	$(PYTHON) $< $@

benches/hold_margin.sp: scripts/gen_hold_bench.py scripts/benchgen.py cells/agoram.sp
	$(PYTHON) $< $@

benches/vssa_settle.sp: scripts/gen_settle_bench.py scripts/gen_hold_bench.py scripts/gen_sleep_bench.py cells/agoram.sp
	$(PYTHON) $< $@

benches/wakeup_trace.sp: scripts/gen_wakeup_trace.py scripts/gen_wakeup_bench.py scripts/benchgen.py
	$(PYTHON) $< $@

macro: build
	@echo "Running the macro bench at tt: 64 accesses, power-down and wake (about 18 CPU minutes, 2.8 GB)."
	@start=$$(date +%s); signoff sim $(CONFIG) macro --corner tt; status=$$?; \
	echo "macro took $$(( $$(date +%s) - start )) s"; exit $$status

# the sequencer's Icarus benches, as the command bench runs them
sequencer-tb:
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/agoram_sequencer_tb.vvp tb/agoram_sequencer_tb.sv rtl/agoram_sequencer.sv
	iverilog -g2012 -o build/tb/agoram_sequencer_reset_tb.vvp tb/agoram_sequencer_reset_tb.sv rtl/agoram_sequencer.sv
	vvp -n build/tb/agoram_sequencer_tb.vvp
	vvp -n build/tb/agoram_sequencer_reset_tb.vvp

sequencer:
	signoff sim $(CONFIG) sequencer

sequencer-flow:
	signoff sim $(CONFIG) sequencer_flow

# recorded runs, not part of CI
reset-write: build
	@echo "Running RST_N during a write at ff_hot, then all 16 words read back (about 12 CPU minutes, 2.7 GB)."
	signoff sim $(CONFIG) reset_write --corner ff_hot --out build/recorded/reset_write

hold-sweep: build
	@echo "Running the input-hold sweep at ss_cold and ff_hot, launch 0.3 to 0.5 ns, drawn blocks extracted (about 7 CPU minutes on 3 cores)."
	$(PYTHON) scripts/hold_sweep.py -j 3 --run $(RUN)

drawn-sa-offset: build
	@echo "Running the drawn sense amplifier's offset, 30 samples at each of the five corners (about 13 CPU minutes)."
	signoff sim -j 2 signoff/column.toml sa_offset_drawn --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --out build/recorded/sa_offset_drawn

sleep-leakage: build
	@echo "Running the sleep-state leakage split at five corners and fs at 85 C (about 10 CPU minutes at tt, 13 at fs_cold and 77 at ss_cold, 2.5 GB a run, 2 at once)."
	$(PYTHON) scripts/sleep_table.py -j 2

crossings: build
	@echo "Running each block's shortest bench at the corner crossings (about 3 CPU hours, 6 runs at once)."
	$(PYTHON) scripts/crossings.py -j 6

model-sweeps: build build/plot-packages
	@echo "Running the model over supply and temperature, and once with the column at tt (about 30 CPU minutes, 2 runs at once)."
	$(PYTHON) model/sweeps.py -j 2

# datasheet: its plots and the table of figures, from recorded runs and a sign-off run (RUN names it)
RUN ?= $(shell git rev-parse --short HEAD)
SIGNOFF_DIR ?= build/signoff
SETTLE_CORNERS := tt ff_hot ss_cold

vssa-settling: build build/plot-packages
	@echo "Running VSSA from ground to its sleep level, power block and array, 10 ms at $(SETTLE_CORNERS) and fs at 85 C (about 17 CPU minutes, 1.9 GB a run, 2 at once)."
	printf '%s\n' $(SETTLE_CORNERS) | xargs -P 2 -I{} signoff sim $(CONFIG) vssa_settle --corner {} --out build/recorded/vssa_settle_{}
	signoff sim $(CONFIG) vssa_settle --corner fs_cold --at temp=85 --out build/recorded/vssa_settle_fs_85
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) settling doc/plots/vssa_settling.png \
	  $(foreach corner,$(SETTLE_CORNERS),build/recorded/vssa_settle_$(corner)/spec/vssa_settle/$(corner)) \
	  build/recorded/vssa_settle_fs_85/spec/vssa_settle/fs_cold_temp_85.0

# numpy and scipy for the model and the bench scripts, pytest for the tests
build/python-packages: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $<
	mkdir -p $(@D) && touch $@

# matplotlib draws the plots only, so CI does not install it
build/plot-packages: doc/requirements.txt
	$(PYTHON) -m pip install -q -r $<
	mkdir -p $(@D) && touch $@

wakeup-trace: build build/plot-packages
	@echo "Running the wakeup bench at tt with its first wake written out (about 3 CPU minutes, 2.7 GB)."
	signoff sim $(CONFIG) wakeup_trace --corner tt --out build/recorded/wakeup_trace
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) wakeup build/recorded/wakeup_trace/spec/wakeup_trace/tt doc/plots/wakeup.png

# from the sign-off run in $(SIGNOFF_DIR), after make test or CI
datasheet:
	$(PYTHON) scripts/datasheet_table.py $(RUN) --table $(CONFIG) $(SIGNOFF_DIR)/agoram/spec/values.csv \
	  --table signoff/column.toml $(SIGNOFF_DIR)/column/spec/values.csv \
	  $(foreach leaf,row_decoder control io power,--table signoff/$(leaf).toml $(SIGNOFF_DIR)/$(leaf)/spec/values.csv)

plots: build/plot-packages doc/plots/timing.png
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) read-butterfly $(SIGNOFF_DIR)/agoram/spec/cell_snm doc/plots/read_butterfly.png
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) hold-butterfly $(SIGNOFF_DIR)/agoram/spec/hold_margin doc/plots/hold_butterfly.png

doc/plots/timing.png: scripts/timing_diagram.py build/plot-packages
	$(PYTHON) $< $@

# klayout.db is in the EDA Python, not in requirements.txt
build/layout/agoram_column.gds: layout/agoram_column.py layout/drawing.py
	$(PYTHON_EXE) $< $@

# the decoder strip takes its wordline heights from the column script
build/layout/agoram_row_decoder.gds: layout/agoram_row_decoder.py layout/agoram_column.py layout/drawing.py
	$(PYTHON_EXE) $< $@

build/layout/%.gds: layout/%.py layout/drawing.py
	$(PYTHON_EXE) $< $@

# the kit rules that the sign-off deck does not run, on each drawn leaf (tests/test_kit_rules.py
# holds them to layout/known_issues)
kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py $(LAYOUTS)

picture: doc/agoram_column.png doc/agoram_leaves.png

doc/agoram_column.png: layout/render_column.py build/layout/agoram_column.gds
	$(PYTHON_EXE) $^ $@

# the leaves left to right as they stand in the floorplan's strips, the column for scale
SHEET := agoram_power agoram_row_decoder agoram_column agoram_control agoram_io
doc/agoram_leaves.png: layout/render_leaves.py layout/render_column.py $(SHEET:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/render_leaves.py $@ $(SHEET:%=build/layout/%.gds)

# A whole-macro run holds about 3 GB, so signoff starts no more runs at once than the memory holds
# (and no more than the cores).
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemTotal:/ { jobs = int($$2 / (3 * 1024 * 1024)); \
          if (jobs > cores) jobs = cores; print (jobs < 1 ? 1 : jobs) }' /proc/meminfo)

test: build
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests
	@echo "signoff runs $(JOBS) simulations at once, from $$(awk '/^MemTotal:/ {print int($$2 / 1048576)}' /proc/meminfo) GB of memory at 3 GB a whole-macro run"
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "layout/known_issues (kit rules that the sign-off command does not run):"; grep -v '^#' layout/known_issues || echo "(none)"; \
	exit $$status

clean:
	rm -rf build
