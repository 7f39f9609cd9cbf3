PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := csa krummenacher shaper discriminator injection_dac bias frontend
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist layout rtl supply test signoff check channel r2-segments cpu-slice crossings noise-budget margins krummenacher-currents \
	logic flow scurve pulses overload enc-cdet dac-codes power-blocks psrr-band plots clean

all: netlist layout rtl supply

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

# LOGIC BENCHES
logic:
	sh tb/run_bench.sh sequencer
	sh tb/run_bench.sh reset

# ROUTED SEQUENCER
# Writes runs/flow/result.txt, whose count-mode power sizes the sequencer's current in the loaded-supply bench.
flow:
	@{ echo "Made by make flow: the sequencer through the stock OpenROAD flow, slack, violations and power."; \
	  flow/run.sh; \
	} > runs/flow/result.txt 2>&1; status=$$?; cat runs/flow/result.txt; exit $$status

# SEQUENCER SWITCHING CURRENT
# The two count-mode sequences of bench/supply_loaded.sp, from START to the clock stopping after START falls.
SEQUENCE_WINDOWS := 0.507u:3.92u,4.207u:7.7u

supply: build/supply/sequencer_load.spice

build/supply/sequencer_load.spice: runs/flow/result.txt tools/supply_load.py
	@mkdir -p build/supply
	$(PYTHON) tools/supply_load.py $< --windows $(SEQUENCE_WINDOWS) --seed 1 --output $@

# MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGN-OFF
signoff: netlist layout rtl supply
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB
channel: netlist layout rtl supply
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
	    echo "== baseline holder in the per-source list, $$corner"; \
	    grep -E '^onoise_total(\.m\.xchannel\.xshaper\.x(mph|mnh|mnc|mhs)[a-z]*\.msky130_fd_pr__[a-z0-9_]+|_r\.xchannel\.xshaper\.xrf[a-z]*\.x0\.r(body|head)) = ' \
	      build/signoff/noise_budget.sim.noise_budget/spec/noise_budget/$$corner/budget.txt || exit 1; \
	  done; \
	} > runs/noise_budget/result.txt 2>&1; status=$$?; cat runs/noise_budget/result.txt; exit $$status

# Saturation margins of the core and the shaper at slow and slow_cold, on the schematics.
# Writes runs/margins/result.txt.
margins: netlist rtl
	@{ echo "Made by make margins: drain-source voltage over saturation voltage at the operating point, schematics."; \
	  for corner in slow slow_cold; do \
	    signoff sim runs/margins/margins.toml margins --corner $$corner --schematic --samples 0 \
	      > build/margins.log 2>&1; cat build/margins.log; \
	    grep -q "margin_mp5_mv=" build/margins.log || exit 1; \
	  done; \
	} > runs/margins/result.txt 2>&1; status=$$?; cat runs/margins/result.txt; exit $$status

# Currents of MKa, MKb and MKc against leakage at 70 C, on the schematics. Writes runs/krummenacher_currents/result.txt.
krummenacher-currents: netlist rtl
	@{ echo "Made by make krummenacher-currents: device currents of the Krummenacher network on the schematic netlists."; \
	  for corner in typical slow fast slow_cold; do \
	    signoff sim runs/krummenacher_currents/krummenacher_currents.toml krummenacher_currents --corner $$corner --schematic \
	      > build/krummenacher_currents.log 2>&1; cat build/krummenacher_currents.log; \
	    grep -q "imbalance_5n_na=" build/krummenacher_currents.log || exit 1; \
	  done; \
	} > runs/krummenacher_currents/result.txt 2>&1; status=$$?; cat runs/krummenacher_currents/result.txt; exit $$status

# S-CURVES ON THE MODEL
# The model's parameters come from the block runs at typical (bench model_parameters), and its noise from the
# ENC of the noise bench at typical. Writes runs/scurve/result.txt.
MODEL_PARAMETERS := csa_gain_uv_per_e csa_rise_ns ik_na vlin_mv shaper_gain tau_diff_ns tau_int_ns baseline_mv \
	threshold_gain offset_mv dac_e_per_code dac_offset_e release_ns
SC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/scurve/scurve_tb.vvp: model/scurve_tb.sv model/channel_model.sv rtl/test_sequencer.sv tb/clock_gates.sv
	@mkdir -p build/scurve
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s scurve_tb -o $@ $(filter %.sv,$^) \
	  -l $(SC_CELLS)/primitives.v -l $(SC_CELLS)/sky130_fd_sc_hd.v

