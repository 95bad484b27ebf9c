# Monwin build: netlists the xschem leaf cells, builds the encoder for d_cosim (rtl/rtl.mk).
# Every target writes under build/ only.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ladder cmp_unit rf_window cc_driver clkgen bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean test ramp results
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

# The tests: the full sign-off (its last line is the verdict), then the closing count. Every locked
# row runs at every corner it names. SIGNOFF_JOBS bench runs at once; a macro bench runs up to four
# ngspice segments side by side, one thread each.
SIGNOFF_JOBS ?= 3
test: all
	signoff run -j $(SIGNOFF_JOBS) signoff/monwin.toml
	python3 tools/summary.py build/signoff/monwin/report.json

# The README's results table from the last sign-off run: make results RUN="CI run of ..."
results:
	python3 tools/results.py "$(RUN)" build/signoff/monwin

clean:
	rm -rf build spec

include rtl/rtl.mk
