PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
KIT_VERILOG = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

CELLS = divider comparator tail_mirror out_latch strongarm_plain
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = comparator tail_mirror out_latch divider
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
CORE_LAYOUTS = build/layout/comparator.gds build/layout/tail_mirror.gds
SCHEMATIC_COPIES = $(DRAWN:%=build/xschem/%_schematic.spice)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FLOW_INPUTS = rtl/tarmon_trim.sv flow/config.mk flow/tarmon_trim.sdc flow/post_cts.tcl flow/run.py
LOGIC_PORTS = clk rst_n trim_run flag 'code_in[4:0]' 'code[4:0]' 'trim_code[4:0]' trim_done
CORNERS = tt ss_cold ff_hot
DESIGN_BENCHES = divider_op mux comparator_step mirror_sweep latch_step release residue rail_step chatter settling

.PHONY: all netlists logic layout plot generated monitor flow test unit rtl-test rtl gate-test signoff design crossings residue-mismatch offset-corners model-bare population trim-population comparison datasheet-plots clean

# the monitor bench gives the unit in which CI counts its time; the logic's flow, on one
# thread, runs beside it and beside the netlists and layout that the bench needs
all:
	$(MAKE) -j 2 -O monitor logic

netlists: $(NETLISTS) $(SCHEMATIC_COPIES)

# the routed trim logic in kit cells, for the current bench
logic: build/logic/tarmon_trim.spice

# the drawn leaves under another name, for the noise row that stays on the schematic
build/xschem/%_schematic.spice: build/xschem/%.spice
	sed -e 's/^\.subckt $* /.subckt $*_schematic /' $< > $@
	@grep -q '^\.subckt $*_schematic ' $@ || { echo "no .subckt $*_schematic in $@"; rm -f $@; exit 1; }

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# trim logic in kit cells for the current bench, from the routed netlist of the flow and its wire loads
build/logic/tarmon_trim.spice: build/logic/tarmon_trim.v build/logic/tarmon_trim.spef tarmon/verilog_to_spice.py
	$(PYTHON) -m tarmon.verilog_to_spice $< $@ --spef build/logic/tarmon_trim.spef --ports $(LOGIC_PORTS)

# copied out of build/flow, which every flow run empties first
build/logic/tarmon_trim.v build/logic/tarmon_trim.spef &: $(FLOW_INPUTS)
	$(PYTHON) flow/run.py
	@mkdir -p build/logic
	cp build/flow/results/sky130hd/tarmon_trim/base/6_final.v build/logic/tarmon_trim.v
	cp build/flow/results/sky130hd/tarmon_trim/base/6_final.spef build/logic/tarmon_trim.spef

flow:
	$(PYTHON) flow/run.py

layout: $(LAYOUTS)

