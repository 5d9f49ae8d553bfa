PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/agoram.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout picture macro sequencer sequencer-tb sequencer-flow reset-write hold-sweep sleep-leakage crossings \
        test clean

all: build
	@echo "Running the whole macro for eight cycles at tt (benches/macro_short.sp, about 2 CPU minutes, 2.7 GB)."
	@echo "The full checkerboard with power-down is 'make macro' (about 14 CPU minutes); 'make test' is all of CI."
	@start=$$(date +%s); signoff sim $(CONFIG) macro_short --corner tt; status=$$?; \
	echo "macro_short took $$(( $$(date +%s) - start )) s"; exit $$status

build: build/cosim/agoram_sequencer.vvp build/sequencer/agoram_sequencer.sp cells/agoram.sp benches/macro.sp \
       benches/macro_short.sp benches/wakeup.sp benches/reset_write.sp benches/sleep_leakage.sp benches/hold_margin.sp layout

layout: build/layout/agoram_column.gds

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

macro: build
	@echo "Running the macro bench at tt: 64 accesses, power-down and wake (about 14 CPU minutes, 2.7 GB)."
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
	@echo "Running the input-hold sweep at ss_cold and ff_hot, launch 0.3 to 0.5 ns (about 10 CPU minutes on 3 cores)."
	$(PYTHON) scripts/hold_sweep.py -j 3

sleep-leakage: build
	@echo "Running the sleep-state leakage split at five corners and fs at 85 C (about 5 CPU minutes a corner at tt and far more cold, 2.5 GB a run, 2 at once)."
	$(PYTHON) scripts/sleep_table.py -j 2

crossings: build
	@echo "Running each block's shortest bench at the corner crossings (about 3 CPU hours, 6 runs at once)."
	$(PYTHON) scripts/crossings.py -j 6

# klayout.db is in the EDA Python, not in requirements.txt
build/layout/agoram_column.gds: layout/agoram_column.py
	$(PYTHON_EXE) $< $@

picture: doc/agoram_column.png

doc/agoram_column.png: layout/render_column.py build/layout/agoram_column.gds
	$(PYTHON_EXE) $^ $@

test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
