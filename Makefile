CELLS := lshift bias uvc_follower uvc_cdiff zbuf zinv outbuf insel rtrim trimdrv
MODES := lp hp bp notch ap
CORNERS := typ ss_3v0_-40 ff_3v6_105
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/cicbiquad.toml

MODE ?= lp
CORNER ?= typ

export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem/sym:$(CURDIR)/xschem

.PHONY: all netlist schematics sim psrr test signoff buffer-psrr layout model-check datasheet clean

all: netlist

# SCHEMATICS
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: xschem/src/%.spice tools/mksch.tcl
	tclsh tools/mksch.tcl $<

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(CELLS:%=xschem/%.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/netlist -N $*.spice \
	    --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }
