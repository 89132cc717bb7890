PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
KIT_VERILOG = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

CELLS = divider comparator tail_mirror out_latch
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = comparator tail_mirror
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS = tt ss_cold ff_hot
DESIGN_BENCHES = divider_op mux comparator_step mirror_sweep latch_step release residue chatter

.PHONY: all netlists layout generated monitor test unit rtl-test signoff design clean

all: netlists monitor

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/core.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "no $$cell.gds"; exit 1; }; done

generated:
	@mkdir -p build/gen
	$(PYTHON) xschem/make_divider.py build/gen
	$(PYTHON) xschem/make_out_latch.py build/gen

monitor: netlists
	signoff sim signoff/tarmon.toml monitor --corner tt

test: netlists layout unit rtl-test signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tarmon_trim_tb -o build/rtl/tarmon_trim_tb.vvp \
		tests/rtl/tarmon_trim_tb.sv rtl/tarmon_trim.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/rtl/tarmon_trim_tb.vvp | tee build/rtl/tarmon_trim_tb.log
	@grep -q '^rtl failures = 0$$' build/rtl/tarmon_trim_tb.log

signoff: netlists layout generated
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

design: $(DESIGN_BENCHES:%=build/design/%.txt)

# one bench's corners run in turn, since signoff sim reuses the bench's run folder
build/design/%.txt: netlists
	@mkdir -p build/design
	@for corner in $(CORNERS); do \
		signoff sim signoff/tarmon.toml $* --corner $$corner 2>&1 | tee -a $@.tmp || exit 1; \
	done; mv $@.tmp $@

clean:
	rm -rf build
