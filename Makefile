CELLS := naplo_bias naplo_pfd naplo_cp naplo_lpf naplo_vco_core naplo_tank \
         naplo_div2cml naplo_div2tspc naplo_div8 naplo_sync naplo_gate naplo_obuf naplo_qbuf

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK ?= ihp-sg13g2

.SECONDEXPANSION:

.PHONY: all netlists check test signoff loop benches bringup plots clean

all: netlists loop plots

# what CI runs
check: netlists test signoff

# python packages that the benches, tests and plots import
build/python.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict; the recipe fails if any one fails
CONFIGS := $(sort $(wildcard signoff/*.toml))
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

# the configurations run side by side, each into its own log, printed whole when all have ended
signoff: netlists build/python.stamp build/merged/naplo_tank.spice
	@mkdir -p build/logs
	status=0; pids=""; for config in $(SIGNED); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNED); do cat build/logs/signoff-$$(basename $$config .toml).log; done; exit $$status

# typical closed loop on transistors, kept for the plot
loop: netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml loop --corner tt --out build/loop

# block benches at every corner; the sign-off run skips those without rows
benches: netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml bias pump_survey pump spur vco divider output pfd_flag --out build/benches

plots: doc/plots/lock_transient.png

# the committed tuning plot comes from `make benches`
doc/plots/tuning.png: benches/plot_tuning.py benches/vco_tuning.py build/python.stamp
	$(PYTHON) benches/plot_tuning.py build/benches $@

doc/plots/lock_transient.png: benches/plot_lock.py build/python.stamp
	$(PYTHON) benches/plot_lock.py build/loop/spec/loop $@

# behavioural stand-ins swapped for transistor blocks at typical
bringup: netlists build/python.stamp
	for stage in behavioural pfd pump oscillator; do \
	    $(PYTHON) benches/bringup.py $$stage || exit 1; done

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

# logic: self-checking bench around the real-number model, Icarus and Verilator
.PHONY: logic
logic:
	signoff sim signoff/naplo.toml logic --out build/logic/sim

# every block's shortest bench at the crossings of the specification's ranges, run once
# outside CI; results are recorded in doc/crossings.md
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs

build/crossings/crossings.toml:
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/naplo.toml"' \
	    '[[corner]]' 'name = "ss_cold"' 'process = "ss"' 'vdd = 1.14' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	    '[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.14' 'temp = 125' \
	    'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	    '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 1.14' 'temp = 125' \
	    'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	    '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' 'vdd = 1.26' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' > $@

.PHONY: crossings
crossings: netlists build/python.stamp build/merged/naplo_tank.spice build/crossings/crossings.toml
	status=0; for corner in $(CROSSINGS); do \
	    signoff sim build/crossings/crossings.toml vco divider divider_band output bias pump pump_survey -j 1 --corner $$corner \
	        --out build/crossings/$$corner || status=1; done; exit $$status

# whole transistor loop on its own at every corner, two corners at a time,
# and the lock plot from its typical run
.PHONY: loop_transistor
loop_transistor: netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml loop_transistor -j 2 --out build/loop_transistor
	$(PYTHON) benches/plot_lock.py build/loop_transistor/spec/loop_transistor/tt doc/plots/lock_transient.png

# the redrawn schematics against their netlists before the redraw, device lines sorted;
# REDRAW_BASE is the revision before the redraw, and a cell whose devices changed on
# purpose since then names its own in REDRAW_BASE_cell; REDRAW_AFTER is the last
# revision with every leaf as redrawn, since later design changes move the netlists
REDRAW_BASE ?= 0f1dc66
REDRAW_BASE_naplo_tank ?= e1fa7bf
REDRAW_BASE_naplo_vco_core ?= ff26089
REDRAW_AFTER ?= baa00cd
# the tank's low coupling capacitors grew from 22.6 to 23.3 um after the redraw
REDRAW_EDIT_naplo_tank ?= s/^XCcl\([pn]\) \(.*\) w=22.6e-6 l=22.6e-6/XCcl\1 \2 w=23.3e-6 l=23.3e-6/

# the eleven leaves that were redrawn; naplo_sync and naplo_qbuf were drawn later in their topology
REDRAWN := $(filter-out naplo_sync naplo_qbuf,$(CELLS))

.PHONY: compare_netlists
compare_netlists:
	@mkdir -p build/redraw $(HOME)/.xschem
	status=0; for cell in $(REDRAWN); do \
	    base=$(REDRAW_BASE); [ "$$cell" = naplo_tank ] && base=$(REDRAW_BASE_naplo_tank); \
	    [ "$$cell" = naplo_vco_core ] && base=$(REDRAW_BASE_naplo_vco_core); \
	    rm -rf build/redraw/$$cell && mkdir -p build/redraw/$$cell/before build/redraw/$$cell/after || exit 1; \
	    for side in before after; do \
	        rev=$$base; [ $$side = after ] && rev=$(REDRAW_AFTER); \
	        git show $$rev:blocks/$$cell/$$cell.sch > build/redraw/$$cell/$$side/$$cell.sch || exit 1; \
	        git show $$rev:blocks/$$cell/$$cell.sym > build/redraw/$$cell/$$side/$$cell.sym || exit 1; \
	        (cd build/redraw/$$cell/$$side && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	            -o . -N $$cell.spice $$cell.sch) || exit 1; \
	        sed -e 's/^\*\*\.subckt /.subckt /' build/redraw/$$cell/$$side/$$cell.spice | grep -v '^\*' \
	            | grep -v -e '^\.end$$' -e '^\*\*\.ends' -e '^\.ends' > build/redraw/$$cell/$$side.lines; \
	    done; \
	    edit='$(REDRAW_EDIT_naplo_tank)'; [ "$$cell" = naplo_tank ] || edit=''; \
	    sed -e "$$edit" build/redraw/$$cell/before.lines | sort > build/redraw/$$cell/before.sorted; \
	    sort build/redraw/$$cell/after.lines > build/redraw/$$cell/after.sorted; \
	    if [ ! -s build/redraw/$$cell/after.sorted ]; then echo "$$cell: empty netlist"; status=1; \
	    elif cmp -s build/redraw/$$cell/before.sorted build/redraw/$$cell/after.sorted; then echo "$$cell: same devices"; \
	    else echo "$$cell: netlist at $(REDRAW_AFTER) differs from $$base"; diff build/redraw/$$cell/before.sorted build/redraw/$$cell/after.sorted | head -20; status=1; fi; \
	done; exit $$status

# naplo_tank layout: the script places the kit's pcells and wires them; the plot is a picture of its GDS
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout
layout: build/gds/naplo_tank.gds

build/gds/naplo_tank.gds: layout/naplo_tank/naplo_tank.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd output=$@

# the simulated tank: Magic's extraction (capacitance only) with each device's fingers merged,
# because Magic writes every finger as a device and the benches would run three times as long
# (the extraction runs from a configuration without the extracted key, which names this file)
build/merged/naplo_tank.spice: build/gds/naplo_tank.gds build/netlist/naplo_tank.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/naplo_tank.limits.toml"' '[library]' 'cells = ["naplo_tank"]' \
	    'schematic = "build/netlist/{cell}.spice"' 'layout = "build/gds/naplo_tank.gds"' > $(@D)/extract.toml
	signoff extract $(@D)/extract.toml naplo_tank
	$(PYTHON) layout/merge_fingers.py build/extracted/naplo_tank.spice $@

doc/plots/layout.png: layout/naplo_tank/render.py build/gds/naplo_tank.gds
	$(KLAYOUT) -r $< -rd gds=build/gds/naplo_tank.gds -rd output=$@

# jitter budget: phase noise by source from the model bench at typical, run into build/model_tt
doc/plots/phase_noise.png: benches/plot_phase_noise.py netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml model --corner tt --out build/model_tt
	$(PYTHON) benches/plot_phase_noise.py build/model_tt/spec/model/tt/phase_noise.csv $@

# datasheet: figure and area tables from a finished sign-off folder, named by RUN
.PHONY: datasheet
SIGNOFF_DIR ?= build/signoff
datasheet:
	test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="CI run on COMMIT"'; exit 1; }
	$(PYTHON) doc/results.py $(SIGNOFF_DIR) --run "$(RUN)" --write doc/datasheet.md

# logic flow: synthesis, place and route on sg13g2_stdcell, timed at the slow and fast corners
.PHONY: flow
flow:
	signoff sim signoff/naplo.toml flow --out build/flow_sim

# standby and wake: the whole transistor deck woken from standby at every corner, held against the model
.PHONY: wake
wake: netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml wake --out build/wake

# the gate bench's ten mismatch samples at ss_hot, run outside CI; results recorded in the README
.PHONY: gate_ss_hot
gate_ss_hot: netlists build/python.stamp build/merged/naplo_tank.spice
	signoff sim signoff/naplo.toml gate --corner ss_hot --out build/gate_ss_hot
