PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := csa krummenacher shaper discriminator injection_dac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist rtl test signoff check channel r2-segments cpu-slice clean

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

# RECORDED RUNS
# R2 in 16 segments against the 8 of the shaper, gain at typical. Writes runs/r2_segments/result.txt.
build/variants/shaper_r2x16.spice: build/xschem/shaper.spice tools/split_resistors.py
	@mkdir -p build/variants
	$(PYTHON) tools/split_resistors.py $< --pattern 'XR2S[0-9]+' --pieces 2 --output $@

r2-segments: netlist build/variants/shaper_r2x16.spice
	@{ echo "Made by make r2-segments: linearity at typical with R2 in 8 and in 16 segments."; \
	  echo "== 8 segments (signoff/channel.toml)"; signoff sim signoff/channel.toml linearity --corner typical && \
	  echo "== 16 segments (runs/r2_segments/channel_r2x16.toml)"; signoff sim runs/r2_segments/channel_r2x16.toml linearity --corner typical; \
	} > runs/r2_segments/result.txt 2>&1; status=$$?; cat runs/r2_segments/result.txt; exit $$status

# CPU time of the first 2 us of the channel bench at the slow corner. Writes runs/cpu_slice/result.txt.
build/variants/channel_slice.sp: bench/channel.sp
	@mkdir -p build/variants
	sed -e '/^\.control/,$$d' -e 's|^\.include cosim|.include bench/cosim|' $< > $@
	printf '.control\ntran 1n 2u\nmeas tran shout_mean avg v(shout) from=0 to=2u\n.endc\n.end\n' >> $@

cpu-slice: netlist rtl build/variants/channel_slice.sp
	@{ echo "Made by make cpu-slice: the first 2 us of the channel bench at the slow corner, one thread."; \
	  /usr/bin/time -f "cpu_seconds = %U" signoff sim runs/cpu_slice/channel_slice.toml slice --corner slow; \
	} > runs/cpu_slice/result.txt 2>&1; status=$$?; cat runs/cpu_slice/result.txt; exit $$status

clean:
	rm -rf build
