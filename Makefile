SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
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

# Both would write build/gds/NAME.gds.
$(if $(filter $(CELLS),$(BLOCKS)),$(error cells and blocks share the names $(filter $(CELLS),$(BLOCKS))))

.PHONY: all cells blocks test test-lib test-rule check-match signoff clean
all: cells blocks

cells: $(CELL_GDS)
blocks: $(BLOCK_GDS)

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

check-match: cells blocks
	$(PYTHON_EXE) rules/match.py --gds build/gds $(MATCH)

# tests/lib/folder.test reads the built block
test-lib: blocks
	@mkdir -p build/tcltest build/log
	cd build/tcltest && $(MAGIC) ../../tests/lib/all.tcl 2>&1 | tee ../log/tcltest.log | grep -E '^(all\.tcl|==== |---- |Test file error)' ; \
		grep -q '^all.tcl:.*Failed\s\+0' ../log/tcltest.log

test-rule:
	$(PYTHON_EXE) -m pytest -q tests/rule

signoff: cells
	signoff run signoff/frontend.toml

# every step runs, so one run shows all that fails
test: cells blocks
	@rc=0; for t in test-lib test-rule check-match signoff; do \
		s=$$(date +%s); $(MAKE) --no-print-directory $$t || { rc=1; echo "step $$t FAILED"; }; \
		echo "step $$t: $$(( $$(date +%s) - s )) s"; \
	done; exit $$rc

clean:
	rm -rf build
