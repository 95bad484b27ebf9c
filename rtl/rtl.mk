# Monwin encoder: synthesis, d_cosim build and gate-level check. Included by the top Makefile;
# run from the project root. Every target writes under build/encoder/ only.
#   make cosim    build/encoder/encoder.vvp, the Icarus image that spice/encoder.spice runs
#   make synth    build/encoder/encoder_syn.v on sg13g2_stdcell, and encoder_stat.txt (cells, area)
#   make gatesim  rtl/encoder_tb.sv on the synthesised netlist (the RTL bench is benches/logic.sh)

PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
ENC_DIR  := build/encoder
CELL_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: cosim synth gatesim
all: cosim

cosim: $(ENC_DIR)/encoder.vvp
synth: $(ENC_DIR)/encoder_syn.v
gatesim: $(ENC_DIR)/encoder_gl.log

# Top encoder_cosim: d_cosim takes the single top module's ports, at most 32 bits each.
$(ENC_DIR)/encoder.vvp: rtl/encoder.sv
	@mkdir -p $(ENC_DIR)
	$(IVERILOG) -g2012 -Wall -s encoder_cosim -o $@ $<

$(ENC_DIR)/encoder_syn.v: rtl/encoder.sv rtl/synth.tcl
	@mkdir -p $(ENC_DIR)
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(ENC_DIR)/synth.log -c rtl/synth.tcl
	@grep -E '^ +[0-9]+ .* cells$$|Chip area' $(ENC_DIR)/encoder_stat.txt

# The kit's cell models draw "sorry: ifnone" notes from Icarus: they go to the compile log.
$(ENC_DIR)/encoder_gl.log: $(ENC_DIR)/encoder_syn.v rtl/encoder_tb.sv
	$(IVERILOG) -g2012 -s encoder_tb -o $(ENC_DIR)/encoder_gl.vvp \
	    $(CELL_V)/sg13g2_stdcell.v $(CELL_V)/sg13g2_udp.v $< rtl/encoder_tb.sv \
	    2> $(ENC_DIR)/encoder_gl_compile.log
	$(VVP) -n $(ENC_DIR)/encoder_gl.vvp > $@.tmp
	@grep -E '^ |failures =|cases =' $@.tmp
	@grep -q '^failures = 0$$' $@.tmp || { echo "gate-level bench failed"; exit 1; }
	@mv $@.tmp $@
