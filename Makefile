# Monwin build: netlists the xschem leaf cells, builds the encoder for d_cosim (rtl/rtl.mk).
# Every target writes under build/ only.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ladder cmp_unit rf_window cc_driver clkgen bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean test test-all ramp results
all: netlist cosim

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem to exist (empty HOME in CI); one schematic a call.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The main job: the typical ramp after the production trim, with its DNL.
ramp: all
	signoff sim signoff/monwin.toml ramp --corner tt

# The tests: the full sign-off (its last line is the verdict), then the closing count.
# SIGNOFF_JOBS bench runs at once: the macro benches run four ngspice segments each.
# MACRO_CORNERS: the corners at which the whole-macro benches simulate. At about 25 s of CPU a
# period they take some 6 core-hours over all four corners, past CI's two hours, so `make test`
# runs them at tt and the other corners stay open in signoff/pending (DR-11); `make test-all`
# runs every corner.
SIGNOFF_JOBS ?= 4
MACRO_CORNERS ?= tt
test: all
	MONWIN_MACRO_CORNERS="$(MACRO_CORNERS)" signoff run -j $(SIGNOFF_JOBS) signoff/monwin.toml
	python3 tools/summary.py build/signoff/monwin/report.json

test-all: all
	signoff run -j 3 signoff/monwin.toml
	python3 tools/summary.py build/signoff/monwin/report.json

# The README's results table from the last sign-off run: make results RUN="CI run of ..."
results:
	python3 tools/results.py "$(RUN)" build/signoff/monwin

clean:
	rm -rf build spec

include rtl/rtl.mk
