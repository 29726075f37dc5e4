CONFIG ?= signoff/qosc.toml
BENCH ?= run8
CORNER ?= tt

.PHONY: all build test bench main signoff pending clean

all: build test

build: build/rtl/qosc_seq.vvp

build/rtl/qosc_seq.vvp: rtl/qosc_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: build
	tclsh tests/run.tcl

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: build
	signoff sim $(CONFIG) run8 --corner tt

signoff: build
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
