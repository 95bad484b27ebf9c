# Monwin production trim procedure (specification: "The production procedure is a Tcl script").
#
# At 1.2 V and 27 C it applies DC levels at the two ideal end transitions and binary-searches each
# 4-bit trim word, then reports offset and gain error before and after trim. Each end transition is
# found by bisection of the input level. The words then stay fixed over supply and temperature.
#
#   T_k (ideal) = (k - 32) LSB, 1 LSB = 12.5 mV, Vin = v(vinp) - v(vinn).
#   offset error = mean of the end-transition errors (T_1, T_63); gain error = (T_63 - T_1) - 62 LSB.
#
# The ladder (architecture, "Conventions"): trim_lo sets string B's top segment, so b_63 and with it
# T_1 = a_1 - b_63; trim_hi sets string A's top segment and with it T_63 = a_63 - b_1. A larger word
# puts more resistance in the top segment: T_1 moves up and T_63 moves down (inward), by ~0.1 LSB a
# step; each word moves the far end about 64 times less (DR-1), so the two searches are independent.
#
# The procedure talks to the converter only through a back end, a command prefix that answers:
#   BACKEND words LO HI   set the trim words (0..15)
#   BACKEND code VIN      apply the DC level VIN (volts, differential), return the output code 0..63
# procedure/ngspice_backend.tcl drives the transistor netlist; a tester can take its place.

namespace eval ::monwin {
    variable lsb 0.0125
    variable nominal_words {3 3}
}

proc ::monwin::ideal {k} {
    variable lsb
    return [expr {($k - 32) * $lsb}]
}

proc ::monwin::check_word {name value} {
    if {![string is integer -strict $value] || $value < 0 || $value > 15} {
        error "trim: $name must be a whole number from 0 to 15, not '$value'"
    }
}

# Largest word for which the end transition still lies on the outer side of its ideal level:
# successive approximation from the MSB. For T_1 (trim_lo) "outer" means T_1 <= ideal, i.e. the code
# at the ideal level is >= 1; for T_63 (trim_hi) it means T_63 >= ideal, i.e. the code is <= 62.
proc ::monwin::search {backend end other} {
    set word 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$word | (1 << $bit)}]
        if {$end eq "lo"} {
            {*}$backend words $trial $other
            set code [{*}$backend code [ideal 1]]
            set keep [expr {$code >= 1}]
        } else {
            {*}$backend words $other $trial
            set code [{*}$backend code [ideal 63]]
            set keep [expr {$code <= 62}]
        }
        if {$keep} { set word $trial }
    }
    return $word
}

# The level at which the code first reaches k: bisection of the input between ideal T_k -/+ span.
proc ::monwin::transition {backend k {span 1.5} {steps 6}} {
    variable lsb
    set lo [expr {[ideal $k] - $span * $lsb}]
    set hi [expr {[ideal $k] + $span * $lsb}]
    if {[{*}$backend code $lo] >= $k} { error "trim: transition $k lies below [format %.4f $lo] V" }
    if {[{*}$backend code $hi] < $k}  { error "trim: transition $k lies above [format %.4f $hi] V" }
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$backend code $mid] >= $k} { set hi $mid } else { set lo $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Offset and gain error (LSB) at the words now set.
proc ::monwin::errors {backend} {
    variable lsb
    set e1 [expr {([transition $backend 1] - [ideal 1]) / $lsb}]
    set e63 [expr {([transition $backend 63] - [ideal 63]) / $lsb}]
    return [list [expr {($e1 + $e63) / 2.0}] [expr {$e63 - $e1}] $e1 $e63]
}

# The procedure. Returns a dict: lo, hi (the words) and, with report, the errors before and after.
proc ::monwin::trim {backend {report 1}} {
    variable nominal_words
    lassign $nominal_words lo0 hi0
    set result [dict create]
    if {$report} {
        {*}$backend words $lo0 $hi0
        dict set result before [errors $backend]
    }
    set lo [search $backend lo $hi0]
    set hi [search $backend hi $lo]
    check_word trim_lo $lo
    check_word trim_hi $hi
    dict set result lo $lo
    dict set result hi $hi
    {*}$backend words $lo $hi
    if {$report} {
        dict set result after [errors $backend]
    }
    return $result
}

proc ::monwin::format_report {result} {
    set lines [list "trim_lo = [dict get $result lo]" "trim_hi = [dict get $result hi]"]
    foreach when {before after} {
        if {[dict exists $result $when]} {
            lassign [dict get $result $when] off gain e1 e63
            lappend lines [format "%s_offset_lsb = %.4f" $when $off] [format "%s_gain_lsb = %.4f" $when $gain] \
                [format "%s_t1_err_lsb = %.4f" $when $e1] [format "%s_t63_err_lsb = %.4f" $when $e63]
        }
    }
    return [join $lines \n]
}

# Command line: tclsh procedure/trim.tcl [--no-report] [--words LO HI] [--at VDD TEMP]
# Runs the procedure on the transistor netlist at 1.2 V and 27 C through the ngspice back end
# (models from $SIGNOFF_HEADER if set, else the kit's typical corner), in the current folder.
# --words skips the search and only reports the errors at the given words; --at measures them at
# another supply and temperature (the words stay those found at 1.2 V and 27 C). Any failure exits
# non-zero with its reason.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] ngspice_backend.tcl]
    set report 1
    set words {}
    set at {1.2 27}
    for {set i 0} {$i < [llength $::argv]} {incr i} {
        set a [lindex $::argv $i]
        switch -- $a {
            --no-report { set report 0 }
            --words {
                set words [lrange $::argv [expr {$i + 1}] [expr {$i + 2}]]
                incr i 2
                if {[llength $words] != 2} { puts stderr "trim: --words takes two words"; exit 2 }
                foreach n {trim_lo trim_hi} w $words {
                    if {[catch {::monwin::check_word $n $w} msg]} { puts stderr $msg; exit 2 }
                }
            }
            --at {
                set at [lrange $::argv [expr {$i + 1}] [expr {$i + 2}]]
                incr i 2
                if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
                    puts stderr "trim: --at takes a supply (V) and a temperature (C)"; exit 2
                }
                if {![llength $words]} { puts stderr "trim: --at goes with --words (the search runs at 1.2 V and 27 C)"; exit 2 }
            }
            default { puts stderr "trim: unknown argument '$a' (use --no-report, --words LO HI, --at VDD TEMP)"; exit 2 }
        }
    }
    if {[catch {
        set be [::monwin::ngspice::open_backend [pwd] {*}$at]
        if {[llength $words]} {
            $be words {*}$words
            set r [dict create lo [lindex $words 0] hi [lindex $words 1] after [::monwin::errors $be]]
        } else {
            set r [::monwin::trim $be $report]
        }
        $be close
        puts [::monwin::format_report $r]
    } msg]} {
        puts stderr "trim: $msg"
        exit 1
    }
}
