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
RTL        := $(wildcard rtl/*.sv)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl unit test signoff pending clean

all: netlists rtl

# ------------------------------- schematics -------------------------------

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need the
# in-memory undo buffer.
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; rm -f $@; exit 1; }

# --------------------------------- logic ----------------------------------

rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# -------------------------------- sign-off --------------------------------

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

unit:
	python3 -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf $(BUILD)
