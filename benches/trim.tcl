# Trim bench (every corner): the production procedure at 1.2 V and 27 C on this corner's process,
# then, with those words held, the end transitions found at the corner's own supply and temperature.
# Prints offset_lsb and gain_lsb at the corner (rows trim_offset, trim_gain), the words, and the
# procedure's own report before and after trim at 1.2 V and 27 C.
set here [file dirname [file normalize [info script]]]
source [file join $here .. procedure trim.tcl]
source [file join $here .. procedure ngspice_backend.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
set folder [env_or SIGNOFF_DIR [file join $here .. build bench trim]]
file mkdir [file join $folder proc] [file join $folder corner]
set vdd [env_or SIGNOFF_VDD 1.2]
set temp [env_or SIGNOFF_TEMP 27]
if {[catch {
    set be [::monwin::ngspice::open_backend [file join $folder proc] 1.2 27]
    set r [::monwin::trim $be 1]
    $be close
    puts [::monwin::format_report $r]
    set be [::monwin::ngspice::open_backend [file join $folder corner] $vdd $temp]
    $be words [dict get $r lo] [dict get $r hi]
    lassign [::monwin::errors $be] off gain e1 e63
    $be close
    puts [format "offset_lsb = %.4f" $off]
    puts [format "gain_lsb = %.4f" $gain]
    puts [format "t1_err_lsb = %.4f" $e1]
    puts [format "t63_err_lsb = %.4f" $e63]
} msg]} {
    puts stderr "trim bench: $msg"
    exit 1
}
