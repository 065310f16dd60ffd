# at12t library build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := at12t_inv_1 at12t_buf_2 at12t_nand4_1 at12t_tap at12t_fill_1 at12t_fill_2 at12t_dlyr_m
CONFIG := signoff/at12t.toml
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

# Stop with one line before Magic or ngspice starts when a file of the PDK
# is missing, rather than with the traceback of a failed drawing
pdk_file = $(if $(wildcard $(1)),,$(error $(2): $(1) is missing; PDK_ROOT is '$(PDK_ROOT)' and must hold the $(PDK) PDK))

# The same for the sky130hd platform of OpenROAD-flow-scripts, which the
# block flow reads
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PLATFORM := $(FLOW_HOME)/platforms/sky130hd
flow_file = $(if $(wildcard $(1)),,$(error $(2): $(1) is missing; FLOW_HOME is '$(FLOW_HOME)' and must hold OpenROAD-flow-scripts' flow folder))

.PHONY: all cells block stage pdk-models lib lib-midpoints dlyr views test tcltest sizing signoff nand4-word compare p-length clean

all: cells block

# layouts and LEF, from the Tcl generators, one Magic run for each cell
# because Magic 8.3 has dropped a cell's second n+ mask hint after other
# cells were drawn in the same run
cells:
	$(call pdk_file,$(MAGICRC),cells)
	@mkdir -p build/cells
	@start=$$(date +%s); \
	for cell in $(CELLS); do \
	  $(MAGIC) cells/build.tcl --gds build/gds --lef build/lef $$cell > build/cells/$$cell.log 2>&1; \
	  status=$$?; grep '^build' build/cells/$$cell.log | grep -v 'site at12t'; \
	  if [ $$status -ne 0 ]; then tail -n 30 build/cells/$$cell.log; echo "cells: $$cell failed (exit $$status)"; exit 1; fi; \
	done; \
	echo "stage cells: $$(( $$(date +%s) - start )) s"

# the bundled stage: OpenROAD places and routes block/stage.v from the
# committed LEF and typical Liberty (block/flow.tcl), and Magic writes its
# GDS from the DEF and the cells as drawn (block/gds.tcl); each step
# prints its elapsed time
block: cells
	$(call flow_file,$(PLATFORM)/lef/sky130_fd_sc_hd.tlef,block)
	$(call flow_file,$(PLATFORM)/pdn.tcl,block)
	@mkdir -p build/block
	@start=$$(date +%s); \
	openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1; \
	status=$$?; grep '^block' build/block/flow.log; \
	if [ $$status -ne 0 ]; then grep -E '^\[ERROR|^Error' build/block/flow.log || tail -n 30 build/block/flow.log; \
	  echo "block: the flow failed (exit $$status); see build/block/flow.log"; exit 1; fi; \
	$(MAGIC) block/gds.tcl > build/block/gds.log 2>&1; \
	status=$$?; grep '^block' build/block/gds.log; \
	if [ $$status -ne 0 ]; then tail -n 30 build/block/gds.log; \
	  echo "block: no GDS written (exit $$status); see build/block/gds.log"; exit 1; fi; \
	echo "stage block: $$(( $$(date +%s) - start )) s"

# a delay cell of the user's own length, in build/dlyr/NAME/ and never in
# build/gds or build/lef, which the check rebuilt reads. L and NAME pass
# through the environment, so that quotes in them reach the generator's check.
dlyr: export DLYR_LENGTH = $(L)
dlyr: export DLYR_NAME = $(NAME)
dlyr:
	$(call pdk_file,$(MAGICRC),dlyr)
	@mkdir -p build/dlyr
	@$(MAGIC) cells/build.tcl --dlyr "$$DLYR_LENGTH" --name "$$DLYR_NAME" > build/dlyr/build.log 2>&1; \
	status=$$?; grep '^build' build/dlyr/build.log; \
	if [ $$status -ne 0 ]; then \
	  grep -m 1 -E '^(dlyr|at12t): ' build/dlyr/build.log || tail -n 30 build/dlyr/build.log; \
	  echo "dlyr: no cell built (exit $$status); see build/dlyr/build.log"; exit 1; \
	fi

# Liberty at the three corners from the extracted netlists, and the
# Verilog models from the typical Liberty
lib: pdk-models cells
	@start=$$(date +%s); \
	signoff extract $(CONFIG) $(CELLS) || exit 1; \
	tclsh char/run.tcl --cells "$(CELLS)" || exit 1; \
	tclsh char/verilog.tcl build/lib/at12t_tt_025C_1v80.lib build/verilog/at12t.v || exit 1; \
	echo "stage lib: $$(( $$(date +%s) - start )) s"

# the committed Liberty tables against fresh runs between their points
# (a study, not in CI)
lib-midpoints: lib
	tclsh benches/lib_midpoints.tcl

# the models that the characteriser's ngspice runs load
pdk-models:
	$(call pdk_file,$(MODELS),lib)

# committed copies of the built views
views: lib
	@mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/schematics/at12t_*.spice schematics/
	cp build/lib/*.lib lib/
	cp build/verilog/at12t.v verilog/

test: tcltest sizing block signoff

# the Tcl tests run the check rebuilt, which needs the built Liberty, and
# the stage bench's extraction, which needs the routed block
tcltest: lib block
	@mkdir -p build
	@rm -f build/tcltest.out
	@start=$$(date +%s); \
	$(MAGIC) tests/all.tcl > build/tcltest.log 2>&1; \
	status=$$?; cat build/tcltest.out; \
	echo "stage tcltest: $$(( $$(date +%s) - start )) s"; \
	if ! tail -n 1 build/tcltest.out | grep -qE '^[0-9]+ passed, 0 failed$$'; then \
	  echo "tcltest: no clean summary line; see build/tcltest.log"; exit 1; fi; \
	exit $$status

# the stage bench on the routed block at one corner, as signoff runs it
# (make stage CORNER=ss_100C_1v60 for another); it prints every figure
CORNER ?= tt_025C_1v80
stage: block
	signoff sim $(CONFIG) stage --corner $(CORNER)

# delay cell sizing at schematic level: sweeps, nand4_1 chains and the
# matched cells at every corner; a missed figure must be in signoff/pending
sizing:
	@start=$$(date +%s); \
	tclsh benches/dlyr_sizing.tcl; \
	status=$$?; \
	echo "stage sizing: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# signoff's exit code and last line both count; a run without a verdict fails
signoff: cells block
	@start=$$(date +%s); \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	echo "--- open items (signoff/pending) ---"; cat signoff/pending; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; \
	  *) echo "test: signoff did not pass: $$verdict"; exit 1 ;; \
	esac

# review run: nand4_1 output fall through one input against the whole word
nand4-word: cells
	@mkdir -p build/review
	signoff extract $(CONFIG) at12t_nand4_1
	sed "s|@PDK_ROOT@|$(PDK_ROOT)|" benches/nand4_word.spice > build/review/nand4_word.spice
	cd build/review && OMP_NUM_THREADS=1 ngspice -b nand4_word.spice 2>&1 | grep '_ps ='

# comparison page against the kit's cells, from the extracted netlists
compare: cells
	tclsh benches/kit_compare.tcl

# p-device length sweep of inv_1 and nand4_1 against the kit's cells, each
# length drawn and extracted in build/p_length/ (a study, not in CI)
p-length:
	tclsh benches/p_length.tcl

clean:
	rm -rf build
