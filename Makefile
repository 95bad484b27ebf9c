# Monwin build: netlists the xschem leaf cells, builds the encoder for d_cosim (rtl/rtl.mk) and
# draws the comparator array's layout (layout/cmp_array.tcl) into build/layout/.
# Every target writes under build/ only.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ladder cmp_unit rf_window cc_driver clkgen bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist layout clean test ramp results
all: netlist cosim layout

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem to exist (empty HOME in CI); one schematic a call.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The drawn core: Magic runs the layout script in build/layout (its cells' .mag views land there), writes
# the GDS, and the kit's missing EXTBlock goes over the rppd resistors (tool notes, "Layout and flow").
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/cmp_unit.gds
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/cmp_array.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cmp_array.tcl </dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q '^cmp_unit: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout script did not finish"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The drawn unit's netlist that the benches simulate (signoff/monwin.toml, key `extracted`): Magic's
# extraction of the flattened cell, capacitance only, each device's fingers merged (layout/merge.py).
UNIT_SIM := build/layout/cmp_unit_sim.spice
layout: $(UNIT_SIM)
$(UNIT_SIM): $(LAYOUT_GDS) build/xschem/cmp_unit.spice layout/flatten.py layout/extract.tcl layout/merge.py
	@rm -f $@ build/layout/cmp_unit_flat.gds build/layout/cmp_unit_flat.spice
	@command -v magic >/dev/null || { echo "magic not found: no $@"; exit 1; }
	$(PYTHON_EXE) layout/flatten.py $(LAYOUT_GDS) build/layout/cmp_unit_flat.gds || { echo "flattening failed: no $@"; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null > extract.log 2>&1 \
	    || { tail -20 extract.log; echo "extraction failed: no $@"; exit 1; }
	@grep -q '^\.subckt cmp_unit ' build/layout/cmp_unit_flat.spice \
	    || { tail -20 build/layout/extract.log; echo "no cmp_unit extracted: no $@"; exit 1; }
	$(PYTHON_EXE) layout/merge.py build/layout/cmp_unit_flat.spice build/xschem/cmp_unit.spice cmp_unit $@.tmp \
	    || { rm -f $@.tmp; echo "merge failed: no $@"; exit 1; }
	@mv $@.tmp $@

# The main job: the typical ramp after the production trim, with its DNL.
ramp: all
	signoff sim signoff/monwin.toml ramp --corner tt

# The tests: the macro's sign-off (SIGNOFF_JOBS bench runs at once, each with up to MONWIN_SEGMENTS
# ngspice segments side by side) and, beside it, the drawn core's (signoff/cmp_array.toml, in
# build/cmp_array.log); either's failure fails the tests.
# Eight bench runs of up to two segments each: a schedule model of the CI run of b5d7e38 (six of four, 92.1
# minutes) gives about as many simulations at a time on average (13 against 12) and 5 minutes less.
SIGNOFF_JOBS ?= 8
export MONWIN_SEGMENTS ?= 2
test: all
	@signoff run -j 1 signoff/cmp_array.toml > build/cmp_array.log 2>&1 & core=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/monwin.toml; macro=$$?; \
	wait $$core; drawn=$$?; \
	echo "== signoff run signoff/cmp_array.toml (the drawn core)"; cat build/cmp_array.log; \
	python3 tools/summary.py build/signoff/cmp_array/report.json || drawn=1; \
	python3 tools/summary.py build/signoff/monwin/report.json || macro=1; \
	test $$macro -eq 0 && test $$drawn -eq 0

# The README's results table from the last sign-off run: make results RUN="CI run of ..."
results:
	python3 tools/results.py "$(RUN)" build/signoff/monwin

clean:
	rm -rf build spec

include rtl/rtl.mk
