# Trim bench (every corner): the production procedure's search at 1.2 V and 27 C on this corner's
# process, then, side by side in two ngspice sessions, the end transitions at 1.2 V and 27 C before
# trim (the centre words, 3 and 3: the procedure's "before") and at the corner's own supply and
# temperature with the words held (at tt this is the procedure's "after"). Prints offset_lsb and
# gain_lsb at the corner (rows trim_offset, trim_gain), the words, and the figures before trim. Each
# part is procedure/trim.tcl run from the command line in a folder of its own. MONWIN_MACRO_CORNERS,
# where set, names the only corners at which it simulates (as in benches/macro.py).
set here [file dirname [file normalize [info script]]]
set trim [file join $here .. procedure trim.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
set folder [env_or SIGNOFF_DIR [file join $here .. build bench trim]]
set vdd [env_or SIGNOFF_VDD 1.2]
set temp [env_or SIGNOFF_TEMP 27]
set t0 [clock seconds]
set wanted [env_or MONWIN_MACRO_CORNERS ""]
set corner [env_or SIGNOFF_CORNER tt]
if {[llength $wanted] && [lsearch -exact $wanted $corner] < 0} {
    puts stderr "trim bench: not run at $corner: MONWIN_MACRO_CORNERS=$wanted limits the macro benches to those corners (CI's time, DR-11; signoff/pending lists what this leaves open)"
    exit 1
}

proc run_in {folder args} {
    file mkdir $folder
    set old [pwd]
    cd $folder
    set chan [open [list | tclsh $::trim {*}$args 2>@1] r]
    cd $old
    return $chan
}
proc collect {chan what} {
    set text [read $chan]
    if {[catch {close $chan} msg]} {
        puts stderr "trim bench: $what failed: $text $msg"
        exit 1
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

set search [collect [run_in [file join $folder search] --no-report] "the search"]
if {![dict exists $search trim_lo] || ![dict exists $search trim_hi]} {
    puts stderr "trim bench: the search printed no words"
    exit 1
}
set lo [dict get $search trim_lo]
set hi [dict get $search trim_hi]
set chans [list \
    before [run_in [file join $folder before] --words 3 3] \
    corner [run_in [file join $folder corner] --words $lo $hi --at $vdd $temp]]
foreach {what chan} $chans { set got($what) [collect $chan "the $what run"] }
puts "trim_lo = $lo"
puts "trim_hi = $hi"
foreach {name key} {offset after_offset_lsb gain after_gain_lsb} {
    if {![dict exists $got(before) $key]} { puts stderr "trim bench: the before run printed no $key"; exit 1 }
    puts "before_${name}_lsb = [dict get $got(before) $key]"
}
foreach {name key} {offset_lsb after_offset_lsb gain_lsb after_gain_lsb t1_err_lsb after_t1_err_lsb t63_err_lsb after_t63_err_lsb} {
    if {![dict exists $got(corner) $key]} { puts stderr "trim bench: the corner run printed no $key"; exit 1 }
    puts "$name = [dict get $got(corner) $key]"
}
puts "bench_minutes = [format %.3g [expr {([clock seconds] - $t0) / 60.0}]]"
