# Monwin build: netlists the xschem leaf cells, builds the encoder for d_cosim (rtl/rtl.mk).
# Every target writes under build/ only.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ladder cmp_unit rf_window cc_driver clkgen bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean
all: netlist cosim

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem to exist (empty HOME in CI); one schematic a call.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build spec

include rtl/rtl.mk
