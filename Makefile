# ==============================================================================
#  Makefile                 SPORA build, tests and sign-off runs
# ==============================================================================

PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist
XSCHEMTCL  := set undo_type memory; set top_is_subckt 1
CONFIG     := signoff/spora.toml
TYPICAL    := tt_1p20V_27C
QUICK      := signoff/typical/spora_typical.toml
CROSSING   := signoff/crossings/spora_crossings.toml
CROSSINGS  := ss_1p14V_m40C ff_1p14V_125C ss_1p14V_125C_bcs ff_1p26V_m40C_wcs
SAME       := ss_1p14V_m40C_wcs ff_1p14V_125C_bcs ss_1p14V_125C_bcs ff_1p26V_m40C_wcs ss_1p14V_125C_wcs ff_1p26V_m40C_bcs
OSCILLATOR := $(TYPICAL) ss_1p14V_125C ff_1p26V_m40C tt_1p20V_125C ff_1p26V_125C \
              $(filter-out $(SAME),$(foreach p,tt ss ff,$(foreach v,1p14V 1p26V,$(foreach t,m40C 125C,$(p)_$(v)_$(t)_bcs $(p)_$(v)_$(t)_wcs))))
SHORT      := bias vco pfd pwd lpf pump divider search

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL        := $(wildcard rtl/*.sv)
MODEL      := model/spora_pll_model.sv
IVERILOG   := iverilog -g2012 -Wall

.PHONY: all netlist layout simnet layout-plot rtl model test unit-test rtl-test logic signoff loop-typical crossings clean

all: netlist layout simnet rtl model

# ------------------------------------------------------------------------------
#  Leaf schematics and netlists
# ------------------------------------------------------------------------------

# xschem batch runs that start together need a .xschem folder in HOME and
# undo kept in memory, or some exit with no netlist.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && $(XSCHEM) --tcl '$(XSCHEMTCL)' -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
#  Charge pump layout
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KL  ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/spora_cp.gds

# Magic writes its device cells beside the top cell, so the folder is emptied
# first to keep cells of an older run out of the GDS. The script saves the
# cells and a second run writes the GDS from them (layout/spora_cp.tcl).
build/layout/spora_cp.gds: layout/spora_cp.tcl layout/extblock.py build/netlist/spora_cp.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(MAGICRC) ../../layout/spora_cp.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	cd build/layout && printf 'load spora_cp\ngds write spora_cp.gds\nquit -noprompt\n' | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > gds.log 2>&1 || { tail -20 gds.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_KL) layout/extblock.py $@ || { rm -f $@; exit 1; }

# The drawn pump's bench simulates signoff's extraction with its parallel
# fingers merged and couplings under 0.1 fF moved to ground on both nets,
# because the full netlist took about eight times the CPU of the schematic.
# A separate configuration is used here since signoff extract returns the
# extracted key's file once the cell has one. The rule stays out of make
# layout, because the extraction refuses a layout that fails LVS and the
# layout fault must still build.
simnet: build/simnet/spora_cp.spice

build/simnet/spora_cp.spice: build/layout/spora_cp.gds build/netlist/spora_cp.spice \
                             layout/spora_cp_extract.toml python/spora/simnet.py
	@mkdir -p build/simnet
	signoff extract layout/spora_cp_extract.toml spora_cp
	PYTHONPATH=python $(PYTHON) -m spora.simnet build/extracted/spora_cp.spice \
	    build/netlist/spora_cp.spice $@ --cell spora_cp --coupling 0.1e-15

layout-plot: doc/img/pump_layout.png

doc/img/pump_layout.png: build/layout/spora_cp.gds doc/plots/pump_layout.py
	$(PYTHON_KL) doc/plots/pump_layout.py $< $@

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
	signoff run signoff/spora_cp.toml

# The whole loop in the model and ten cycles on transistors, figures only
loop-typical: all
	signoff sim $(QUICK) model cycles --corner $(TYPICAL) -j 4 --out build/signoff/typical

# Each block's shortest bench at the crossing corners, and the oscillator's
# two at every other crossing of process, supply, temperature and passives
# and at the locked corners, nominal devices, outside CI. SAME names the
# crossings that CROSSINGS and the locked corners already are.
crossings: all
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(SHORT); do \
	        signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 \
	            --out build/signoff/crossings/$$corner-$$bench || status=1; \
	    done; \
	done; \
	for corner in $(OSCILLATOR); do \
	    for bench in vco search; do \
	        signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 \
	            --out build/signoff/crossings/$$corner-$$bench || status=1; \
	    done; \
	done; \
	exit $$status

clean:
	rm -rf build
