# Current-output DAC on IHP SG13G2: netlists, logic, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
DRAWN := $(patsubst xschem/%_layout.tcl,%,$(wildcard xschem/*_layout.tcl))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

.PHONY: all deps netlists layout layout-plots rtl function plots test test-measure test-logic signoff clean crossings mismatch

all: netlists layout rtl

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy matplotlib pytest

# NETLISTS
# xschem needs a settings folder in HOME even in batch mode, and one undo buffer in memory
# so that parallel runs do not collide.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< >/dev/null
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

netlists: $(NETLISTS)

# LAYOUT
# Magic runs each cell's script in batch mode and writes build/layout/CELL.gds, with the .mag
# views in build/layout/CELL/. Its own DRC count is printed as a guide; sign-off uses the kit deck.
# Magic leaves EXTBlock out of the rppd it writes, so tools/add_extblock.py draws it into the GDS.
build/layout/%.gds: xschem/%_layout.tcl xschem/layout_common.tcl tools/add_extblock.py
	@mkdir -p build/layout
	@rm -f $@
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@grep "^$*:" build/layout/$*.log
	@test -s $@ || { echo "no layout for $*, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) tools/add_extblock.py $@

layout: $(LAYOUTS)

# The committed pictures in doc/ are drawn from these layouts.
layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds $(LAYERS) doc/$${cell}_layout.png; done

# LOGIC
build/rtl/dac_ctrl.vvp: rtl/dac_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# ngspice lowercases the path that d_cosim opens, so the logic cannot be found under a path with capitals.
rtl: build/rtl/dac_ctrl.vvp
	@case "$(CURDIR)" in *[A-Z]*) echo "the project path $(CURDIR) has capitals, which the co-simulation cannot open"; exit 1;; esac

# MAIN JOB
function: deps netlists rtl
	signoff sim signoff/dac.toml function --corner $(CORNER)
	@mkdir -p build/plots
	$(PYTHON) tools/plot_function.py build/signoff/dac.sim.function/spec/function/$(CORNER) build/plots/function_$(CORNER).png
	@echo "plot in build/plots/function_$(CORNER).png"

# DATASHEET PLOTS
# The committed plots in doc/ are drawn from a whole sign-off run, named by RUN.
RUN_DIR ?= build/signoff/dac/spec
RUN ?= a local run
plots: deps
	$(PYTHON) tools/plot_function.py $(RUN_DIR)/function/tt doc/function_tt.png "$(RUN)"
	$(PYTHON) tools/plot_step.py $(RUN_DIR)/step/tt doc/step_tt.png "$(RUN)"

# TESTS
test-measure: deps
	$(PYTHON) -m pytest -q tests

test-logic: rtl
	@mkdir -p build/test
	iverilog -g2012 -Wall -o build/test/dac_ctrl_tb.vvp rtl/dac_ctrl.sv tests/logic/dac_ctrl_tb.sv
	vvp -n build/test/dac_ctrl_tb.vvp

test: netlists rtl test-measure test-logic

# SIGN-OFF
signoff: netlists rtl
	signoff run signoff/dac.toml -j $(shell nproc)

# CROSSINGS
# The blocks' short benches at the corners of signoff/crossings.toml, outside CI. Every row line is kept,
# missed or not, in build/crossings.txt.
# The whole-loop DC transfer of the dnl bench runs at every crossing corner as well.
CROSS_BENCHES := bias array drivers comparator ccii gate_amp ota
CROSS_CORNERS := ff_hot_low ss_cold_rc_fast ss_hot_rc_fast ff_cold_rc_slow
TRANSFER_CORNERS := $(CROSS_CORNERS) ss_hot_high ss_cold_high tt_cold_high tt_cold_low ff_cold_low
# The step from a long rest at code 0 runs at the crossings that neither the locked corners nor signoff/hot.toml hold.
REST_CORNERS := ss_hot_high ss_cold_high tt_cold_high tt_cold_low ff_cold_low
# The regulated-cascode loop runs at slow devices, 1.32 V and -40 C, where its crossover at code 255 is highest.
LOOP_CORNERS := ss_cold_high
crossings: netlists layout
	@rm -f build/crossings.txt
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner 2>&1 | grep -E '^(row|$$bench )' | tee -a build/crossings.txt; \
	done; done
	@for corner in $(TRANSFER_CORNERS); do \
	  signoff sim signoff/crossings.toml dnl --corner $$corner --samples 0 2>&1 | grep -E '^(row|dnl )' | tee -a build/crossings.txt; \
	done
	@for corner in $(REST_CORNERS); do \
	  signoff sim signoff/crossings.toml rest --corner $$corner --samples 0 2>&1 | grep -E '^(row|rest )' | tee -a build/crossings.txt; \
	done
	@for corner in $(LOOP_CORNERS); do \
	  signoff sim signoff/crossings.toml loop --corner $$corner --samples 0 2>&1 | grep -E '^(row|loop )' | tee -a build/crossings.txt; \
	done

# MISMATCH
# The whole-circuit rows over mismatch samples at tt (20, and 60 for the rest rows), outside CI. Every row line is kept in build/mismatch.txt.
mismatch: netlists layout rtl
	signoff sim signoff/mismatch.toml step loop compliance rest --corner tt -j $(shell nproc) 2>&1 | grep -E '^row' | tee build/mismatch.txt

clean:
	rm -rf build
