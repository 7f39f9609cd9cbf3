PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := csa krummenacher shaper discriminator injection_dac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist rtl test signoff check channel clean

all: netlist rtl

# SCHEMATICS
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# SEQUENCER
rtl: build/rtl/test_sequencer.vvp

build/rtl/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGN-OFF
signoff: netlist rtl
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB
channel: netlist rtl
	signoff sim signoff/channel.toml channel --corner typical

clean:
	rm -rf build
