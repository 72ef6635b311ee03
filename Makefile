TERBIK := bin/terbik
export PDK_ROOT ?= /opt/pdk

.PHONY: all build size netlists layouts check-ring signoff test process characterise stretch clean

all: build signoff

build: netlists layouts

size:
	$(TERBIK) size

netlists: size
	$(TERBIK) schematic

layouts: size
	$(TERBIK) layout

# every isolated P-well of the built sensor inside an unbroken N-well ring
check-ring: layouts
	python3 checks/ring.py build/gds/bbics.gds

signoff:
	signoff run signoff/bbics.toml

test: netlists layouts
	tests/run

# thresholds over corners, substrate resistor and pulse length, the box's
# capacitance and the peak well voltages, on the extracted sensor, into
# doc/characterisation.rst and doc/bbics_thresholds.png; outside CI, and
# needs gnuplot
characterise: layouts
	$(TERBIK) characterise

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

# one-off device extraction behind design/process.tcl
process:
	$(TERBIK) process

clean:
	rm -rf build
