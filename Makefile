CELLS := naplo_bias naplo_pfd naplo_cp naplo_lpf naplo_vco_core naplo_tank \
         naplo_div2cml naplo_div2tspc naplo_div8 naplo_gate naplo_obuf

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK ?= ihp-sg13g2

.SECONDEXPANSION:

.PHONY: all netlists check test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends, so they are restored
# here for the hand-written top level that includes these files
$(NETLISTS): build/netlist/%.spice: blocks/%/$$*.sch blocks/%/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd blocks/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@

clean:
	rm -rf build
