PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/agoram.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout picture test clean

all: build
	signoff sim $(CONFIG) macro --corner tt

build: build/cosim/agoram_sequencer.vvp cells/agoram.sp benches/macro.sp benches/wakeup.sp layout

layout: build/layout/agoram_column.gds

build/cosim/agoram_sequencer.vvp: rtl/agoram_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

cells/agoram.sp: scripts/gen_top.py
	$(PYTHON) $< $@

benches/macro.sp: scripts/gen_macro_bench.py
	$(PYTHON) $< $@

benches/wakeup.sp: scripts/gen_wakeup_bench.py
	$(PYTHON) $< $@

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
