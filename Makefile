TERBIK := bin/terbik
export PDK_ROOT ?= /opt/pdk

.PHONY: all build size netlists layouts signoff test process clean

all: build signoff

build: netlists layouts

size:
	$(TERBIK) size

netlists: size
	$(TERBIK) schematic

layouts: size
	$(TERBIK) layout

signoff:
	signoff run signoff/bbics.toml

test: netlists
	tests/run

# one-off device extraction behind design/process.tcl
process:
	$(TERBIK) process

clean:
	rm -rf build
