SHELL := /bin/bash
TERBIK := bin/terbik
export PDK_ROOT ?= /opt/pdk

# the project's own Python, for checks/ and tests/python
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all build config size netlists layouts venv check-region signoff test process characterise headroom stretch map crossings readpath block block-run-name lab-block clean

all: build signoff

build: config netlists layouts

# signoff/regions.toml from the region files in regions/, before any
# extraction, because signoff extracts only the cells it lists
config:
	$(TERBIK) config

size:
	$(TERBIK) size

netlists: size config
	$(TERBIK) schematic

layouts: size
	$(TERBIK) layout

# made once; the stamp is written only after every package is in
venv: $(VENV)/.stamp
$(VENV)/.stamp:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout
	touch $@

# the region check on the built sensor, regions and blocks: every isolated
# P-well inside an unbroken N-well ring, and no tap inside a box on VSS or VDD
REGION_CELLS := bbics guard8 bbics_guard8 guard32 bbics_guard32
check-region: layouts venv
	for cell in $(REGION_CELLS); do \
		$(PYTHON) checks/ring.py build/gds/$$cell.gds && \
		$(PYTHON) checks/taps.py build/gds/$$cell.gds || exit 1; \
	done

# the faults ring_gap and vss_tap_in_guard run the checks with the venv's Python;
# the read path runs even where the sensor fails, and either fails the target
signoff: venv
	status=0; \
		signoff run signoff/bbics.toml || status=1; \
		signoff run signoff/readpath.toml || status=1; \
		exit $$status

test: netlists layouts venv
	tests/run

# thresholds over corners, substrate resistor and pulse length, the box's
# capacitance and the peak well voltages, on the extracted sensor, into
# doc/characterisation.rst and doc/bbics_thresholds.png; outside CI, and
# needs gnuplot
characterise: layouts
	$(TERBIK) characterise

# each block's shortest bench at every corner of the specification and at
# the crossings of its ranges, on the extracted layouts, with both
# thresholds bisected at each, into doc/crossings.rst, doc/crossings.tsv
# and doc/crossings_thresholds.png; outside CI, needs gnuplot
crossings: build
	$(TERBIK) crossings --doc doc

# the read devices of rdsense from the hand model, refined by bisection of
# the bit resistance on the schematic at tt and trimmed on the extracted
# layout, into design/rdsense.tcl
readpath:
	$(TERBIK) readpath

# the laser map over bbics_guard8: every spot of the full grid at 1, 3 and
# 10 times the map strength, each compared with its bisected threshold,
# into doc/laser_map.rst and doc/laser_map.png; outside CI, needs gnuplot
map: layouts
	$(TERBIK) map --doc doc

# junction current against the threshold at every corner and the well
# capacitance against pulse_block, on the extracted bbics_guard8, into
# doc/bbics_guard8_headroom.rst (runs signoff sim for the bench)
headroom: layouts
	$(TERBIK) headroom

# the stretch sizing near 35 uA, on the schematic netlist, into doc/stretch.rst
STRETCH := build/stretch
stretch:
	rm -rf $(STRETCH) && mkdir -p $(STRETCH)/design
	cp design/process.tcl design/boxes.tcl $(STRETCH)/design/
	$(TERBIK) size --target 35 --design $(STRETCH)/design --work $(STRETCH)/work
	$(TERBIK) schematic --design $(STRETCH)/design/bbics.tcl --sheets $(STRETCH)/xschem \
		--netlists $(STRETCH)/netlist --benches $(STRETCH)/benches
	$(TERBIK) characterise --netlist $(STRETCH)/netlist/bbics.spice --design $(STRETCH)/design/bbics.tcl \
		--only corners --name stretch --work $(STRETCH)/characterise

# The weekly flow for one guarded region: its layout and netlist, its well
# loads, a sensor sized for them, the block drawn and checked, the whole
# sign-off, and the block's datasheet doc/bbics_$(REGION).rst. It ends with
# the verdict of signoff run and its status.
REGION ?= guard8
BLOCK_LOG := build/block/$(REGION)
ifdef REGION_FILE
block: lab-block
else
block: block-run-name venv
	$(TERBIK) schematic
	$(TERBIK) layout --cells $(REGION)
	$(TERBIK) region $(REGION)
	$(TERBIK) size --region $(REGION)
	$(TERBIK) layout
	# the benches take the boxes that this layout run has just drawn
	$(TERBIK) schematic
	{ $(PYTHON) checks/ring.py build/gds/bbics_$(REGION).gds && \
		$(PYTHON) checks/taps.py build/gds/bbics_$(REGION).gds; } > $(BLOCK_LOG)/region_check.txt 2>&1; \
		status=$$?; cat $(BLOCK_LOG)/region_check.txt; exit $$status
	$(TERBIK) headroom --region $(REGION)
	set -o pipefail; \
		run=$$(cat $(BLOCK_LOG)/run_name.txt) || exit 1; \
		signoff run signoff/bbics.toml 2>&1 | tee $(BLOCK_LOG)/signoff.log; \
		status=$$?; \
		$(TERBIK) datasheet $(REGION) --region-check $(BLOCK_LOG)/region_check.txt \
			--signoff-run "$$run" || status=1; \
		tail -n 1 $(BLOCK_LOG)/signoff.log; exit $$status
