# dovik build, characterisation, library copy and tests

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
VIEWS := cdl mag lef verilog liberty

# Keep pip's cache inside the clone, so an empty HOME works.
export PIP_CACHE_DIR := $(CURDIR)/$(VENV)/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export OMP_NUM_THREADS := 1

.PHONY: all .venv views extract extract-kit characterise liberty verilog build stepcap report study margins datasheet \
        synth pnr gds sta block block-kit block-report lib tune tune-margin adopt tuning-report test clean

all: lib

.venv: $(INSTALLED)

$(INSTALLED): pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -c constraints.txt -e .
	touch $@

# layout, LEF, .mag and CDL
views: $(INSTALLED)
	$(PYTHON) -m dovik.build

extract: views
	signoff extract signoff/dovik.toml

# the kit's nearest cells, extracted from the kit's own layout for the datasheet
KIT_CELLS := $(addprefix sky130_fd_sc_hd__,inv_1 nand2_1 nor2_1 a21oi_1 o21ai_1 nand3_1 nor3_1 a22oi_1 o22ai_1 inv_4 \
             buf_2)

extract-kit: $(INSTALLED)
	signoff extract signoff/dovik.toml $(KIT_CELLS)

# one ngspice session per Liberty corner, side by side
characterise: extract
	$(PYTHON) -m dovik.characterisation.characterise

liberty: characterise
	$(PYTHON) -m dovik.characterisation.select

verilog: liberty
	$(PYTHON) -m dovik.views.verilog

build: verilog

# the step cap against a run at half of it, over the whole table of one cell of each kind
stepcap: extract
	$(PYTHON) -m dovik.characterisation.stepcap --doc doc/step_cap.md

# the Sklansky adder block: mapped onto our cells, placed and routed on dovik_12t, written as GDS and timed
BLOCK_RUN := build/runs/pnr

synth: verilog
	mkdir -p build/block
	yosys -q -l build/block/synth.log -s block/synth.ys
	$(PYTHON) -m dovik.block.check build/block/dovik_block.v

pnr: synth
	mkdir -p build/block $(BLOCK_RUN)
	for step in floorplan place route; do \
	    openroad -no_init -exit -log $(BLOCK_RUN)/$$step.log block/pnr/$$step.tcl || exit 1; \
	done

gds: pnr
	$(PYTHON) block/gds.py

sta: pnr
	sta -no_init -exit block/sta.tcl
	$(PYTHON) -m dovik.block.timing tt ss

block: gds sta

# the same adder on the kit's cells, through the OpenROAD flow scripts on sky130hd; the flow runs
# in a folder of its own, so nothing is written into $(FLOW_HOME)
KIT_RUN := build/runs/block_kit

block-kit:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(KIT_RUN) && mkdir -p $(KIT_RUN)
	$(MAKE) -C $(KIT_RUN) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/kit/config.mk \
	    WORK_HOME=$(CURDIR)/$(KIT_RUN) finish

block-report: block block-kit
	$(PYTHON) -m dovik.block.report

# the reference study's gate figures and the noise margins, for our cells and the kit's
study: extract extract-kit
	$(PYTHON) -m dovik.study.testbed

margins: extract extract-kit
	$(PYTHON) -m dovik.study.margins sweep

datasheet: study margins liberty
	$(PYTHON) -m dovik.study.datasheet

# width tuning of one cell (make tune CELL=inv_1), written under build/tuning; make adopt CELL=inv_1 copies the
# finished run into tuning/, which the build reads. Not part of make test, whose chosen-point rebuilds check the
# adopted logs.
TUNE_OUT := build/tuning
TUNE_LIMIT := 96
TUNE_SEED := 1
TUNE_WORKERS := 2
TUNE_BATCH := 8

tune: $(INSTALLED)
	@test -n "$(CELL)" || { echo "name the cell: make tune CELL=inv_1"; exit 1; }
	$(PYTHON) -m dovik.tuning $(CELL) --limit $(TUNE_LIMIT) --seed $(TUNE_SEED) --workers $(TUNE_WORKERS) \
	    --batch $(TUNE_BATCH) --log $(TUNE_OUT)/$(CELL).jsonl --widths $(TUNE_OUT)

# the same search held to the 60 mV stretch goal at every corner, with the delay cap set aside; its log
# is kept beside the cell's own and no widths are written
tune-margin: $(INSTALLED)
	@test -n "$(CELL)" || { echo "name the cell: make tune-margin CELL=inv_1"; exit 1; }
	$(PYTHON) -m dovik.tuning $(CELL) --limit $(TUNE_LIMIT) --seed $(TUNE_SEED) --workers $(TUNE_WORKERS) \
	    --margin-floor 60 --no-delay-cap --log $(TUNE_OUT)/$(CELL).margin60.jsonl --widths ''

# make adopt CELL=inv_1 takes build/tuning/inv_1.jsonl and writes tuning/inv_1.jsonl and .toml;
# make adopt CELL=inv_1 RUN=margin60 takes the 60 mV run's log alone
adopt: $(INSTALLED)
	@test -n "$(CELL)" || { echo "name the cell: make adopt CELL=inv_1"; exit 1; }
	$(PYTHON) -m dovik.tuning.adopt $(TUNE_OUT)/$(CELL)$(if $(RUN),.$(RUN)).jsonl

tuning-report: $(INSTALLED)
	$(PYTHON) -m dovik.tuning.report

report: $(INSTALLED)
	$(PYTHON) -m dovik.characterisation.report

lib: build datasheet block-report tuning-report
	for view in $(VIEWS); do \
	    rm -rf lib/$$view && mkdir -p lib/$$view && cp build/$$view/* lib/$$view/ || exit 1; \
	done
	$(PYTHON) -m dovik.characterisation.report

# Everything is built first, so that the tests that read build/ see every view and figure. pytest runs on one
# core for most of its time, so signoff runs beside it; pytest's report is printed once both have ended.
test: build study margins block
	@mkdir -p build/logs
	@$(PYTHON) -m pytest > build/logs/pytest.txt 2>&1 & tests=$$!; \
	signoff run signoff/dovik.toml; verdict=$$?; \
	wait $$tests; status=$$?; \
	echo "---- pytest ----"; cat build/logs/pytest.txt; \
	[ $$status -eq 0 ] && [ $$verdict -eq 0 ]

clean:
	rm -rf build $(VENV) *.egg-info .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