scurve: netlist layout rtl build/scurve/scurve_tb.vvp
	@rm -rf build/scurve/parameters build/scurve/noise
	signoff sim runs/scurve/scurve.toml model_parameters --corner typical --samples 0 --out build/scurve/parameters \
	  > build/scurve/parameters.log 2>&1 || { cat build/scurve/parameters.log; exit 1; }
	signoff sim signoff/channel.toml noise --corner typical --samples 0 --out build/scurve/noise \
	  > build/scurve/noise.log 2>&1 || { cat build/scurve/noise.log; exit 1; }
	sed -n 's/^model_parameters typical: //p' build/scurve/parameters.log | tr -d ' ' | tr ',' '\n' \
	  | grep -E '^($(shell echo $(MODEL_PARAMETERS) | tr ' ' '|'))=' | sed 's/^/+/' > build/scurve/plusargs.txt
	test $$(wc -l < build/scurve/plusargs.txt) -eq $(words $(MODEL_PARAMETERS))
	sed -n 's/^noise typical: .*enc_e=\([0-9.e+-]*\).*/+enc_e=\1/p' build/scurve/noise.log > build/scurve/enc.txt
	test -s build/scurve/enc.txt
	vvp -n build/scurve/scurve_tb.vvp $$(cat build/scurve/plusargs.txt build/scurve/enc.txt) +seed=1 \
	  > build/scurve/run.txt 2>&1
	grep -q '^== points' build/scurve/run.txt
	@{ echo "Made by make scurve: the real-number model with the sequencer in count mode, 128 pulses a code,"; \
	  echo "parameters from the block runs at typical (extracted core) and noise sized from the ENC of .noise at typical."; \
	  echo "The noise is one normal draw in electrons per pulse, so the width is an estimate."; \
	  echo "== parameters"; cat build/scurve/plusargs.txt build/scurve/enc.txt; \
	  cat build/scurve/run.txt; \
	  $(PYTHON) tools/scurve.py build/scurve/run.txt; \
	} > runs/scurve/result.txt; status=$$?; cat runs/scurve/result.txt; exit $$status

# DATASHEET RUNS
# Shaper output at 1, 5 and 20 ke and a 5 ke hit during the return from 20 ke, at the four corners.
# Writes runs/pulses/result.txt; the waveforms stay in build/pulses for the plots.
DATASHEET_CORNERS := typical slow fast slow_cold

pulses: netlist layout rtl
	@rm -rf build/pulses && mkdir -p build/pulses
	@{ echo "Made by make pulses: the whole channel with CLK static, extracted core, no mismatch."; \
	  for corner in $(DATASHEET_CORNERS); do \
	    signoff sim runs/pulses/pulses.toml pulses --corner $$corner --samples 0 --out build/pulses/$$corner \
	      > build/pulses/$$corner.log 2>&1; cat build/pulses/$$corner.log; \
	    grep -q "peak_5ke_after_20ke_mv=" build/pulses/$$corner.log || exit 1; \
	  done; \
	} > runs/pulses/result.txt 2>&1; status=$$?; cat runs/pulses/result.txt; exit $$status

# Recovery from 100 ke, alone and with a 5 ke hit 2 us after it, at the four corners.
# Writes runs/overload/result.txt; the waveforms stay in build/overload for the plots.
overload: netlist layout rtl
	@rm -rf build/overload && mkdir -p build/overload
	@{ echo "Made by make overload: the whole channel with CLK static, extracted core, no mismatch."; \
	  for corner in $(DATASHEET_CORNERS); do \
	    signoff sim runs/overload/overload.toml overload_record --corner $$corner --samples 0 --out build/overload/$$corner \
	      > build/overload/$$corner.log 2>&1; cat build/overload/$$corner.log; \
	    grep -q "peak_5ke_mv=" build/overload/$$corner.log || exit 1; \
	  done; \
	} > runs/overload/result.txt 2>&1; status=$$?; cat runs/overload/result.txt; exit $$status