$(CORE_LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/core.tcl </dev/null > build/layout/core.log 2>&1 || { tail -20 build/layout/core.log; exit 1; }
	@for cell in comparator tail_mirror; do test -s build/layout/$$cell.gds || { echo "no $$cell.gds"; exit 1; }; done

# the out_latch and divider scripts read their devices and nets from the schematic generators
build/layout/%.gds: layout/%.tcl xschem/make_%.py xschem/sheet.py
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# the divider's MOS are drawn as a cell of their own, which its script sources
build/layout/divider.gds: layout/divider_devices.tcl

# datasheet curves from a signoff run of tarmon.toml and from make population
RUN ?= build/signoff/tarmon
RUN_LABEL ?= signoff run signoff/tarmon.toml

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py --run $(RUN) --run-label "$(RUN_LABEL)" --population build/population \
		--population-label "make population, model; make trim-population, transistors" --out doc

# layout plot for the docs
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

plot: layout
	$(PYTHON_KLAYOUT) doc/plot_layout.py doc/core_layout.png

generated:
	@mkdir -p build/gen
	$(PYTHON) xschem/make_divider.py build/gen
	$(PYTHON) xschem/make_out_latch.py build/gen

# signoff/tarmon.toml simulates the drawn core, so the layout comes first. The bench's CPU
# time is the unit in which CI counts its own time, since hosts differ threefold in speed.
monitor: netlists layout
	/usr/bin/time -f '%U %S' -o build/monitor_cpu.txt signoff sim signoff/tarmon.toml monitor --corner tt

# the flow for the logic runs beside the layout; the tests then run beside the two
# configurations, which run beside each other, so that no core waits on a short step
test:
	$(MAKE) netlists generated
	$(MAKE) -j 2 layout logic
	$(MAKE) -j 4 -O unit rtl-test gate-test signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tarmon_trim_tb -o build/rtl/tarmon_trim_tb.vvp \
		tests/rtl/tarmon_trim_tb.sv rtl/tarmon_trim.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/rtl/tarmon_trim_tb.vvp | tee build/rtl/tarmon_trim_tb.log
	@grep -q '^rtl failures = 0$$' build/rtl/tarmon_trim_tb.log

# cocotb bench around the model, and the reset test
rtl:
	@mkdir -p build/rtl
	$(PYTHON) -m tarmon.rtl | tee build/rtl/rtl.txt
	@grep -q '^failures = 0$$' build/rtl/rtl.txt && grep -q '^unknown_outputs = 0$$' build/rtl/rtl.txt

# the same bench on the routed netlist that the current bench simulates
gate-test: build/logic/tarmon_trim.v
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tarmon_trim_tb -o build/rtl/tarmon_trim_gate_tb.vvp \
		tests/rtl/tarmon_trim_tb.sv build/logic/tarmon_trim.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/rtl/tarmon_trim_gate_tb.vvp | tee build/rtl/tarmon_trim_gate_tb.log
	@grep -q '^rtl failures = 0$$' build/rtl/tarmon_trim_gate_tb.log

# the macro's configuration holds the longest chain of benches, so the others run at a lower
# priority and take most of their CPU from the cores that it leaves idle. At the lowest
# priority the core's offset runs waited past their time-outs.
MAIN_CONFIG = tarmon

signoff: netlists layout logic generated
	@mkdir -p build/runs
	@rm -f build/runs/*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		priority=10; [ "$$name" = "$(MAIN_CONFIG)" ] && priority=0; \
		( nice -n $$priority signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/runs/$$name.log; \
		test "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

design: $(DESIGN_BENCHES:%=build/design/%.txt)

# one bench's corners run in turn, since signoff sim reuses the bench's run folder
build/design/%.txt: netlists layout
	@mkdir -p build/design
	@for corner in $(CORNERS); do \
		signoff sim signoff/tarmon.toml $* --corner $$corner 2>&1 | tee -a $@.tmp || exit 1; \
	done; mv $@.tmp $@

# block benches at the crossings of process, supply, temperature and passives
CROSSINGS = ff_low_hot,ss_cold_rc_low,ff_hot_rc_high,sf_cold,fs_cold
CROSSING_BENCHES = divider_op mux comparator_step mirror_sweep latch_step release residue

crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: netlists layout
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $* --corner $(CROSSINGS) --out build/crossings/$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

# level spacing of all 32 codes over 8 mismatch samples
residue-mismatch: build/mismatch/residue_codes.txt

build/mismatch/residue_codes.txt: netlists layout
	@mkdir -p build/mismatch
	signoff sim signoff/tarmon.toml residue_codes --corner tt,ss_cold --samples 8 -j 4 --out build/mismatch/residue_codes > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

# offset of the schematic core over 30 samples at the three corners, for comparison with the extracted core
offset-corners: build/mismatch/offset_schematic.txt

build/mismatch/offset_schematic.txt: netlists
	@mkdir -p build/mismatch
	signoff sim signoff/tarmon.toml offset --schematic --corner tt,ss_cold,ff_hot --samples 30 -j 4 --out build/mismatch/offset_schematic > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

# the model with the bare core's offset in place of the front-end threshold and step
model-bare: build/model/bare.txt

build/model/bare.txt: netlists layout
	@mkdir -p build/model
	TARMON_MODEL_OFFSET=bare signoff sim signoff/tarmon.toml model --corner tt --out build/model/bare > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

# trimmed population of the model at the three corners, with the extracted core's offset sigma
POPULATION_PARTS = 10000
POPULATION_SEED = 20261225

population: build/population/population.txt

build/population/model.txt: netlists layout
	@mkdir -p build/population
	signoff sim signoff/tarmon.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/population/model > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

build/population/offset.txt: netlists layout
	@mkdir -p build/population
	signoff sim signoff/core.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j 4 --out build/population/offset > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

build/population/population.txt: build/population/model.txt build/population/offset.txt
	$(PYTHON) -m tarmon.population --parts $(POPULATION_PARTS) --seed $(POPULATION_SEED) \
		--parameters $(CORNERS:%=build/population/model/spec/model/%/model_parameters.json) \
		--offsets build/population/offset/spec/values.csv \
		$(if $(wildcard build/population/trim.txt),--trim build/population/trim) \
		--csv build/population/population.csv > $@.tmp || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# transistor trim of 30 mismatch samples at tt, to set beside the model's population
trim-population: build/population/trim.txt

build/population/trim.txt: netlists layout
	@mkdir -p build/population
	signoff sim signoff/tarmon.toml trim --corner tt --samples 30 -j 4 --out build/population/trim > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

# the comparator beside a conventional strong arm of the same sizes, both on their schematics
COMPARISON_BENCHES = offset offset_plain noise_decision noise_decision_plain noise comparator_step plain_step

comparison: $(COMPARISON_BENCHES:%=build/comparison/%.txt)
	$(PYTHON) -m tarmon.comparison build/comparison > build/comparison/summary.md
	@cat build/comparison/summary.md

build/comparison/offset.txt build/comparison/offset_plain.txt: SAMPLES = --samples 30

$(COMPARISON_BENCHES:%=build/comparison/%.txt): build/comparison/%.txt: netlists
	@mkdir -p build/comparison
	signoff sim signoff/tarmon.toml $* --schematic --corner tt,ss_cold,ff_hot $(SAMPLES) -j 3 --out build/comparison/$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

clean:
	rm -rf build
