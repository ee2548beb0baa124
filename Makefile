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

.PHONY: all netlists rtl synth unit test signoff pending clean layout layout-png \
        crossings column-mismatch mismatch-shares metastable flow routed

all: netlists rtl synth layout

# ------------------------------- schematics -------------------------------

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need the
# in-memory undo buffer. A netlist holds every cell below its top, so each one
# depends on every schematic.
$(BUILD)/xschem/%.spice: cells/%.sch $(SCHEMATICS) $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; rm -f $@; exit 1; }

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

# ------------------------------- outside CI -------------------------------

# Runs made once and recorded in doc/, from configurations in sweeps/ that CI
# does not read. signoff sim runs only the corners named, so the locked corners
# of the included configuration are left out. SIM_JOBS cores, one ngspice
# thread a run; CPU and wall seconds of each command go beside its log.
SIM_JOBS   ?= 2
TIMED      := /usr/bin/time -f "%U %S %e" -o
# The commit and changed sources before a run, and a digest of the netlists
# before and after it: others may rebuild build/xschem while it runs.
SOURCES    := cells column benches rtl signoff sweeps layout
SOURCE_STATE = { git rev-parse --short HEAD; git status --porcelain --untracked-files=all -- $(SOURCES); \
               echo "netlists $$(cat $(BUILD)/xschem/*.spice | sha1sum | cut -c1-12)"; }
NETLIST_DIGEST = echo "netlists $$(cat $(BUILD)/xschem/*.spice | sha1sum | cut -c1-12)"

# Each block's shortest benches once at each crossing, at the crossing's own
# temperature (--at overrides the rows' temperature sweeps), offset as a
# corner run (--samples 0), the comparator core drawn and extracted as the
# column's configuration has it, every other cell as its schematic.
CROSS_BENCHES := cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise
CROSS_COLD    := x_ss_cold,x_ss_rc_low
CROSS_HOT     := x_ff_hot_low,x_ff_rc_high
CROSS_OUT     := $(BUILD)/crossings
CROSS_SIM     := signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --samples 0 -j $(SIM_JOBS)
CROSS_VIEWS   := the comparator core drawn and extracted with capacitance (layout/comparator_core.tcl) \
                 and every other cell as its xschem schematic with its wire estimates
CROSS_RUNS    := "$(CROSS_SIM) --corner $(CROSS_COLD) --at temp=-20 --out $(CROSS_OUT)/cold" \
                 "$(CROSS_SIM) --corner $(CROSS_HOT) --at temp=85 --out $(CROSS_OUT)/hot"

