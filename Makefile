PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := csa krummenacher shaper discriminator injection_dac bias frontend
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist layout rtl test signoff check channel r2-segments cpu-slice crossings noise-budget krummenacher-currents clean

all: netlist layout rtl

# SCHEMATICS
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# The drawn core holds the csa and krummenacher symbols, and LVS needs its top level as a .subckt.
build/xschem/xschemrc: Makefile
	@mkdir -p build/xschem
	printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s\nset top_is_subckt 1\n' $(XSCHEMRC) $(CURDIR)/xschem > $@

build/xschem/frontend.spice: xschem/frontend.sch xschem/frontend.sym xschem/csa.sch xschem/csa.sym \
		xschem/krummenacher.sch xschem/krummenacher.sym build/xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile build/xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N frontend.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/frontend.gds

build/layout/frontend.gds: layout/frontend.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@

doc/frontend_layout.png: build/layout/frontend.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

# SEQUENCER
rtl: build/rtl/test_sequencer.vvp

build/rtl/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGN-OFF
signoff: netlist layout rtl
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB
channel: netlist layout rtl
	signoff sim signoff/channel.toml channel --corner typical

# RECORDED RUNS
# R2 in 16 segments against the 8 of the shaper, gain at typical. Writes runs/r2_segments/result.txt.
build/variants/shaper_r2x16.spice: build/xschem/shaper.spice tools/split_resistors.py
	@mkdir -p build/variants
	$(PYTHON) tools/split_resistors.py $< --pattern 'XR2S[0-9]+' --pieces 2 --output $@

r2-segments: netlist layout build/variants/shaper_r2x16.spice
	@{ echo "Made by make r2-segments: linearity at typical with R2 in 8 and in 16 segments."; \
	  echo "== 8 segments (signoff/channel.toml)"; signoff sim signoff/channel.toml linearity --corner typical && \
	  echo "== 16 segments (runs/r2_segments/channel_r2x16.toml)"; signoff sim runs/r2_segments/channel_r2x16.toml linearity --corner typical; \
	} > runs/r2_segments/result.txt 2>&1; status=$$?; cat runs/r2_segments/result.txt; exit $$status

# CPU time of the first 2 us of the channel bench at the slow corner. Writes runs/cpu_slice/result.txt.
build/variants/channel_slice.sp: bench/channel.sp
	@mkdir -p build/variants
	sed -e '/^\.control/,$$d' -e 's|^\.include cosim|.include bench/cosim|' $< > $@
	printf '.control\ntran 1n 2u\nmeas tran shout_mean avg v(shout) from=0 to=2u\n.endc\n.end\n' >> $@

cpu-slice: netlist layout rtl build/variants/channel_slice.sp
	@{ echo "Made by make cpu-slice: the first 2 us of the channel bench at the slow corner, one thread."; \
	  /usr/bin/time -f "cpu_seconds = %U" signoff sim runs/cpu_slice/channel_slice.toml slice --corner slow; \
	} > runs/cpu_slice/result.txt 2>&1; status=$$?; cat runs/cpu_slice/result.txt; exit $$status

# Shortest bench of each block at slow_cold and at the crossings of the specification's ranges, nominal runs.
# Writes runs/crossings/result.txt. A missed row is recorded there; a run that gives no figures fails the target.
CROSSING_CORNERS := slow_cold fast_hot_low slow_rc_low fast_rc_high
CROSSING_BENCHES := stability baseline compensation noise linearity injection startup psrr
DISCRIMINATOR_BENCH = $(shell $(PYTHON) -c 'import tomllib; config = tomllib.load(open("signoff/channel.toml", "rb")); print(*(bench["name"] for bench in config.get("bench", []) if bench.get("deck") == "bench/discriminator.sp"))')
NO_FIGURES := not measured|runs failed|; see |=none|no line .name = number. was printed|^SIGNOFF ERROR|Traceback

crossings: netlist layout rtl
	@rm -rf build/crossings && mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  echo "== $$corner"; \
	  /usr/bin/time -a -o build/crossings/times.txt -f "$$corner: cpu_seconds = %U, wall_seconds = %e" \
	    signoff sim runs/crossings/crossings.toml $(CROSSING_BENCHES) $(DISCRIMINATOR_BENCH) \
	    --corner $$corner --samples 0 -j 3 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  code=$$?; \
	  if [ $$code -gt 1 ] || { [ $$code -eq 1 ] && ! grep -q '^row .*, missed' build/crossings/$$corner.log; } \
	    || grep -Eq "$(NO_FIGURES)" build/crossings/$$corner.log; then status=1; fi; \
	done; \
	extracted=$$(sed -n 's/^\* \(.*\), extracted by .*/\1/p' build/crossings/*/spec/*/*/cells.spice | sort -u | paste -sd ' '); \
	{ echo "Made by make crossings, on the schematic netlists of every cell$${extracted:+ but the extracted $$extracted}."; \
	  echo "Corners: slow_cold from signoff/channel.limits.toml, the rest from runs/crossings/crossings.toml."; \
	  for corner in $(CROSSING_CORNERS); do echo "== $$corner"; cat build/crossings/$$corner.log; done; \
	  echo "== Operating points found only by the transient fallback"; \
	  grep -l 'Transient op' build/crossings/*/spec/*/*/run.log || echo "none"; \
	  echo "== CPU and wall time, three concurrent ngspice runs"; grep -v '^Command exited' build/crossings/times.txt; \
	} > runs/crossings/result.txt; \
	cat runs/crossings/result.txt; exit $$status

# Shares of the output noise by device at typical and slow, on the schematics. Writes runs/noise_budget/result.txt.
build/variants/noise_budget.sp: bench/noise.sp
	@mkdir -p build/variants
	sed -e 's|^\.include idle.spice$$|.include bench/idle.spice\n.nodeset v(xchannel.xfront.xkrum.c)=0.475|' \
	  -e 's|^setplot noise2$$|setplot noise2\nprint all > budget.txt|' $< > $@

noise-budget: netlist rtl build/variants/noise_budget.sp
	@{ echo "Made by make noise-budget: the noise bench on the schematic netlists, integrated noise by device."; \
	  for corner in typical slow; do \
	    signoff sim runs/noise_budget/noise_budget.toml noise_budget --corner $$corner --schematic \
	      > build/noise_budget.log 2>&1; cat build/noise_budget.log; \
	    grep -q "share_pct_" build/noise_budget.log || exit 1; \
	    cat build/signoff/noise_budget.sim.noise_budget/spec/noise_budget/$$corner/post.log; \
	  done; \
	} > runs/noise_budget/result.txt 2>&1; status=$$?; cat runs/noise_budget/result.txt; exit $$status

# Currents of MKa, MKb and MKc against leakage at 70 C, on the schematics. Writes runs/krummenacher_currents/result.txt.
krummenacher-currents: netlist rtl
	@{ echo "Made by make krummenacher-currents: device currents of the Krummenacher network on the schematic netlists."; \
	  for corner in typical slow fast slow_cold; do \
	    signoff sim runs/krummenacher_currents/krummenacher_currents.toml krummenacher_currents --corner $$corner --schematic \
	      > build/krummenacher_currents.log 2>&1; cat build/krummenacher_currents.log; \
	    grep -q "imbalance_5n_na=" build/krummenacher_currents.log || exit 1; \
	  done; \
	} > runs/krummenacher_currents/result.txt 2>&1; status=$$?; cat runs/krummenacher_currents/result.txt; exit $$status

clean:
	rm -rf build
