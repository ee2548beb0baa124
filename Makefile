# -------------------------------------------------------------------------
# Makefile  build, netlist and sign off the Yarcol column
# -------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
BUILD      := build
JOBS       ?= $(shell nproc)

XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl synth unit test signoff pending clean layout layout-png

all: netlists rtl synth layout

# ------------------------------- schematics -------------------------------

netlists: $(NETLISTS) $(BUILD)/xschem/eq_latch_eqports.spice

# xschem needs its own folder under HOME, and runs started together need the
# in-memory undo buffer. A netlist holds every cell below its top, so each one
# depends on every schematic.
$(BUILD)/xschem/%.spice: cells/%.sch $(SCHEMATICS) $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; rm -f $@; exit 1; }

# eq_latch with EQ and EQB as undriven ports, for the noise bench
$(BUILD)/xschem/eq_latch_eqports.spice: $(BUILD)/xschem/eq_latch.spice tools/undriven_ports.py
	python3 tools/undriven_ports.py $< eq_latch_eqports EQ EQB > $@.tmp
	mv $@.tmp $@

# --------------------------------- logic ----------------------------------

SC_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_LIB     := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_SPICE   := $(SC_HD)/spice/sky130_fd_sc_hd.spice
SC_MODELS  := -l $(SC_HD)/verilog/primitives.v -l $(SC_HD)/verilog/sky130_fd_sc_hd.v
DONT_USE   := $(foreach cell,lpflow_* probe_* clkdlybuf* dlygate* dlymetal*,-dont_use sky130_fd_sc_hd__$(cell))
YOSYS_MAP  := read_liberty -lib $(SC_LIB); read_verilog -sv rtl/sar_ctrl.sv; \
              synth -flatten -top sar_ctrl; \
              dfflibmap $(DONT_USE) -liberty $(SC_LIB); \
              abc $(DONT_USE) -liberty $(SC_LIB); \
              opt_clean -purge; splitnets; opt_clean -purge; \
              stat -liberty $(SC_LIB); write_verilog -noattr -noexpr

rtl: $(BUILD)/rtl/sar_ctrl.vvp

# The kit's functional models of its clock-gate cell go in as libraries.
$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sar_ctrl -o $@ $< $(SC_MODELS)

synth: $(BUILD)/synth/sar_ctrl.v $(BUILD)/synth/sar_ctrl.spice

$(BUILD)/synth/sar_ctrl.v: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -p "$(YOSYS_MAP) $@"
	@grep -q "^module sar_ctrl" $@ || { echo "yosys wrote no netlist"; rm -f $@; exit 1; }

$(BUILD)/synth/sar_ctrl.spice: $(BUILD)/synth/sar_ctrl.v tools/gates_to_spice.py
	python3 tools/gates_to_spice.py $< $(SC_SPICE) $@

# --------------------------------- layout ---------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := $(BUILD)/layout/comparator_core.gds

layout: $(CORE_GDS) $(BUILD)/layout/comparator_core.spice

# The script writes the .mag cells and the GDS last, so a GDS means it ran
# to its end; Magic exits 0 even after a Tcl error.
$(CORE_GDS): layout/comparator_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null
	@grep "^comparator_core:" $(@D)/magic.log
	@test -s $@ || { echo "Magic wrote no GDS; see $(@D)/magic.log"; exit 1; }

# The schematic that LVS compares: the core's netlist without its ideal
# wire-estimate capacitors, which a layout has no device for.
$(BUILD)/layout/comparator_core.spice: $(BUILD)/xschem/comparator_core.spice
	@mkdir -p $(@D)
	sed -E '/^C[^ ]* /d' $< > $@

# Outside CI: a picture of the core for the datasheet.
layout-png: $(CORE_GDS)
	klayout -zz -rd gds=$(CORE_GDS) -rd png=doc/comparator_core_layout.png -rd width=700 \
	  -r layout/render_png.py

# -------------------------------- sign-off --------------------------------

# Every configuration is run, and the pending list printed, before a
# failure is passed on.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

unit:
	python3 -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit signoff

clean:
	rm -rf $(BUILD)
