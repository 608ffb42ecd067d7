# Current-output DAC on IHP SG13G2: netlists, logic, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists rtl function plots test test-measure test-logic signoff clean

all: netlists rtl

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

clean:
	rm -rf build
