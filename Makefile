SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
export PDK_ROOT PYTHON_EXE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB := $(wildcard cirpave/*.tcl)

CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
CELL_GDS := $(CELLS:%=build/gds/%.gds)
# a block is blocks/NAME/NAME.tcl
BLOCKS := $(foreach d,$(wildcard blocks/*),$(if $(wildcard $(d)/$(notdir $(d)).tcl),$(notdir $(d))))
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
MATCH := $(wildcard cells/*.match blocks/*/*.match)
RTL := $(basename $(notdir $(wildcard rtl/*.v)))
RTL_SO := $(RTL:%=build/rtl/%.so)
# blocks that signoff simulates from the project's own extraction
MERGED := build/merged/trimdac.spice

# Both would write build/gds/NAME.gds.
$(if $(filter $(CELLS),$(BLOCKS)),$(error cells and blocks share the names $(filter $(CELLS),$(BLOCKS))))

.PHONY: all cells blocks merged rtl test test-lib test-rule test-bench test-tools test-rtl check-match signoff clean
all: cells blocks merged rtl

cells: $(CELL_GDS)
blocks: $(BLOCK_GDS)
merged: $(MERGED)

# one Magic run a cell or block, the script named by $<
define draw
	@mkdir -p build/mag build/gds build/log
	cd build/mag && CIRPAVE_SCRIPT=../../$< $(MAGIC) ../../cirpave/draw.tcl > ../log/$*.draw.log 2>&1 \
		|| { tail -20 ../log/$*.draw.log; exit 1; }
	@test -s $@ && test -s build/mag/$*.mag
endef

build/gds/%.gds: cells/%.tcl $(LIB)
	$(draw)

# A block draws the primitives it places in its own run, so its subcells are saved
# with it.
.SECONDEXPANSION:
$(BLOCK_GDS): build/gds/%.gds: blocks/$$*/$$*.tcl $(LIB)
	$(draw)

# Magic's extraction with parallel fingers merged, which signoff simulates in place of
# its own (extracted in signoff/frontend.toml)
build/merged/%.spice: build/gds/%.gds tools/extract.tcl $(LIB)
	@mkdir -p build/merged build/log
	CIRPAVE_CELL=$* CIRPAVE_NETLIST=$@ CIRPAVE_WORK=build/merged/$* CIRPAVE_MAG=build/mag \
		$(MAGIC) tools/extract.tcl > build/log/$*.extract.log 2>&1 \
		|| { tail -20 build/log/$*.extract.log; exit 1; }
	@test -s $@

# The d_cosim library of each module, built by ngspice's vlnggen (Verilator). vlnggen
# exits 0 when Verilator fails, so the old library is removed first and looked for after.
rtl: $(RTL_SO)

build/rtl/%.so: rtl/%.v
	@mkdir -p build/rtl build/log
	rm -f $@
	cd build/rtl && ngspice -b vlnggen ../../$< > ../log/$*.vlnggen.log 2>&1
	@test -s $@ || { tail -20 build/log/$*.vlnggen.log; exit 1; }

check-match: cells blocks
	$(PYTHON_EXE) rules/match.py --gds build/gds $(MATCH)

# tests/lib/folder.test reads the built block
test-lib: blocks
	@mkdir -p build/tcltest build/log
	cd build/tcltest && $(MAGIC) ../../tests/lib/all.tcl 2>&1 | tee ../log/tcltest.log | grep -E '^(all\.tcl|==== |---- |Test file error)' ; \
		grep -q '^all.tcl:.*Failed\s\+0' ../log/tcltest.log

test-rule:
	$(PYTHON_EXE) -m pytest -q tests/rule

# the stand-in's bench in Icarus Verilog; a bench that stops before its last line fails
test-rtl:
	@mkdir -p build/rtl build/log
	$(IVERILOG) -g2005 -Wall -Wno-sensitivity-entire-array -o build/rtl/cal_probe_tb.vvp \
		tests/rtl/cal_probe_tb.v rtl/cal_probe.v
	$(VVP) -n build/rtl/cal_probe_tb.vvp > build/log/test-rtl.log 2>&1; rc=$$?; \
		grep -v '^ok' build/log/test-rtl.log; \
		test $$rc -eq 0 && grep -q '^cases [1-9][0-9]* failed 0$$' build/log/test-rtl.log

test-bench:
	$(PYTHON_EXE) -m pytest -q tests/bench

# one test runs ngspice on tests/cases/r2r_msb_high.sp
test-tools:
	$(PYTHON_EXE) -m pytest -q tests/tools

signoff: cells merged rtl
	signoff run signoff/frontend.toml

# every step runs, so one run shows all that fails
test: cells blocks merged rtl
	@rc=0; for t in test-lib test-rule test-bench test-tools test-rtl check-match signoff; do \
		s=$$(date +%s); $(MAKE) --no-print-directory $$t || { rc=1; echo "step $$t FAILED"; }; \
		echo "step $$t: $$(( $$(date +%s) - s )) s"; \
	done; exit $$rc

clean:
	rm -rf build