crossings: netlists layout
	@rm -rf $(CROSS_OUT); mkdir -p $(CROSS_OUT)
	@$(SOURCE_STATE) > $(CROSS_OUT)/state
	@status=0; runs=(); \
	for run in $(CROSS_RUNS); do \
	  out=$${run##* }; runs+=(--run "$$run"); \
	  echo "== $$run"; \
	  $(TIMED) $$out.time $$run > $$out.log 2>&1 \
	    || { status=1; echo "signoff sim: a row missed or a run failed; see $$out.log"; }; \
	  grep "^row " $$out.log; \
	done; \
	$(NETLIST_DIGEST) > $(CROSS_OUT)/state_after; \
	python3 tools/crossings_table.py sweeps/crossings.toml --benches "$(CROSS_BENCHES)" \
	  --values $(CROSS_OUT)/cold/spec/values.csv $(CROSS_OUT)/hot/spec/values.csv \
	  --times $(CROSS_OUT)/cold.time $(CROSS_OUT)/hot.time "$${runs[@]}" \
	  --command "$(strip make crossings $(MAKEOVERRIDES))" --views "$(CROSS_VIEWS)" --state $(CROSS_OUT)/state $(CROSS_OUT)/state_after \
	  > $(CROSS_OUT)/crossings.md || status=1; \
	if [ -s $(CROSS_OUT)/crossings.md ]; then cp $(CROSS_OUT)/crossings.md doc/crossings.md; \
	  echo "== doc/crossings.md written"; fi; \
	exit $$status

# The whole schematic-core column over fixed-seed mismatch samples at tt,
# 1.71 V, 27 C; each sample prints its wrong codes and its worst trial margin.
MISMATCH_SAMPLES ?= 40
MISMATCH_OUT     := $(BUILD)/column_mismatch
MISMATCH_RUN     := signoff sim sweeps/column_mismatch.toml column_margin --corner tt_low --schematic \
                    --samples $(MISMATCH_SAMPLES) -j $(SIM_JOBS) --out $(MISMATCH_OUT)/sim

column-mismatch: netlists rtl
	@rm -rf $(MISMATCH_OUT); mkdir -p $(MISMATCH_OUT)
	@$(SOURCE_STATE) > $(MISMATCH_OUT)/state
	@status=0; \
	echo "== $(MISMATCH_RUN)"; \
	$(TIMED) $(MISMATCH_OUT)/sim.time $(MISMATCH_RUN) > $(MISMATCH_OUT)/sim.log 2>&1 \
	  || { status=1; echo "signoff sim: a row missed or a run failed; see $(MISMATCH_OUT)/sim.log"; }; \
	for log in $(MISMATCH_OUT)/sim/spec/column_margin/*_sample_*/post.log; do \
	  echo "$$log: $$(grep -E '^(wrong_codes|trial_margin_mv) =' $$log | tr '\n' ' ')"; \
	done; \
	$(NETLIST_DIGEST) > $(MISMATCH_OUT)/state_after; \
	python3 tools/column_mismatch_table.py $(MISMATCH_OUT)/sim/spec/column_margin \
	  --samples $(MISMATCH_SAMPLES) --times $(MISMATCH_OUT)/sim.time --run "$(MISMATCH_RUN)" \
	  --command "$(strip make column-mismatch $(MAKEOVERRIDES))" --state $(MISMATCH_OUT)/state $(MISMATCH_OUT)/state_after \
	  > $(MISMATCH_OUT)/column_mismatch.md || status=1; \
	if [ -s $(MISMATCH_OUT)/column_mismatch.md ]; then \
	  cp $(MISMATCH_OUT)/column_mismatch.md doc/column_mismatch.md; \
	  echo "== doc/column_mismatch.md written"; fi; \
	exit $$status

# Each device group's share of the offset sigma at tt: the offset bench's
# signed case with a 1 mV source in series with one gate at a time, schematic
# core. The table goes to doc/comparator.md by hand, with its date.
SHARES_OUT := $(BUILD)/mismatch_shares

mismatch-shares: netlists
	@rm -rf $(SHARES_OUT); mkdir -p $(SHARES_OUT)
	signoff sim signoff/yarcol.toml offset --corner tt --schematic --samples 0 -j 1 \
	  --out $(SHARES_OUT)/sim > $(SHARES_OUT)/sim.log 2>&1 || { cat $(SHARES_OUT)/sim.log; exit 1; }
	python3 tools/mismatch_shares.py $(SHARES_OUT)/sim/spec/offset/tt --jobs $(SIM_JOBS) \
	  --work $(SHARES_OUT)/runs | tee $(SHARES_OUT)/table.md

# The metastable line of eq_latch and of its rail-precharged twin
# (cells/eq_latch_rail.sch) at 10/20 fF latch loads, and each latch's trip
# against the load ratio, at tt on the schematic netlists; the fits, the CSVs
# and the record in doc/metastable.md by tools/metastable.py, the PNGs beside
# them by tools/plots.py. One ngspice thread a bench, the two benches on
# SIM_JOBS cores.
META_OUT   := $(BUILD)/metastable
META_RUN   := signoff sim sweeps/metastable.toml metastable_eq metastable_rail --corner tt --schematic \
              --samples 0 -j $(SIM_JOBS) --out $(META_OUT)/sim

metastable: netlists
	@rm -rf $(META_OUT); mkdir -p $(META_OUT)
	@$(SOURCE_STATE) > $(META_OUT)/state
	@echo "== $(META_RUN)"
	@$(TIMED) $(META_OUT)/sim.time $(META_RUN) > $(META_OUT)/sim.log 2>&1 \
	  || { cat $(META_OUT)/sim.log; echo "signoff sim: a run failed; see $(META_OUT)/sim.log"; exit 1; }
	@$(NETLIST_DIGEST) > $(META_OUT)/state_after
	python3 tools/metastable.py record --eq $(META_OUT)/sim/spec/metastable_eq/tt \
	  --rail $(META_OUT)/sim/spec/metastable_rail/tt --out-dir doc \
	  --command "$(strip make metastable $(MAKEOVERRIDES))" --run "$(META_RUN)" \
	  --times $(META_OUT)/sim.time --state $(META_OUT)/state $(META_OUT)/state_after
	python3 tools/plots.py --doc doc --label "make metastable, $$(date -u +%F)"

# sar_ctrl through the stock flow, as the flow bench runs it (build/flow)
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/sar_ctrl/base
ROUTED_OUT   := $(BUILD)/routed
SC_LIBS      := $(SC_HD)/lib

flow:
	bash flow/run.sh

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef: rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc
	bash flow/run.sh

# The routed logic with its wire capacitance in the column's power and write
# benches (sweeps/routed.toml), and the routed order of the word-line pulse
# against the bit lines at both library corners. SIM_JOBS cores.
$(ROUTED_OUT)/sar_ctrl.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(BUILD)/synth/sar_ctrl.v \
                              tools/gates_to_spice.py
	@mkdir -p $(@D)
	python3 tools/gates_to_spice.py $< $(SC_SPICE) $@ --spef $(FLOW_RESULTS)/6_final.spef \
	  --port-order $(BUILD)/synth/sar_ctrl.v

routed: netlists layout $(ROUTED_OUT)/sar_ctrl.spice
	@rm -rf $(ROUTED_OUT)/power $(ROUTED_OUT)/writes
	@$(SOURCE_STATE) > $(ROUTED_OUT)/state
	RESULTS=$(FLOW_RESULTS) SLOW_LIB=$(SC_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib \
	  FAST_LIB=$(SC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib OUT=$(ROUTED_OUT)/write_order.rpt \
	  openroad -no_init -exit flow/write_order.tcl > $(ROUTED_OUT)/write_order.log 2>&1
	python3 flow/write_order.py $(ROUTED_OUT)/write_order.rpt --period 25 | tee $(ROUTED_OUT)/write_order.txt
	@status=0; \
	for run in "power_routed --corner tt --out $(ROUTED_OUT)/power" \
	           "routed_writes --corner ss_cold,ff_hot --out $(ROUTED_OUT)/writes"; do \
	  out=$${run##* }; \
	  echo "== signoff sim sweeps/routed.toml $$run -j $(SIM_JOBS)"; \
	  $(TIMED) $$out.time signoff sim sweeps/routed.toml $$run -j $(SIM_JOBS) > $$out.log 2>&1 \
	    || { status=1; echo "signoff sim: a row missed or a run failed; see $$out.log"; }; \
	  grep "^row " $$out.log; \
	done; \
	exit $$status

unit:
	python3 -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit signoff

clean:
	rm -rf $(BUILD)
