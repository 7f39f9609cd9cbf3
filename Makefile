PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR ?= /tmp

CELLS := csa krummenacher shaper discriminator injection_dac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist check clean

all: netlist

# SCHEMATICS
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build
