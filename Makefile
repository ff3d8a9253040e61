# Every leaf cell is drawn in xschem, with its .sch and .sym as the sources, except that
# xschem/rtrim.tcl types out the schematics of the two trim strings. The core also has a layout.
CORE := uvc_follower uvc_cdiff zbuf zinv
CELLS := lshift bias outbuf insel rtrim rtrims trimdrv $(CORE)
CORE_GDS := $(CORE:%=build/layout/%.gds)
MODES := lp hp bp notch ap
CORNERS := typ ss_3v0_-40 ff_3v6_105
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/cicbiquad.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MODE ?= lp
CORNER ?= typ

export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

.PHONY: all netlist schematics check-mode check-corner sim psrr buffer-psrr swing rules test signoff layout logic flow model-check datasheet venv rtl clean

all: netlist rtl

# SCHEMATICS
schematics: xschem/rtrim.sch xschem/rtrims.sch

xschem/rtrim.sch xschem/rtrims.sch &: xschem/rtrim.tcl
	tclsh xschem/rtrim.tcl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(CELLS:%=xschem/%.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/netlist -N $*.spice \
	    --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }

# insel and trimdrv carry lshift's subcircuit
build/netlist/insel.spice build/netlist/trimdrv.spice: xschem/lshift.sch

# CHECKS ON THE ARGUMENTS
check-mode:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "MODE=$(MODE) is not one of: $(MODES)"; exit 1;; esac

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not one of: $(CORNERS)"; exit 1;; esac

# SIMULATION
# The modes bench runs all five modes at once, and the chosen one is summarised from its raw file.
sim: check-mode check-corner netlist $(CORE_GDS)
	signoff sim $(CONFIG) modes --corner $(CORNER) --samples 0 --out build/sim/$(CORNER)
	tclsh tools/summary.tcl build/sim/$(CORNER)/spec/modes/$(CORNER)/modes_$(MODE).raw $(MODE)

psrr: check-corner netlist $(CORE_GDS)
	signoff sim $(CONFIG) psrr --corner $(CORNER) --samples 0 --out build/psrr/$(CORNER)

buffer-psrr: check-corner netlist $(CORE_GDS)
	for bench in psrr_follower psrr_zbuf psrr_zinv psrr_outbuf; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/psrr/$$bench/$(CORNER) || exit 1; \
	done

# The input level at f0 in every mode, for -40 dBc and for 1 dB of compression. No row reads it.
swing: check-corner netlist $(CORE_GDS)
	signoff sim $(CONFIG) swing --corner $(CORNER) --out build/swing/$(CORNER)
	cat build/swing/$(CORNER)/spec/swing/$(CORNER)/swing.txt

# LAYOUT RULES
rules:
	@test -n "$(GDS)" || { echo "GDS is not set: make rules GDS=\"build/layout/CELL.gds ...\""; exit 1; }
	tclsh tools/rules.tcl $(GDS)

test:
	tclsh tests/run.tcl

signoff: netlist layout rtl
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	signoff run signoff/uvc_core.toml

# LAYOUT
# Magic goes on after an error in its script, so each cell's GDS is checked for.
# The benches simulate the core extracted from its GDS, so a target that runs them draws it when it is missing.
$(CORE_GDS) &: layout/core.tcl
	$(MAKE) layout

layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@for cell in $(CORE); do test -s build/layout/$$cell.gds || { echo "layout of $$cell not written"; exit 1; }; done
	$(PYTHON_EXE) layout/finish.py $(CORE:%=build/layout/%.gds) doc/uvc_core.png

# LOGIC
# ctrl's testbench and reset test in Icarus, and ctrl through the stock OpenROAD flow into build/flow.
logic:
	sh benches/logic.sh

flow:
	sh flow/run.sh

# ctrl compiled for ngspice's d_cosim, which the mode change bench loads.
rtl: build/rtl/ctrl

build/rtl/ctrl: rtl/ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MODEL
# The model bench simulates the blocks and the whole filter at the corner, then runs the model in Icarus.
model-check: check-corner netlist $(CORE_GDS)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	tclsh tools/model_table.tcl build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# DATASHEET
# The plots need matplotlib, which goes in a virtual environment of its own under build/.
# A configuration with no report yet is signed off first.
PLOT_PYTHON := build/venv/bin/python
REPORTS := $(foreach config,cicbiquad crossings uvc_core,build/signoff/$(config)/report.json)

venv: $(PLOT_PYTHON)

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy

build/signoff/%/report.json:
	$(MAKE) netlist layout rtl
	signoff run signoff/$*.toml

datasheet: $(PLOT_PYTHON) $(REPORTS)
	$(PLOT_PYTHON) tools/datasheet.py

clean:
	rm -rf build
