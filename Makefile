# ==============================================================================
#  Makefile                 SPORA build, tests and sign-off runs
# ==============================================================================

PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/spora.toml
TYPICAL    := tt_1p20V_27C

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL        := $(wildcard rtl/*.sv)
MODEL      := model/spora_pll_model.sv
IVERILOG   := iverilog -g2012 -Wall

.PHONY: all netlist rtl model test unit-test rtl-test logic signoff loop-typical clean

all: netlist rtl model

# ------------------------------------------------------------------------------
#  Leaf schematics and netlists
# ------------------------------------------------------------------------------

# xschem batch runs that start together need a .xschem folder in HOME and
# undo kept in memory, or some exit with no netlist.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
#  Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/spora_ctrl.vvp build/rtl/spora_ctrl_tb.vvp build/rtl/spora_logic_tb.vvp

model: build/model/spora_model_tb.vvp

# the controller alone, for d_cosim
build/rtl/spora_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ -s spora_ctrl $(RTL)

build/rtl/spora_ctrl_tb.vvp: $(RTL) tests/rtl/spora_ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ -s spora_ctrl_tb $^

build/rtl/spora_logic_tb.vvp: $(RTL) $(MODEL) tests/rtl/spora_logic_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ -s spora_logic_tb $^

build/model/spora_model_tb.vvp: $(RTL) $(MODEL) model/spora_model_tb.sv
	@mkdir -p build/model
	$(IVERILOG) -o $@ -s spora_model_tb $^

# ------------------------------------------------------------------------------
#  Tests and runs
# ------------------------------------------------------------------------------

test: all unit-test rtl-test

unit-test:
	$(PYTHON) -m unittest discover -s tests -t . -v

rtl-test: build/rtl/spora_ctrl_tb.vvp
	tests/rtl/run.sh

logic: build/rtl/spora_logic_tb.vvp
	$(PYTHON) benches/logic.py

signoff: all
	signoff run $(CONFIG)

loop-typical: all
	signoff sim $(CONFIG) loop cycles --corner $(TYPICAL)

clean:
	rm -rf build
