# The drawn unit's flat extraction, capacitance only, one device a finger (layout/merge.py joins them).
if {[catch {
    drc off
    gds read cmp_unit_flat.gds
    if {[cellname list exists cmp_unit] eq 0} { error "no cell cmp_unit in cmp_unit_flat.gds" }
    load cmp_unit
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o cmp_unit_flat.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "extract.tcl: cmp_unit_flat.spice"
quit -noprompt