endif

# A lab's region from a file outside the repository: the same flow, with
# everything it writes under build/block/NAME, where NAME is the file's
# name, and its own configuration there. No committed file changes. The
# configuration keeps guard8 beside the lab's region, because the locked
# block rows and the map read bbics_guard8.
LAB_NAME := $(basename $(notdir $(REGION_FILE)))
LAB := build/block/$(LAB_NAME)
LAB_DESIGN := $(LAB)/design
LAB_FILES := --design $(LAB_DESIGN)/bbics.tcl --boxes $(LAB_DESIGN)/boxes.tcl
# named bbics in its own folder, so that the pending rows of bbics cover
# it, and run as the variant bbics-NAME
LAB_CONFIG := $(LAB)/bbics.toml
lab-block: venv
	test -f "$(REGION_FILE)" || { echo "REGION_FILE '$(REGION_FILE)' not found"; exit 1; }
	rm -rf $(LAB) && mkdir -p $(LAB_DESIGN)
	$(TERBIK) run-name > $(LAB)/run_name.txt
	cp design/*.tcl $(LAB_DESIGN)/
	export TERBIK_REGION_FILE=$(abspath $(REGION_FILE)); set -e; \
		$(TERBIK) config --regions guard8,$(LAB_NAME) --benches $(LAB)/benches --out $(LAB)/regions.toml \
			--configuration $(LAB_CONFIG) --name bbics-$(LAB_NAME); \
		$(TERBIK) schematic $(LAB_FILES) --sheets $(LAB)/xschem --benches $(LAB)/benches; \
		$(TERBIK) layout $(LAB_FILES) --cells $(LAB_NAME) --scripts $(LAB)/layout; \
		$(TERBIK) region $(LAB_NAME) --config $(LAB_CONFIG) --design $(LAB_DESIGN)/bbics.tcl \
			--boxes $(LAB_DESIGN)/boxes.tcl --process $(LAB_DESIGN)/process.tcl --out $(LAB_DESIGN)/regions \
			--work $(LAB)/region; \
		$(TERBIK) size --region $(LAB_NAME) --design $(LAB_DESIGN) --work $(LAB)/size; \
		$(TERBIK) layout $(LAB_FILES) --cells bbics_$(LAB_NAME) --scripts $(LAB)/layout; \
		$(TERBIK) schematic $(LAB_FILES) --sheets $(LAB)/xschem --benches $(LAB)/benches
	{ $(PYTHON) checks/ring.py build/gds/bbics_$(LAB_NAME).gds && \
		$(PYTHON) checks/taps.py build/gds/bbics_$(LAB_NAME).gds; } > $(LAB)/region_check.txt 2>&1; \
		status=$$?; cat $(LAB)/region_check.txt; exit $$status
	export TERBIK_REGION_FILE=$(abspath $(REGION_FILE)); \
		$(TERBIK) headroom --region $(LAB_NAME) --config $(LAB_CONFIG) --design $(LAB_DESIGN)/bbics_$(LAB_NAME).tcl \
			--boxes $(LAB_DESIGN)/boxes.tcl --process $(LAB_DESIGN)/process.tcl \
			--out $(LAB)/bbics_$(LAB_NAME)_headroom.rst --work $(LAB)/headroom
	set -o pipefail; export TERBIK_REGION_FILE=$(abspath $(REGION_FILE)); \
		run=$$(cat $(LAB)/run_name.txt) || exit 1; \
		signoff run $(LAB_CONFIG) 2>&1 | tee $(LAB)/signoff.log; \
		status=$$?; \
		$(TERBIK) datasheet $(LAB_NAME) --region-check $(LAB)/region_check.txt --signoff-run "$$run" \
			--signoff build/signoff/bbics-$(LAB_NAME) --designs $(LAB_DESIGN) --config $(LAB_CONFIG) \
			--headroom $(LAB)/bbics_$(LAB_NAME)_headroom.rst --out $(LAB)/bbics_$(LAB_NAME).rst \
			--work $(LAB)/datasheet || status=1; \
		tail -n 1 $(LAB)/signoff.log; exit $$status

# The name of the block's run, taken from the tree before the flow rewrites
# any committed file, and read back when it signs off.
block-run-name:
	mkdir -p $(BLOCK_LOG)
	$(TERBIK) run-name > $(BLOCK_LOG)/run_name.txt

# one-off device extraction behind design/process.tcl
process:
	$(TERBIK) process

clean:
	rm -rf build
