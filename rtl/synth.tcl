# Monwin encoder onto sg13g2_stdcell (typical, 1.20 V, 25 C).
# Run from the project root as `make synth` (rtl/rtl.mk): yosys -c rtl/synth.tcl.
# Writes build/encoder/encoder_syn.v and build/encoder/encoder_stat.txt only.
# The d_cosim shell module encoder_cosim is not elaborated: the top is encoder.

yosys -import

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/encoder

# The cells as black boxes, so that `check` knows their pin directions.
read_liberty -lib $lib
read_slang --top encoder rtl/encoder.sv
hierarchy -check -top encoder
synth -flatten -top encoder
# The kit has no flip-flop without reset: map to sg13g2_dfrbpq_1 with RESET_B tied high.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# Constant outputs or undriven nets would mean a broken netlist: stop on any.
check -assert
tee -o build/encoder/encoder_stat.txt stat -liberty $lib
write_verilog -noattr build/encoder/encoder_syn.v