# ENC against detector capacitance at typical and slow. Writes runs/enc_cdet/result.txt.
enc-cdet: netlist layout rtl
	@rm -rf build/enc_cdet && mkdir -p build/enc_cdet
	@{ echo "Made by make enc-cdet: the noise bench with the detector at 0 to 60 fF, extracted core, estimate from .noise."; \
	  for corner in typical slow; do \
	    signoff sim signoff/channel.toml noise --corner $$corner --samples 0 --at cdet=0,15f,30f,45f,60f \
	      --out build/enc_cdet/$$corner > build/enc_cdet/$$corner.log 2>&1; cat build/enc_cdet/$$corner.log; \
	    test $$(grep -c "enc_e=" build/enc_cdet/$$corner.log) -ge 5 || exit 1; \
	  done; \
	} > runs/enc_cdet/result.txt 2>&1; status=$$?; cat runs/enc_cdet/result.txt; exit $$status

# Injected charge at every code, nominal devices, at the four corners. Writes runs/dac/result.txt.
dac-codes: netlist layout rtl
	@rm -rf build/dac && mkdir -p build/dac
	@{ echo "Made by make dac-codes: the injection bench without mismatch; code and charge in electrons follow each corner."; \
	  for corner in $(DATASHEET_CORNERS); do \
	    signoff sim signoff/channel.toml injection --corner $$corner --samples 0 --out build/dac/$$corner \
	      > build/dac/$$corner.log 2>&1; cat build/dac/$$corner.log; \
	    data=build/dac/$$corner/spec/injection/$$corner/injection.dat; test -s $$data || exit 1; \
	    echo "== charge by code, $$corner"; cat $$data; \
	  done; \
	} > runs/dac/result.txt 2>&1; status=$$?; cat runs/dac/result.txt; exit $$status

# Acquisition power by block at typical, each block on its own metered supply. Writes runs/power_blocks/result.txt.
build/variants/channel.spice: spice/channel.spice
	@mkdir -p build/variants
	sed -E 's/^x(bias|front|shaper|disc|dac) (.*) VDD VSS (.*)$$/x\1 \2 vdd_\1 VSS \3\nvmeter_\1 VDD vdd_\1 0/' $< > $@
	@test $$(grep -c '^vmeter_' $@) -eq 5

build/variants/channel_cosim.spice: spice/channel_cosim.spice
	@mkdir -p build/variants
	cp $< $@

build/variants/cosim_metered.spice: bench/cosim.spice build/variants/channel.spice build/variants/channel_cosim.spice
	sed -e 's|^\.include fixture.spice|.include ../../bench/fixture.spice|' \
	  -e 's|^\.include ../spice/channel_cosim.spice|.include channel_cosim.spice|' $< > $@

power-blocks: netlist layout rtl build/variants/cosim_metered.spice
	@{ echo "Made by make power-blocks: acquisition power by block at typical, extracted core."; \
	  signoff sim runs/power_blocks/power_blocks.toml power_blocks --corner typical --samples 0 --out build/power_blocks; \
	} > runs/power_blocks/result.txt 2>&1; status=$$?; cat runs/power_blocks/result.txt; \
	grep -q "logic_uw=" runs/power_blocks/result.txt && exit $$status

# Supply rejection of SHOUT, VBL and VFB from 1 kHz to 100 MHz at typical and slow, nominal devices.
# Writes runs/psrr_band/result.txt.
psrr-band: netlist layout rtl
	@rm -rf build/psrr_band && mkdir -p build/psrr_band
	@{ echo "Made by make psrr-band: the supply rejection bench, extracted core, no mismatch; gains in dB from VDD."; \
	  for corner in typical slow; do \
	    signoff sim signoff/channel.toml psrr --corner $$corner --samples 0 --out build/psrr_band/$$corner \
	      > build/psrr_band/$$corner.log 2>&1; cat build/psrr_band/$$corner.log; \
	    data=build/psrr_band/$$corner/spec/psrr/$$corner/psrr.dat; test -s $$data || exit 1; \
	    echo "== supply sweep, $$corner"; echo "frequency_hz shout_db vbl_db vfb_db"; \
	    awk 'NF != 6 || $$1 != $$3 || $$1 != $$5 { exit 1 } { print $$1, $$2, $$4, $$6 }' $$data || exit 1; \
	  done; \
	} > runs/psrr_band/result.txt 2>&1; status=$$?; cat runs/psrr_band/result.txt; exit $$status

# Datasheet curves from the recorded runs above, the S-curves and the noise budget. make pulses and make overload
# run first, because their waveforms are not kept in the repository.
plots: pulses overload
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/datasheet_plots.py --build build --runs runs --out doc/plots

clean:
	rm -rf build
